# ----------------------------------------------------------------------------
# test_offset.tcl  Known-answer tests of the offset and match readouts
# ----------------------------------------------------------------------------

source [file join $root scripts offset.tcl]

set offsetdir [file join [file dirname [file normalize [info script]]] .. build tests offset]
file delete -force $offsetdir
file mkdir $offsetdir

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# ---- headers ---------------------------------------------------------------

set header "* tt sample 3
.lib /kit/cornerMOSlv.lib mos_tt_mismatch
.lib /kit/cornerHBT.lib hbt_typ_mismatch
.lib /kit/cornerDIO.lib dio_tt
.option seed=3"
same header_plain {offset::nominal_header $header} "* tt sample 3
.lib /kit/cornerMOSlv.lib mos_tt
.lib /kit/cornerHBT.lib hbt_typ
.lib /kit/cornerDIO.lib dio_tt
.option seed=3"
same header_already_plain {offset::nominal_header ".lib /kit/cornerCAP.lib cap_wcs"} \
    ".lib /kit/cornerCAP.lib cap_wcs"

# ---- dVBE tracking ---------------------------------------------------------

set sweep {{-41 0.0420} {-40 0.0427} {27 0.0550} {85 0.0660}}
same row_at_exact {offset::row_at $sweep 27} {27 0.0550}
same row_at_first {offset::row_at $sweep -40} {-40 0.0427}
refuses row_at_missing {offset::row_at $sweep 26} {no point at 26}

set nominal [dict create -40 0.0427 27 0.0550 85 0.0660]
# a dVBE scaled at every temperature is removed by the trim
set scaled [dict create -40 [expr {0.0427 * 1.03}] 27 [expr {0.0550 * 1.03}] 85 [expr {0.0660 * 1.03}]]
near track_scaled_cold {dict get [offset::tracking_error $scaled $nominal {-40 85} 27] -40} 0.0 1e-9
near track_scaled_hot {dict get [offset::tracking_error $scaled $nominal {-40 85} 27] 85} 0.0 1e-9
# 0.2 % high at 85 C only; 0.1 % low at -40 C only
set hot [dict create -40 0.0427 27 0.0550 85 [expr {0.0660 * 1.002}]]
near track_hot {dict get [offset::tracking_error $hot $nominal {-40 85} 27] 85} 0.2 1e-9
near track_hot_cold {dict get [offset::tracking_error $hot $nominal {-40 85} 27] -40} 0.0 1e-9
set cold [dict create -40 [expr {0.0427 * 0.999}] 27 0.0550 85 0.0660]
near track_cold {dict get [offset::tracking_error $cold $nominal {-40 85} 27] -40} -0.1 1e-9
# an error at 27 C moves both ends the other way
set mid [dict create -40 0.0427 27 [expr {0.0550 * 1.01}] 85 0.0660]
near track_mid {dict get [offset::tracking_error $mid $nominal {-40 85} 27] 85} \
    [expr {100.0 * (1.0 / 1.01 - 1.0)}] 1e-9
refuses track_missing {offset::tracking_error [dict create 27 0.055 85 0.066] $nominal {-40 85} 27} \
    {no value at -40}
refuses track_zero {offset::tracking_error [dict create -40 0.04 27 0.0 85 0.066] $nominal {-40 85} 27} \
    {not positive}

# the larger magnitude, with its sign, in either order
same largest_first {offset::largest {-40 -0.3 85 0.2}} {-40 -0.3}
same largest_second {offset::largest {-40 0.2 85 -0.3}} {85 -0.3}
same largest_positive {offset::largest {-40 0.1 85 0.25}} {85 0.25}
refuses largest_empty {offset::largest {}} {no values}

# ---- bench phases ----------------------------------------------------------

set edges [offset::phase_edges 3 8 {1 0 0 1}]
set T $offset::tclk

# Level of a transition list at time t.
proc level_at {transitions t} {
    set level ""
    foreach {time value} $transitions {
        if {$time <= $t} { set level $value }
    }
    return $level
}

# Instants across the run where two nets are both high.
proc overlaps {edges a b} {
    set count 0
    foreach {t v} [concat [dict get $edges $a] [dict get $edges $b]] {
        set probe [expr {$t + 0.1e-9}]
        if {[level_at [dict get $edges $a] $probe] && [level_at [dict get $edges $b] $probe]} {
            incr count
        }
    }
    return $count
}

same phase_no_overlap {overlaps $edges P1 P2} 0
same phase_top_no_overlap {overlaps $edges P1E P2E} 0
same phase_dac_no_overlap {overlaps $edges R1 R2} 0
same phase_input_no_overlap {overlaps $edges EPP EPN} 0
# reset falls in phase 2 of the last reset cycle, once
same phase_reset {dict get $edges RSTI} [list 0.0 1 [expr {2.75 * $T}] 0]

# chopper lines over 3 reset and 20 counted cycles: set a in reset, set b
# from phase 2 of cycle 8, set a again from phase 2 of cycle 16, each flip
# 0.9, 1.0, 1.3 and 1.4 ns after the fall of CLK, the old set first
set long [offset::phase_edges 3 20 {1 0}]
proc chop_levels {edges t} {
    set levels {}
    foreach line {CA CAB CB CBB} { lappend levels [level_at [dict get $edges $line] $t] }
    return $levels
}
same phase_chop_reset {chop_levels $long [expr {2.9 * $T}]} {1 0 0 1}
same phase_chop_cycle7 {chop_levels $long [expr {(3 + 7.75) * $T}]} {1 0 0 1}
same phase_chop_cycle8_phi1 {chop_levels $long [expr {(3 + 8.45) * $T}]} {1 0 0 1}
same phase_chop_cycle8_phi2 {chop_levels $long [expr {(3 + 8.75) * $T}]} {0 1 1 0}
same phase_chop_cycle16_phi1 {chop_levels $long [expr {(3 + 16.45) * $T}]} {0 1 1 0}
same phase_chop_cycle16_phi2 {chop_levels $long [expr {(3 + 16.75) * $T}]} {1 0 0 1}
same phase_chop_end {chop_levels $long [expr {(3 + 20.4) * $T}]} {1 0 0 1}
# each line: its level at 0 and one edge in each flip, at its own time
foreach {line first second} {CA 1.0 1.4  CAB 0.9 1.3  CB 1.4 1.0  CBB 1.3 0.9} {
    set times {}
    foreach {t v} [dict get $long $line] { lappend times $t }
    set expected [list 0.0 [expr {(3 + 8.5) * $T + $first * 1e-9}] [expr {(3 + 16.5) * $T + $second * 1e-9}]]
    set error 1.0
    if {[llength $times] == 3} {
        set error 0.0
        foreach t $times e $expected { set error [expr {max($error, abs($t - $e))}] }
    }
    near phase_chop_times_$line {set error} 0.0 1e-15
}

# Order of the chopper edges within 10 ns from time from, as line and sign.
proc chop_order {edges from} {
    set list {}
    foreach line {CA CAB CB CBB} {
        foreach {t v} [dict get $edges $line] {
            if {$t > $from && $t < $from + 10e-9} { lappend list [list $t $line[expr {$v ? "+" : "-"}]] }
        }
    }
    set order {}
    foreach edge [lsort -real -index 0 $list] { lappend order [lindex $edge 1] }
    return $order
}
same phase_chop_order_ab {chop_order $long [expr {(3 + 8.5) * $T}]} {CAB+ CA- CBB- CB+}
same phase_chop_order_ba {chop_order $long [expr {(3 + 16.5) * $T}]} {CBB+ CB- CAB- CA+}
# break before make: no instant with a device of each set on
proc both_sets {edges} {
    set count 0
    foreach line {CA CAB CB CBB} {
        foreach {t v} [lrange [dict get $edges $line] 2 end] {
            foreach probe [list [expr {$t - 0.05e-9}] [expr {$t + 0.05e-9}]] {
                lassign [chop_levels $edges $probe] ca cab cb cbb
                if {($ca || !$cab) && ($cb || !$cbb)} { incr count }
            }
        }
    }
    return $count
}
same phase_chop_break {both_sets $long} 0
# the flip lies between the fall of P1E and the fall of P1
set flip [expr {(3 + 8.5) * $T}]
same phase_chop_after_p1e {expr {[level_at [dict get $long P1E] [expr {$flip + 0.85e-9}]] == 0
                                 && [chop_levels $long [expr {$flip + 0.85e-9}]] eq {1 0 0 1}}} 1
same phase_chop_before_p1 {expr {[level_at [dict get $long P1] [expr {$flip + 1.45e-9}]] == 1
                                  && [chop_levels $long [expr {$flip + 1.45e-9}]] eq {0 1 1 0}}} 1
# the PWL of CB: low from the start, up 1.4 ns after the fall of CLK in cycle 8
same phase_chop_pwl {lrange [offset::pwl [dict get $long CB] 1.2] 0 5} \
    [list 0 0 [format %.12g [expr {$flip + 1.4e-9}]] 0 [format %.12g [expr {$flip + 2.4e-9}]] 1.2]
# strobes only in counted cycles
same phase_strobe_reset {level_at [dict get $edges STB] [expr {2.2 * $T}]} 0
same phase_strobe_counted {level_at [dict get $edges STB] [expr {4.2 * $T}]} 1
# d = 1 in cycle 0: R2 in phase 1, R1 in phase 2; d = 0 in cycle 1: the other way
same phase_dac_one {list [level_at [dict get $edges R2] [expr {3.2 * $T}]] \
                        [level_at [dict get $edges R1] [expr {3.7 * $T}]]} {1 1}
same phase_dac_zero {list [level_at [dict get $edges R1] [expr {4.2 * $T}]] \
                         [level_at [dict get $edges R2] [expr {4.7 * $T}]]} {1 1}
# the top-plate phase falls before its bottom phase
set fall_p1e [lindex [dict get $edges P1E] 2]
set fall_p1 [lindex [dict get $edges P1] 2]
same phase_early {expr {$fall_p1e < $fall_p1}} 1

same pwl_levels {offset::pwl {0.0 0 1e-6 1 2e-6 0} 1.2} {0 0 1e-06 0 1.001e-06 1.2 2e-06 1.2 2.001e-06 0}
same pwl_inverse {offset::pwl {0.0 1 1e-6 0} 1.0 1} {0 0 1e-06 0 1.001e-06 1}
refuses pwl_close {offset::pwl {0.0 0 1e-6 1 1.0005e-6 0} 1.2} {closer}

same ones_pattern {offset::ones {1 0 0 1} 8} 4
same ones_part {offset::ones {1 0 0 1} 3} 1
# from cycle 2: 0 0, and from cycle 1: 1 0 0
same ones_from {offset::ones {1 1 0 0 0} 2 2} 0
same ones_from_one {offset::ones {1 1 0 0 0} 3 1} 1
refuses ones_before_start {offset::ones {1 0} 2 -1} {cycle 0}
refuses ones_garbled {offset::ones {1 x} 2} {neither}
refuses ones_none {offset::ones {1 0} 0} {no decisions}

# ---- drift record ----------------------------------------------------------
# A record as the drift deck writes it, two points a tenth of a cycle apart:
# C_I P rises 3 uV a cycle and C_I N falls 1 uV a cycle from the first counted
# cycle on, the OTA input sits at 1.5 mV, the outputs at 0.52 and 0.48 V, the
# pins 2 uV apart, dVBE at 55 mV, and Q decides 1 in even cycles.

proc synthetic_drift {path resets cycles {extra ""} {q 1.2}} {
    set T $offset::tclk
    set channel [open $path w]
    for {set i 0} {$i <= 10 * ($resets + $cycles + 1)} {incr i} {
        set t [expr {$i * $T / 10.0}]
        set k [expr {max(0.0, $t / $T - $resets)}]
        set level [expr {int(floor($k)) % 2 == 0 ? $q : 0.0}]
        puts $channel [join [list $t [expr {3e-6 * $k}] $t [expr {-1e-6 * $k}] $t 1.5e-3 \
                                 $t 0.52 $t 0.48 $t 2e-6 $t 0.055 $t $level] " "]
    }
    puts -nonewline $channel $extra
    close $channel
    return $path
}

set path [synthetic_drift [file join $offsetdir drift.dat] 3 8]
set drift [offset::drift_figures $path 3 8 1.2]
# half the differential: 2 uV a cycle, read 0.45 of a cycle into each
same drift_count {llength [dict get $drift states]} 9
near drift_first {lindex [dict get $drift states] 0} 0.9e-6 1e-12
near drift_last {lindex [dict get $drift states] end} 16.9e-6 1e-12
near drift_ota {dict get $drift ota} 1.5e-3 1e-12
near drift_vs {dict get $drift vs} 2e-6 1e-12
near drift_dvbe {dict get $drift dvbe} 0.055 1e-12
same drift_decisions {dict get $drift decisions} {1 0 1 0 1 0 1 0}
# the sign follows C_I P minus C_I N
proc synthetic_swapped {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    foreach line [split [string trim $text] \n] {
        set fields [split $line " "]
        lassign $fields t0 a t1 b
        puts $channel [join [concat [list $t0 $b $t1 $a] [lrange $fields 4 end]] " "]
    }
    close $channel
    return $path
}
near drift_swapped {lindex [dict get [offset::drift_figures [synthetic_swapped $path] 3 8 1.2] states] end} \
    -16.9e-6 1e-12

# ---- loop pattern ----------------------------------------------------------
# The comparator decides 1 where -2 s lies above its offset

same pattern_positive_offset {offset::loop_pattern 5.8e-3 0.3e-3} {0 1}
same pattern_negative_offset {offset::loop_pattern -3.2e-3 0.3e-3} {1 0}
same pattern_state_wins {offset::loop_pattern -0.2e-3 0.3e-3} {0 1}
same pattern_state_negative {offset::loop_pattern 0.2e-3 -0.3e-3} {1 0}
# the pattern up to the first decision that left it, then alternation
same corrected_late {offset::corrected {1 0} {1 0 1 1 1 0}} {1 0 1 1 0 1}
same corrected_first {offset::corrected {1 0} {0 1 0 1}} {0 1 0 1}
same corrected_low {offset::corrected {0 1 0 1 0 1} {0 1 0 1 1 1}} {0 1 0 1 1 0}
same corrected_repeat {offset::corrected {1 0 1 1 0 1} {1 0 1 1 1 1}} {1 0 1 1 1 0}
same corrected_zeros {offset::corrected {1 0 1 1 0 1} {1 0 0 0 0 0}} {1 0 0 1 0 1}
refuses corrected_followed {offset::corrected {1 0} {1 0 1 0}} {followed}
refuses corrected_garbled {offset::corrected {1 0} {1 x 1 0}} {neither}
refuses corrected_empty {offset::corrected {1 0} {}} {no decisions}
same follows_yes {offset::follows {1 0 1 0} {1 0}} 1
same follows_other {offset::follows {0 1 0 1} {1 0}} 0
same follows_slip {offset::follows {1 0 0 0} {1 0}} 0
same follows_none {offset::follows {} {1 0}} 0

# drift over whole chopper periods: states of 1 uV per cycle squared
set squares {}
for {set k 0} {$k <= 40} {incr k} { lappend squares [expr {1e-6 * $k * $k}] }
near drift_period {offset::drift $squares 4 16} [expr {1e-6 * (20 * 20 - 4 * 4)}] 1e-15
near drift_periods {offset::drift $squares 0 32} [expr {1e-6 * 32 * 32}] 1e-15
refuses drift_half_period {offset::drift $squares 4 8} {whole number}
refuses drift_none {offset::drift $squares 4 0} {whole number}
refuses drift_outside {offset::drift $squares 10 32} {outside}
refuses drift_before {offset::drift $squares -1 16} {outside}

# the input offset from the drift: -C_I dvci / (n C_S) when the ones cancel
near drift_input {kulon::residue_input 16e-6 4 8 200e-15 250e-15 0.055 500e-15} \
    [expr {-500e-15 * 16e-6 / (8 * 250e-15)}] 1e-15

refuses drift_half_level {offset::drift_figures [synthetic_drift [file join $offsetdir half.dat] 3 8 "" 0.6] \
                              3 8 1.2} {neither}

near step_mean {offset::step {0.0 0.025 0.0 0.025}} 0.025 1e-12
near step_uneven {offset::step {0.0 0.024 -0.002}} 0.025 1e-12
refuses step_short {offset::step {0.1}} {fewer than two}

refuses drift_short {offset::drift_figures [synthetic_drift [file join $offsetdir short.dat] 3 4] 3 8 1.2} \
    {outside}
refuses drift_garbled {offset::drift_figures [synthetic_drift [file join $offsetdir bad.dat] 3 8 \
                                                   "1e-3 0.5 garbled\n"] 3 8 1.2} {columns|number}
refuses drift_missing {offset::drift_figures [file join $offsetdir none.dat] 3 8 1.2} {missing}

# ---- comparator ramp -------------------------------------------------------
# Strobe j sees the input j uV above -10 uV on the way up and back down;
# the decision turns to 1 from +1.2 uV up and back to 0 below -0.6 uV.

proc synthetic_ramp {path steps up down {vdd 1.2}} {
    set T $offset::tclk
    set channel [open $path w]
    set state 0
    for {set i 0} {$i <= 40 * (2 * $steps + 1)} {incr i} {
        set t [expr {$i * $T / 40.0}]
        set x [expr {$t / $T - 0.5}]
        set input [expr {$x <= $steps ? -10e-6 + 1e-6 * $x : -10e-6 + 1e-6 * (2 * $steps - $x)}]
        # decisions change only at strobes
        set j [expr {floor($x)}]
        set strobe [expr {$j <= $steps ? -10e-6 + 1e-6 * $j : -10e-6 + 1e-6 * (2 * $steps - $j)}]
        if {$x >= 0} {
            if {$j <= $steps} {
                set state [expr {$strobe > $up ? 1 : 0}]
            } else {
                set state [expr {$strobe > $down ? 1 : 0}]
            }
        }
        puts $channel "$t $input $t [expr {$state * $vdd}]"
    }
    close $channel
    return $path
}

set path [synthetic_ramp [file join $offsetdir ramp.dat] 20 1.2e-6 -0.6e-6]
lassign [offset::comp_decisions $path 20 1.2] inputs bits
same comp_bits {lrange $bits 9 13} {0 0 0 1 1}
near comp_input {lindex $inputs 12} 2e-6 1e-12
lassign [offset::threshold $inputs $bits] threshold hysteresis
# up: 1.5 uV (between 1 and 2); down: -0.5 uV (between 0 and -1)
near comp_threshold {set threshold} 0.5e-6 1e-12
near comp_hysteresis {set hysteresis} 2.0e-6 1e-12
# thresholds the other way round: up -3.5 uV, down +2.5 uV
lassign [offset::comp_decisions [synthetic_ramp [file join $offsetdir ramp2.dat] 20 -3.2e-6 2.1e-6] \
             20 1.2] inputs bits
lassign [offset::threshold $inputs $bits] threshold hysteresis
near comp_threshold_swapped {set threshold} -0.5e-6 1e-12
near comp_hysteresis_swapped {set hysteresis} -6.0e-6 1e-12

refuses comp_no_cross {offset::threshold {-3 -2 -1 -2 -3} {0 0 0 0 0}} {does not cross}
refuses comp_starts_high {offset::threshold {-3 -2 -1 -2 -3} {1 1 1 0 0}} {start and end below}
refuses comp_short {offset::threshold {1 2} {0 1}} {four or more}
set path [synthetic_ramp [file join $offsetdir ramp3.dat] 20 1.2e-6 -0.6e-6 0.6]
refuses comp_half_level {offset::comp_decisions $path 20 1.2} {neither}
refuses comp_missing {offset::comp_decisions [file join $offsetdir none.dat] 20 1.2} {missing}

# ---- logs and listings -----------------------------------------------------

set log [write_file [file join $offsetdir run.log] "Total elapsed time (seconds) = 9.1\nTotal analysis time (seconds) = 42.5\n"]
near cpu_read {offset::cpu $log} 42.5 1e-12
refuses cpu_missing {offset::cpu [write_file [file join $offsetdir stop.log] \
                                      "doAnalyses: TRAN:  Timestep too small\n"]} {analysis time}

set draw [write_file [file join $offsetdir run.draw] "@n.xcomp.xm1.nsg13_lv_nmos\[delvto\] = -1.06056e-03\n"]
near draw_read {offset::draw $draw} -1.06056e-3 1e-15
refuses draw_missing {offset::draw [write_file [file join $offsetdir empty.draw] ""]} {no draw}

set printed [write_file [file join $offsetdir start.cmp] "v(xota.cmp) = 8.508571e-01\n"]
near printed_read {offset::printed $printed v(xota.cmp)} 0.8508571 1e-12
refuses printed_other {offset::printed $printed v(xota.vbp)} {no value}
refuses printed_missing {offset::printed [file join $offsetdir none.cmp] v(xota.cmp)} {missing}

set listing [write_file [file join $offsetdir bias.op] "pb = 6.7e-01
pbc = 4.1e-01
iota = 2.2e-01
vbe1 = 5.99e-01
vbe8 = 5.44e-01
xbias.vb = 5.9e-01
xota.vcmi = 4.5e-01
vdd#branch = -4.1e-07
"]
same nodeset_lines {offset::nodeset $listing} \
    ".nodeset v(pb)=0.67 v(pbc)=0.41 v(iota)=0.22 v(vbe1)=0.599 v(vbe8)=0.544 v(xbias.vb)=0.59"
refuses nodeset_short {offset::nodeset [write_file [file join $offsetdir few.op] "pb = 0.67\n"]} \
    {too few}
refuses nodeset_garbled {offset::nodeset [write_file [file join $offsetdir bad.op] \
                                              "pb = 0.67\npbc = nan\n"]} {not a number}
