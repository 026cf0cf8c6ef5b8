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
set ch [phases::events CH $t0 4 $bits 0]
same phases_chop_0 {level_at $ch [expr {$t0 + 0.5 * $tclk}]} 1
same phases_chop_1 {level_at $ch [expr {$t0 + 1.5 * $tclk}]} 0

# ---- PWL text ---------------------------------------------------------------
same phases_pwl {phases::pwl {{2e-5 1} {3e-5 0}} 0 1.2} \
    "0 0 1.000000000000e-05 0 2.000000000000e-05 0 2.000200000000e-05 1.2 3.000000000000e-05 1.2 3.000200000000e-05 0"
same phases_pwl_inverted {phases::pwl {{0.0 1} {3e-5 0}} 1.2 0} \
    "0 0 1.000000000000e-05 0 3.000000000000e-05 0 3.000200000000e-05 1.2"
refuses phases_pwl_close {phases::pwl {{2e-5 1} {2.0001e-5 0}} 0 1.2} {closer}
refuses phases_unknown {phases::events P3 $t0 4 $bits 0} {unknown}
