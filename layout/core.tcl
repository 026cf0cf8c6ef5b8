# ------------------------------------------------------------------
# core.tcl  Layout of kulon_bias and kulon_ref
# ------------------------------------------------------------------
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl

# Magic exits with status 0 after a script error, so the script runs
# itself under catch and exits with 1 on any error.
if {![info exists core_inner]} {
    set core_inner 1
    if {[catch {source [info script]} message]} {
        puts stderr "core.tcl: $message"
        exit 1
    }
    quit -noprompt
}

# old GDS removed first, so that a failed build leaves none behind
set out build/layout
file mkdir $out
file delete $out/kulon_ref.gds $out/kulon_bias.gds

# kit npn13G2
# Magic's own npn generator gives GDS that the kit's DRC deck refuses, so
# the kit's cell is placed and written back as read.
box 0 0 0 0
gds readonly true
gds rescale false
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

# ==================================================================
# Drawing helpers, in um
# ==================================================================

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc via {type x y} {
    rect $type [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# Metal3 pad of 0.16 um2 around a via2 and via3 stack (minimum area 0.144)
proc stack23 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via via2 $x $y
    via via3 $x $y
}

# Metal2 pad of 0.16 um2 around a via1 and via2 stack
proc stack12 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via via1 $x $y
    via via2 $x $y
}

proc pin {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

# tap strips
proc ptap_strip {x1 x2 y} {
    rect ptap $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect metal1 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect ptapc [expr {$x1 + 0.15}] [expr {$y - 0.15}] [expr {$x2 - 0.15}] [expr {$y + 0.15}]
}

proc ntap_strip {x1 x2 y} {
    rect ntap $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect metal1 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect ntapc [expr {$x1 + 0.15}] [expr {$y - 0.15}] [expr {$x2 - 0.15}] [expr {$y + 0.15}]
}

# ==================================================================
# PMOS, placed by its centre
# ==================================================================
# The generator puts drain on the left and source on the right, with
# gate contacts above and below the channel.

proc pmos {name cx cy w l} {
    box position [um [expr {$cx - ($l + 1.3) / 2.0}]] [um [expr {$cy - ($w + 0.74) / 2.0}]]
    magic::gencell sg13g2::sg13_lv_pmos $name w $w l $l nf 1 m 1 guard 0 \
        viasrc 0 viadrn 0 viagate 0
}

proc drain_x {cx l} {
    return [expr {$cx - $l / 2.0 - 0.19}]
}

proc source_x {cx l} {
    return [expr {$cx + $l / 2.0 + 0.19}]
}

proc gate_y {cy w} {
    return [expr {$cy + $w / 2.0 + 0.22}]
}

# Metal1 from a drain or source contact outwards to x, then a via1.
# The stub is no taller than the contact so that it keeps clear of the
# gate contact on narrow devices.
proc sd_stub {xpin cy w x} {
    set height [expr {min(0.3, $w - 0.14)}]
    hwire metal1 $cy $xpin $x $height
    via via1 $x $cy
}

# Metal1 from the drain and the source contact up to the gate contact:
# a dummy tied off
proc tie_off {cx cy w l} {
    set top [expr {[gate_y $cy $w] + 0.08}]
    foreach xpin [list [drain_x $cx $l] [source_x $cx $l]] {
        rect metal1 [expr {$xpin - 0.13}] [expr {$cy}] [expr {$xpin + 0.13}] $top
        if {$xpin < $cx} {
            rect metal1 [expr {$xpin - 0.13}] [expr {$top - 0.16}] [expr {$xpin + 0.45}] $top
        } else {
            rect metal1 [expr {$xpin - 0.45}] [expr {$top - 0.16}] [expr {$xpin + 0.13}] $top
        }
    }
}

# Drain contact up to the gate contact: a diode
proc diode_tie {cx cy w l} {
    set top [expr {[gate_y $cy $w] + 0.08}]
    set xpin [drain_x $cx $l]
    rect metal1 [expr {$xpin - 0.13}] [expr {$cy}] [expr {$xpin + 0.13}] $top
    rect metal1 [expr {$xpin - 0.13}] [expr {$top - 0.16}] [expr {$xpin + 0.45}] $top
}

# ==================================================================
# npn13G2, placed by its emitter
# ==================================================================
# Collector contact 1.135 um above the emitter, base 1.13 um below, both
# on Metal1 within 0.93 um of the centre. The emitter is on Metal2.

proc npn {name cx cy} {
    box 0 0 0 0
    getcell npn13G2 child 0 0 parent [um $cx] [um $cy]
    identify $name
}

proc collector_to {cx cy x} {
    hwire metal1 [expr {$cy + 1.135}] [expr {$cx + 0.6}] $x 0.24
    via via1 $x [expr {$cy + 1.135}]
}

proc base_to {cx cy x} {
    hwire metal1 [expr {$cy - 1.13}] [expr {$cx + 0.6}] $x 0.24
    via via1 $x [expr {$cy - 1.13}]
}

# collector and base joined on the right, one via1 at the emitter's height
proc diode_to {cx cy x} {
    hwire metal1 [expr {$cy + 1.135}] [expr {$cx + 0.6}] $x 0.24
    hwire metal1 [expr {$cy - 1.13}] [expr {$cx + 0.6}] $x 0.24
    vwire metal1 $x [expr {$cy - 1.13}] [expr {$cy + 1.135}]
    via via1 $x $cy
}

# ==================================================================
# Common geometry
# ==================================================================
# Between devices Metal2 runs vertically and Metal3 horizontally. The npn
# units sit on an 8 um by 8.5 um pitch (the kit cell is 6.7 um by 7.1 um),
# which leaves room for four Metal2 lines beside each column.

set pitch_x  8.0
set pitch_y  8.5
set column0  9.0

# PMOS columns: cascode centred at 7.65, mirror of L=40u from 10.3 to
# 51.6, so its gate line is at 30.95 and its source line at 51.14.
set cascode_x    7.65
set mirror_x     30.95
set row_pitch    3.4
set source_line  [source_x $mirror_x 40]
set link_x       [expr {([source_x $cascode_x 2] + [drain_x $mirror_x 40]) / 2.0}]

# Metal2 lines from the cascode drains down to the channel
set line_a  5.66
set line_b  4.96
set line_c  4.26

# ==================================================================
# kulon_ref
# ==================================================================

load kulon_ref -force
box 0 0 0 0

# npn array
# 3x3 common centroid: VBE1 unit in the middle, eight VBE8 units around
# it, the CTAT unit in a fourth column beside the array.
set rows {6.0 14.5 23.0}
set names {XQ8A XQ8B XQ8C XQ8D XQ1 XQ8E XQ8F XQ8G XQ8H}
set index 0
foreach cy $rows {
    for {set column 0} {$column < 3} {incr column} {
        set cx [expr {$column0 + $column * $pitch_x}]
        npn [lindex $names $index] $cx $cy
        incr index
    }
}
set ctat_x [expr {$column0 + 3 * $pitch_x}]
npn XQC $ctat_x [lindex $rows 1]

# substrate ties below and above the array
set ref_ptap_low  1.0
set ref_ptap_high 28.4
ptap_strip 0.5 38.0 $ref_ptap_low
ptap_strip 0.5 38.0 $ref_ptap_high

# channel buses
set ref_bus(VBE8) 30.2
set ref_bus(VBE1) 31.0
set ref_bus(VBEC) 31.8

# diode connections and Metal2 lines to the channel
foreach cy $rows {
    for {set column 0} {$column < 3} {incr column} {
        set cx [expr {$column0 + $column * $pitch_x}]
        if {$column == 1 && $cy == [lindex $rows 1]} {
            diode_to $cx $cy [expr {$cx + 2.3}]
        } else {
            diode_to $cx $cy [expr {$cx + 1.45}]
        }
    }
}
for {set column 0} {$column < 3} {incr column} {
    set x [expr {$column0 + $column * $pitch_x + 1.45}]
    vwire metal2 $x [lindex $rows 0] $ref_bus(VBE8)
    via via2 $x $ref_bus(VBE8)
}
set x [expr {$column0 + $pitch_x + 2.3}]
vwire metal2 $x [lindex $rows 1] $ref_bus(VBE1)
via via2 $x $ref_bus(VBE1)
diode_to $ctat_x [lindex $rows 1] [expr {$ctat_x + 1.45}]
vwire metal2 [expr {$ctat_x + 1.45}] [lindex $rows 1] $ref_bus(VBEC)
via via2 [expr {$ctat_x + 1.45}] $ref_bus(VBEC)

# emitters to VSSA
# One Metal3 line a row, joined on the left and dropped to both ties
set trunk_x 1.2
foreach cy $rows {
    set last [expr {$cy == [lindex $rows 1] ? $ctat_x : $column0 + 2 * $pitch_x}]
    hwire metal3 $cy $trunk_x $last
    for {set cx $column0} {$cx <= $last} {set cx [expr {$cx + $pitch_x}]} {
        via via2 $cx $cy
    }
}
vwire metal3 $trunk_x $ref_ptap_low $ref_ptap_high
stack12 $trunk_x $ref_ptap_low
stack12 $trunk_x $ref_ptap_high

# PMOS
# Mirror column, dummies at both ends and between the legs
set base_y 36.0
set ref_ntap_low [expr {$base_y - 2.6}]
set ref_ntap_high [expr {$base_y + 6 * $row_pitch + 2.6}]
rect nwell 3.3 [expr {$ref_ntap_low - 0.7}] 53.0 [expr {$ref_ntap_high + 0.7}]
ntap_strip 3.8 52.5 $ref_ntap_low
ntap_strip 3.8 52.5 $ref_ntap_high

set legs [list \
    1 XMPA XMCA XA VBE1 $line_a \
    3 XMPB XMCB XB VBE8 $line_b \
    5 XMPC XMCC XC VBEC $line_c]
for {set row 0} {$row < 7} {incr row 2} {
    set cy [expr {$base_y + $row * $row_pitch}]
    pmos XDUM$row $mirror_x $cy 2 40
    tie_off $mirror_x $cy 2 40
}
foreach {row mirror cascode inner net line} $legs {
    set cy [expr {$base_y + $row * $row_pitch}]
    pmos $mirror $mirror_x $cy 2 40
    pmos $cascode $cascode_x $cy 4 2
    hwire metal1 $cy [source_x $cascode_x 2] [drain_x $mirror_x 40]
    pin $inner metal1 $link_x $cy
    via via1 $mirror_x [gate_y $cy 2]
    via via1 $cascode_x [gate_y $cy 4]
    sd_stub [drain_x $cascode_x 2] $cy 4 $line
    vwire metal2 $line $cy $ref_bus($net)
    via via2 $line $ref_bus($net)
}

# mirror sources and the well ties on one Metal2 line
for {set row 0} {$row < 7} {incr row} {
    via via1 $source_line [expr {$base_y + $row * $row_pitch}]
}
vwire metal2 $source_line $ref_ntap_low $ref_ntap_high
via via1 $source_line $ref_ntap_low
via via1 $source_line $ref_ntap_high

# gate lines up to their pins
set ref_top [expr {$ref_ntap_high + 1.2}]
vwire metal2 $mirror_x [gate_y [expr {$base_y + $row_pitch}] 2] $ref_top
vwire metal2 $cascode_x [gate_y [expr {$base_y + $row_pitch}] 4] $ref_top

foreach net {VBE8 VBE1 VBEC} {
    hwire metal3 $ref_bus($net) $line_c [expr {$ctat_x + 1.45}]
}

# ports
pin PB    metal2 $mirror_x $ref_top
pin PBC   metal2 $cascode_x $ref_top
pin VDDA  metal2 $source_line $ref_top
vwire metal2 $source_line $ref_ntap_high $ref_top
pin VSSA  metal1 20.0 $ref_ptap_low
pin VBE1  metal3 20.0 $ref_bus(VBE1)
pin VBE8  metal3 20.0 $ref_bus(VBE8)
pin VBEC  metal3 20.0 $ref_bus(VBEC)

gds write $out/kulon_ref.gds

# ==================================================================
# kulon_bias
# ==================================================================

load kulon_bias -force
box 0 0 0 0

# PTAT resistor
# 21 rppd bars turned to run horizontally, joined end to end by Metal1.
box position 2.0um 2.0um
magic::gencell sg13g2::rppd XR w 0.5 l 50 nx 21 bar 0 guard 0 vias 0
select cell XR
rotate 90
select cell XR
move to 2.0um 2.0um
select cell XR
set edges [box values]
select clear
foreach {res_x1 res_y1 res_x2 res_y2} $edges {}
set bar_left  [expr {$res_x1 + 0.15}]
set bar_right [expr {$res_x2 - 0.15}]
for {set bar 0} {$bar < 21} {incr bar} {
    set bar_y($bar) [expr {$res_y2 - 0.25 - 0.98 * $bar}]
}
for {set bar 0} {$bar < 20} {incr bar} {
    set x [expr {$bar % 2 == 0 ? $bar_right : $bar_left}]
    vwire metal1 $x $bar_y($bar) $bar_y([expr {$bar + 1}])
}

# Magic writes no EXTBlock over rppd: give it as a mask hint
units internal
box [um [expr {$res_x1 - 0.2}]] [um [expr {$res_y1 - 0.2}]] \
    [um [expr {$res_x2 + 0.2}]] [um [expr {$res_y2 + 0.2}]]
property MASKHINTS_EXTBLOCK [box values]
units microns

# substrate ties
set ptap_low  [expr {$res_y1 - 1.4}]
set ptap_mid  [expr {$res_y2 + 1.4}]
ptap_strip 0.5 [expr {$res_x2 + 1.0}] $ptap_low
ptap_strip 0.5 [expr {$res_x2 + 1.0}] $ptap_mid
vwire metal1 $bar_right $bar_y(20) $ptap_low

# npn array
# 3x3 common centroid: Q1 in the middle, eight Q2 units around it. The
# fourth column holds the two Q2 units of the cascode diode and QD.
set row0 [expr {$ptap_mid + 5.0}]
set rows [list $row0 [expr {$row0 + $pitch_y}] [expr {$row0 + 2 * $pitch_y}]]
set names {XQ2A XQ2B XQ2C XQ2D XQ1 XQ2E XQ2F XQ2G XQ2H}
set index 0
foreach cy $rows {
    for {set column 0} {$column < 3} {incr column} {
        npn [lindex $names $index] [expr {$column0 + $column * $pitch_x}] $cy
        incr index
    }
}
set side_x [expr {$column0 + 3 * $pitch_x}]
npn XQD  $side_x [lindex $rows 0]
npn XQ2K $side_x [lindex $rows 1]
npn XQ2J $side_x [lindex $rows 2]

set ptap_high [expr {[lindex $rows 2] + 5.4}]
ptap_strip 0.5 [expr {$res_x2 + 1.0}] $ptap_high

# channel buses
set bus(VB)  [expr {$ptap_high + 1.8}]
set bus(PB)  [expr {$bus(VB) + 0.8}]
set bus(PBC) [expr {$bus(VB) + 1.6}]
set bus(SG)  [expr {$bus(VB) + 2.4}]

# bases on VB, collectors on PB, Q1's collector on VB
foreach cy $rows {
    for {set column 0} {$column < 3} {incr column} {
        set cx [expr {$column0 + $column * $pitch_x}]
        base_to $cx $cy [expr {$cx + 1.45}]
        if {$column == 1 && $cy == [lindex $rows 1]} {
            collector_to $cx $cy [expr {$cx + 1.45}]
        } else {
            collector_to $cx $cy [expr {$cx + 2.15}]
        }
    }
}
for {set column 0} {$column < 3} {incr column} {
    set cx [expr {$column0 + $column * $pitch_x}]
    vwire metal2 [expr {$cx + 1.45}] [expr {$row0 - 1.13}] $bus(VB)
    via via2 [expr {$cx + 1.45}] $bus(VB)
    vwire metal2 [expr {$cx + 2.15}] [expr {$row0 + 1.135}] $bus(PB)
    via via2 [expr {$cx + 2.15}] $bus(PB)
}

# fourth column
foreach cy [lrange $rows 1 2] {
    base_to $side_x $cy [expr {$side_x + 1.45}]
    collector_to $side_x $cy [expr {$side_x + 2.15}]
}
base_to $side_x $row0 [expr {$side_x + 2.85}]
collector_to $side_x $row0 [expr {$side_x + 3.55}]
foreach {offset net start} [list 1.45 VB $row0 2.15 PBC [expr {[lindex $rows 1] + 1.135}] \
        2.85 PB [expr {$row0 - 1.13}] 3.55 SG [expr {$row0 + 1.135}]] {
    vwire metal2 [expr {$side_x + $offset}] $start $bus($net)
    via via2 [expr {$side_x + $offset}] $bus($net)
}

# QD emitter onto VB
hwire metal3 $row0 $side_x [expr {$side_x + 1.45}]
via via2 $side_x $row0
via via2 [expr {$side_x + 1.45}] $row0

# Q2 emitters on E2
# One Metal3 line a row, joined on both sides. The middle row is cut
# around Q1, whose emitter drops to VSSA on Metal4.
set left_trunk  [expr {$column0 - 4.2}]
set right_trunk [expr {$side_x + 4.2}]
set middle [lindex $rows 1]
hwire metal3 $row0 $left_trunk [expr {$column0 + 2 * $pitch_x}]
hwire metal3 [lindex $rows 2] $left_trunk $right_trunk
hwire metal3 $middle $left_trunk $column0
hwire metal3 $middle [expr {$column0 + 2 * $pitch_x}] $right_trunk
vwire metal3 $left_trunk $bar_y(0) [lindex $rows 2]
vwire metal3 $right_trunk $middle [lindex $rows 2]
foreach cy $rows {
    for {set column 0} {$column < 3} {incr column} {
        if {$column == 1 && $cy == $middle} {
            continue
        }
        via via2 [expr {$column0 + $column * $pitch_x}] $cy
    }
}
foreach cy [lrange $rows 1 2] {
    via via2 $side_x $cy
}

# E2 onto the first bar
hwire metal1 $bar_y(0) $bar_left $left_trunk
stack12 $left_trunk $bar_y(0)

# Q1 emitter to the tie between resistor and array
set q1_x [expr {$column0 + $pitch_x}]
stack23 $q1_x $middle
vwire metal4 $q1_x $middle $ptap_mid
stack23 $q1_x $ptap_mid
stack12 $q1_x $ptap_mid

# ties joined on the left
vwire metal2 0.9 $ptap_low $ptap_high
foreach y [list $ptap_low $ptap_mid $ptap_high] {
    via via1 0.9 $y
}

# PMOS
set base_y [expr {$bus(SG) + 5.0}]
set ntap_low [expr {$base_y - 2.6}]
set row7 [expr {$base_y + 6 * $row_pitch + 2.5}]
set row8 [expr {$row7 + 2.0}]
set ntap_high [expr {$row8 + 1.6}]
rect nwell 3.3 [expr {$ntap_low - 0.7}] 69.0 [expr {$ntap_high + 0.7}]
ntap_strip 3.8 68.5 $ntap_low
ntap_strip 3.8 68.5 $ntap_high

# mirror column and cascodes
for {set row 0} {$row < 7} {incr row 2} {
    set cy [expr {$base_y + $row * $row_pitch}]
    pmos XDUM$row $mirror_x $cy 2 40
    tie_off $mirror_x $cy 2 40
}
set legs [list \
    1 XMP1 2   XMC1 X1 VB   $line_a \
    3 XMP2 2   XMC2 X2 PB   $line_b \
    5 XMP3 2.5 XMC3 X3 IOTA $line_c]
foreach {row mirror width cascode inner net line} $legs {
    set cy [expr {$base_y + $row * $row_pitch}]
    pmos $mirror $mirror_x $cy $width 40
    pmos $cascode $cascode_x $cy 4 2
    hwire metal1 $cy [source_x $cascode_x 2] [drain_x $mirror_x 40]
    pin $inner metal1 $link_x $cy
    via via1 $mirror_x [gate_y $cy $width]
    via via1 $cascode_x [gate_y $cy 4]
    sd_stub [drain_x $cascode_x 2] $cy 4 $line
    if {$net ne "IOTA"} {
        vwire metal2 $line $cy $bus($net)
        via via2 $line $bus($net)
    }
}
vwire metal2 $line_c [expr {$base_y + 5 * $row_pitch}] [expr {$base_y + 5 * $row_pitch - 3.0}]

# cascode gate diode
set xmd_x [expr {$cascode_x + 29.0}]
pmos XMD $xmd_x $row7 0.3 60
diode_tie $xmd_x $row7 0.3 60
via via1 $cascode_x [gate_y $row7 0.3]
set xmd_source [source_x $xmd_x 60]
hwire metal1 $row7 $xmd_source [expr {$xmd_source + 0.8}] 0.16
vwire metal1 [expr {$xmd_source + 0.8}] $row7 $ntap_high

# start-up devices
set xmss_x 18.65
set sg_line 12.6
pmos XMSU $cascode_x $row8 0.3 2
pmos XMSS $xmss_x $row8 0.3 10
sd_stub [drain_x $cascode_x 2] $row8 0.3 $line_a
via via1 $cascode_x [gate_y $row8 0.3]
sd_stub [drain_x $xmss_x 10] $row8 0.3 $sg_line
hwire metal2 [gate_y $row8 0.3] $cascode_x $sg_line
vwire metal2 $sg_line [gate_y $row8 0.3] $bus(SG)
via via2 $sg_line $bus(SG)
via via1 $xmss_x [gate_y $row8 0.3]
hwire metal2 [gate_y $row8 0.3] $xmss_x $mirror_x
foreach cx [list $cascode_x $xmss_x] l {2 10} {
    set xs [source_x $cx $l]
    hwire metal1 $row8 $xs [expr {$xs + 0.8}] 0.16
    vwire metal1 [expr {$xs + 0.8}] $row8 $ntap_high
}

# VB from the start-up leg joins the cascode drain line
vwire metal2 $line_a $row8 [expr {$base_y + $row_pitch}]

# mirror sources and the well ties
for {set row 0} {$row < 7} {incr row} {
    via via1 $source_line [expr {$base_y + $row * $row_pitch}]
}
vwire metal2 $source_line $ntap_low $ntap_high
via via1 $source_line $ntap_low
via via1 $source_line $ntap_high

# gate lines
vwire metal2 $mirror_x $bus(PB) [gate_y $row8 0.3]
via via2 $mirror_x $bus(PB)
vwire metal2 $cascode_x $bus(PBC) [gate_y $row7 0.3]
via via2 $cascode_x $bus(PBC)

foreach net {VB PB PBC SG} {
    hwire metal3 $bus($net) $line_c [expr {$side_x + 3.55}]
}

# ports and probed nets
pin VDDA  metal2 $source_line $ntap_high
pin VSSA  metal1 20.0 $ptap_low
pin PB    metal3 20.0 $bus(PB)
pin PBC   metal3 20.0 $bus(PBC)
pin IOTA  metal2 $line_c [expr {$base_y + 5 * $row_pitch - 3.0}]
pin VB    metal3 20.0 $bus(VB)
pin E2    metal3 $left_trunk [lindex $rows 2]

gds write $out/kulon_bias.gds
