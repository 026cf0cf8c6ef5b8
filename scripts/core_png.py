# ------------------------------------------------------------------
# core_png.py  Picture of the drawn reference core
# ------------------------------------------------------------------
import os
import sys

import klayout.db as db
import klayout.lay as lay

CELLS = ["kulon_bias", "kulon_ref"]
GDS = "build/layout/{}.gds"
PNG = "doc/core_layout.png"
GAP_UM = 10.0
# Markers, implants and blocking layers clutter the picture at this scale
HIDDEN = {(63, 0), (52, 0), (26, 0), (1, 20), (7, 21), (51, 0), (40, 0), (14, 0), (111, 0), (28, 0)}


def combined():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    x = 0
    for name in CELLS:
        path = GDS.format(name)
        if not os.path.exists(path):
            sys.exit(f"core_png: {path} is missing; build the layout first")
        source = db.Layout()
        source.read(path)
        if not source.has_cell(name):
            sys.exit(f"core_png: {path} holds no cell {name}")
        cell = layout.create_cell(name)
        cell.copy_tree(source.cell(name))
        box = cell.bbox()
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - box.left, -box.bottom)))
        x += box.width() + int(GAP_UM / layout.dbu)
    return layout


def main():
    layout = combined()
    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        if info is None or (info.layer, info.datatype) in HIDDEN:
            node.visible = False
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(PNG, 1200, 800)
    print(f"wrote {PNG}, {os.path.getsize(PNG) // 1024} kB")


if __name__ == "__main__":
    main()
