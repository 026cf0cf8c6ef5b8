# ----------------------------------------------------------------------------
# test_phases.tcl  Known-answer tests of the bench phase waveforms
# ----------------------------------------------------------------------------

source [file join $root scripts phases.tcl]

# level of an event list at time t
proc level_at {events t} {
    set level 0
    foreach event [lsort -real -index 0 $events] {
        if {[lindex $event 0] <= $t} { set level [lindex $event 1] }
    }
    return $level
}

set tclk $phases::tclk
set t0 [expr {(4 + 0.5) * $tclk}]
set bits {1 0 0 1}

# ---- phase order -----------------------------------------------------------
set p1 [phases::events P1 $t0 4 $bits 0]
set p2 [phases::events P2 $t0 4 $bits 0]
set p1d [phases::events P1D $t0 4 $bits 0]
same phases_p1_mid_phi1 {level_at $p1 [expr {$t0 + 0.25 * $tclk}]} 1
same phases_p2_mid_phi1 {level_at $p2 [expr {$t0 + 0.25 * $tclk}]} 0
same phases_p2_mid_phi2 {level_at $p2 [expr {$t0 + 0.75 * $tclk}]} 1
# P1D rises after P1, so the DAC bottoms connect after the strobe
same phases_p1d_late {level_at $p1d [expr {$t0 + 10e-9}]} 0
same phases_p1_early {level_at $p1 [expr {$t0 + 10e-9}]} 1
# no reset cycle inside the supply ramp has an edge
same phases_ramp_quiet {expr {[lindex [lsort -real -index 0 $p1] 0 0] >= $phases::ramp}} 1

# ---- DAC lines follow d ----------------------------------------------------
set r1 [phases::events R1 $t0 4 $bits 0]
set r2 [phases::events R2 $t0 4 $bits 0]
# d = 1 in cycle 0: R1 in phase 2, R2 in phase 1; d = 0 in cycle 1: swapped
same phases_r1_d1 {level_at $r1 [expr {$t0 + 0.75 * $tclk}]} 1
same phases_r2_d1 {level_at $r2 [expr {$t0 + 0.25 * $tclk}]} 1
same phases_r1_d0 {level_at $r1 [expr {$t0 + 1.25 * $tclk}]} 1
same phases_r2_d0 {level_at $r2 [expr {$t0 + 1.75 * $tclk}]} 1
# never both at once
set both 0
for {set i 0} {$i < 4000} {incr i} {
    set t [expr {$t0 + $i * 4 * $tclk / 4000.0}]
    if {[level_at $r1 $t] && [level_at $r2 $t]} { incr both }
}
same phases_r1_r2_apart {set both} 0

# ---- CTAT lines: e = d xor POL, B1 = POL ? R1 : R2 as in kulon_phase -------
# cycle 0 has d = 1: with POL = 0, e = 1 and B1 follows R2 (phase 1)
same phases_b1_pol0_phi1 {level_at [phases::events B1 $t0 4 $bits 0] [expr {$t0 + 0.25 * $tclk}]} 1
same phases_b1_pol0_phi2 {level_at [phases::events B1 $t0 4 $bits 0] [expr {$t0 + 0.75 * $tclk}]} 0
same phases_b0_pol0_phi2 {level_at [phases::events B0 $t0 4 $bits 0] [expr {$t0 + 0.75 * $tclk}]} 1
# with POL = 1, e = 0 and B1 follows R1 (phase 2)
same phases_b1_pol1_phi2 {level_at [phases::events B1 $t0 4 $bits 1] [expr {$t0 + 0.75 * $tclk}]} 1
same phases_b0_pol1_phi1 {level_at [phases::events B0 $t0 4 $bits 1] [expr {$t0 + 0.25 * $tclk}]} 1
# the same rule as the DAC lines: B1 is R1 when POL = 1, R2 when POL = 0
set same_lines 1
foreach pol {0 1} line {R2 R1} {
    set b1 [phases::events B1 $t0 4 $bits $pol]
    set r [phases::events $line $t0 4 $bits $pol]
    for {set i 0} {$i < 400} {incr i} {
        set t [expr {$t0 + $i * 4 * $tclk / 400.0}]
        if {[level_at $b1 $t] != [level_at $r $t]} { set same_lines 0 }
    }
}
same phases_b1_follows_dac {set same_lines} 1

# ---- reset and chopper ------------------------------------------------------
set rsti [phases::events RSTI $t0 4 $bits 0]
same phases_rst_high {level_at $rsti [expr {$t0 - 0.25 * $tclk}]} 1
same phases_rst_high_at_edge {level_at $rsti $t0} 1
same phases_rst_low {level_at $rsti [expr {$t0 + 10e-9}]} 0

# ---- chopper lines ---------------------------------------------------------
# 20 counted cycles: flips at the end of phase 1 of cycles 8 (to set b) and
# 16 (back to set a), the lines 3.0, 3.3, 3.6 and 3.9 ns after the fall of
# CLK, the old set first
set run [lrepeat 20 0]
foreach line {CA CAB CB CBB} {
    set chopper($line) [phases::events $line $t0 4 $run 0]
}
proc line_levels {t} {
    global chopper
    return [list [level_at $chopper(CA) $t] [level_at $chopper(CAB) $t] [level_at $chopper(CB) $t] [level_at $chopper(CBB) $t]]
}
# set a: CA high, CAB low, CB low, CBB high
same phases_chop_from_start {line_levels 0.0} {1 0 0 1}
same phases_chop_reset {line_levels [expr {$t0 - 0.25 * $tclk}]} {1 0 0 1}
same phases_chop_cycle7_phi2 {line_levels [expr {$t0 + 7.75 * $tclk}]} {1 0 0 1}
same phases_chop_cycle8_phi1 {line_levels [expr {$t0 + 8.25 * $tclk}]} {1 0 0 1}
same phases_chop_cycle8_phi2 {line_levels [expr {$t0 + 8.75 * $tclk}]} {0 1 1 0}
same phases_chop_cycle16_phi1 {line_levels [expr {$t0 + 16.25 * $tclk}]} {0 1 1 0}
same phases_chop_cycle16_phi2 {line_levels [expr {$t0 + 16.75 * $tclk}]} {1 0 0 1}
same phases_chop_cycle19_phi2 {line_levels [expr {$t0 + 19.75 * $tclk}]} {1 0 0 1}
# each line: its reset level and two edges, nothing in the other cycles
foreach {line first second} {CA 3.3 3.9  CAB 3.0 3.6  CB 3.9 3.3  CBB 3.6 3.0} {
    set expected [list 0.0 [expr {$t0 + 8.5 * $tclk + $first * 1e-9}] \
                      [expr {$t0 + 16.5 * $tclk + $second * 1e-9}]]
    set error 1.0
    if {[llength $chopper($line)] == 3} {
        set error 0.0
        foreach event $chopper($line) t $expected {
            set error [expr {max($error, abs([lindex $event 0] - $t))}]
        }
    }
    near phases_chop_times_$line {set error} 0.0 1e-15
}
# fewer than 9 counted cycles: no flip
same phases_chop_short {llength [phases::events CB $t0 4 {1 0 0 1 1 0 0 1} 0]} 1

# Mid-rail crossings of a PWL text between 0 and high, as {time rising}.
proc crossings {text high} {
    set result {}
    set points {}
    foreach {t v} $text { lappend points [list $t $v] }
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        lassign $a ta va
        lassign $b tb vb
        set mid [expr {$high / 2.0}]
        if {($va - $mid) * ($vb - $mid) < 0} {
            lappend result [list [expr {$ta + ($mid - $va) / ($vb - $va) * ($tb - $ta)}] [expr {$vb > $va}]]
        }
    }
    return $result
}

# Order of the chopper lines' mid-rail crossings after time from, by name.
proc line_order {from} {
    global chopper
    set edges {}
    foreach line {CA CAB CB CBB} {
        foreach crossing [crossings [phases::pwl $chopper($line) 0 1.2] 1.2] {
            lassign $crossing t rising
            if {$t > $from} { lappend edges [list $t $line[expr {$rising ? "+" : "-"}]] }
        }
    }
    set order {}
    foreach edge [lrange [lsort -real -index 0 $edges] 0 3] { lappend order [lindex $edge 1] }
    return $order
}
# break before make through the PWL: the old set's PMOS line up, its NMOS
# line down, then the new set's PMOS line down and its NMOS line up
same phases_chop_order_ab {line_order $phases::ramp} {CAB+ CA- CBB- CB+}
same phases_chop_order_ba {line_order [expr {$t0 + 12 * $tclk}]} {CBB+ CB- CAB- CA+}
# the flip lies between the end of P1E's fall and the fall of P1
proc edges_within {events from to} {
    set times {}
    foreach event $events {
        if {[lindex $event 0] > $from && [lindex $event 0] < $to} { lappend times [lindex $event 0] }
    }
    return $times
}
set flip [expr {$t0 + 8.5 * $tclk}]
set flip_edges {}
foreach line {CA CAB CB CBB} {
    lappend flip_edges {*}[edges_within $chopper($line) $flip [expr {$flip + 20e-9}]]
}
set p1e_fall [edges_within [phases::events P1E $t0 4 $run 0] $flip [expr {$flip + 20e-9}]]
set p1_fall [edges_within [phases::events P1 $t0 4 $run 0] $flip [expr {$flip + 20e-9}]]
same phases_chop_four_edges {llength $flip_edges} 4
same phases_chop_after_p1e {expr {[tcl::mathfunc::min {*}$flip_edges] >= $p1e_fall + $phases::edge}} 1
same phases_chop_before_p1 {expr {[tcl::mathfunc::max {*}$flip_edges] < $p1_fall}} 1

# ---- PWL text ---------------------------------------------------------------
same phases_pwl {phases::pwl {{2e-5 1} {3e-5 0}} 0 1.2} \
    "0 0 1.000000000000e-05 0 2.000000000000e-05 0 2.000200000000e-05 1.2 3.000000000000e-05 1.2 3.000200000000e-05 0"
same phases_pwl_inverted {phases::pwl {{0.0 1} {3e-5 0}} 1.2 0} \
    "0 0 1.000000000000e-05 0 3.000000000000e-05 0 3.000200000000e-05 1.2"
refuses phases_pwl_close {phases::pwl {{2e-5 1} {2.0001e-5 0}} 0 1.2} {closer}
refuses phases_unknown {phases::events P3 $t0 4 $bits 0} {unknown}
