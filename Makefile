# ----------------------------------------------------------------------------
# Makefile  Kulon-gauge tests, benches and sign-off
# ----------------------------------------------------------------------------
CONFIG  := signoff/kulon.toml
BENCHES := bias ota comp phase hold tc refload loop states offset match model
CORNERS := tt ss_cold ff_hot

.PHONY: all setup check main layout png plots logic flow signoff lock clean loop-fine crossed refload-schematic $(BENCHES)

all: check

setup:
	sh scripts/setup.sh

# script tests
check: setup
	tclsh tests/run.tcl

# the whole loop on transistors at the typical corner, with progress lines
main: setup layout
	tclsh scripts/main.tcl

# drawn reference core: GDS of kulon_bias and kulon_ref in build/layout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout:
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl

# picture of the core for the datasheet (committed, generated)
png: layout
	$(PYTHON_EXE) scripts/core_png.py

# datasheet curves from the records of a sign-off run (default: the last
# `make signoff`), e.g. make plots RUN=/tmp/clone/build/signoff/kulon
RUN ?= build/signoff/kulon
plots:
	sh scripts/setup.sh plots
	tclsh scripts/plots.tcl $(RUN) doc

# controller: Icarus bench around the loop model, and the stock OpenROAD flow
logic: setup
	signoff sim $(CONFIG) logic

flow: setup
	signoff sim $(CONFIG) flow

# one bench at one corner, e.g. make ota-ss_cold
define bench_rule
$(1)-$(2): layout
	signoff sim $(CONFIG) $(1) --corner $(2)
endef
$(foreach b,$(BENCHES),$(foreach c,$(CORNERS),$(eval $(call bench_rule,$(b),$(c)))))

$(BENCHES): %: %-tt

# main conversion at tt with reltol 1e-5: about 70 min on one core, too long
# for CI (doc/design_notes.rst 4.1)
loop-fine: setup
	KULON_RELTOL=1e-5 signoff sim $(CONFIG) loop --corner tt --out build/loop-fine

# block benches at the crossed corners of sweeps/crossed.toml, outside CI;
# the logs are kept in build/crossed and summed up in the README
CROSSED_BENCHES := bias ota comp phase hold refload
CROSSED_CORNERS := ss_cold_hv,ss_hot_lv,ff_hot_lv,ff_cold_hv,ss_cold_bcs,ff_hot_wcs
crossed: setup layout
	mkdir -p build/crossed
	for b in $(CROSSED_BENCHES); do \
	    signoff sim sweeps/crossed.toml $$b --corner $(CROSSED_CORNERS) \
	        --out build/crossed/$$b 2>&1 | tee build/crossed/$$b.log; \
	done

# refload at ss_cold on the schematic core, against the extracted core
# whose npn carry the card's self-heating (design note 5.6)
refload-schematic: setup layout
	signoff sim $(CONFIG) refload --corner ss_cold --schematic --out build/refload-schematic

signoff: layout
	signoff run $(CONFIG)

# copy of the locked limits, from the shared tree beside the clone
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
