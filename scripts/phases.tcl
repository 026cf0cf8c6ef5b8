# ----------------------------------------------------------------------------
# phases.tcl  Bench phase waveforms for kulon_sc and kulon_ota
# ----------------------------------------------------------------------------

namespace eval phases {
    variable tclk  3.90625e-6
    variable edge  2e-9
    # supply ramp from zero: every line follows the supply until it ends,
    # and the phases start once it has
    variable ramp  10e-6
    # edge times (s): the rises of phase 1 from the cycle start, the falls
    # of phase 2 from the next one, the rest from the fall of CLK at T/2.
    # The chopper lines switch 0.3 ns apart, after P1E has fallen and
    # before P1 falls.
    variable at {
        p1_rise   6e-9    p1e_rise  8e-9    p1d_rise  21e-9
        d_change  12e-9
        p1e_fall  1.0e-9  p1_fall   4e-9    p2_rise   10e-9   p2e_rise  12e-9
        p2e_fall  -3e-9   p2_fall   0.0
        chop_off_pmos 3.0e-9  chop_off_nmos 3.3e-9
        chop_on_pmos  3.6e-9  chop_on_nmos  3.9e-9
    }
    # the controller toggles CHOP every 8 counted cycles
    variable chop  8
    # chopper lines: the set each gates and the device it drives
    variable lines {CA {a nmos} CAB {a pmos} CB {b nmos} CBB {b pmos}}
}

# Levels (0 or 1) of one signal over a run, as a list of {time level} pairs
# at its edges. Cycle k starts at t0 + k T, k from -resets to cycles - 1;
# reset cycles that start within the supply ramp have no edges.
# bits: d of each counted cycle; d is 1 in the reset cycles (DB held low).
# Signals: P1 P2 P1E P2E P1D STB RSTI R1 R2 B1 B0, with pol for B1, B0
# (e = d xor POL: B1 in phase 1 and B0 in phase 2 when e is 1), and the
# chopper lines CA CAB CB CBB.
proc phases::events {signal t0 resets bits pol} {
    variable tclk
    variable at
    variable ramp
    variable lines
    set half [expr {$tclk / 2.0}]
    set cycles [llength $bits]
    if {[dict exists $lines $signal]} { return [chopper $signal $t0 $cycles] }
    set events {}
    for {set k [expr {-$resets}]} {$k < $cycles} {incr k} {
        set tc [expr {$t0 + $k * $tclk}]
        if {$signal ne "RSTI" && $tc < $ramp} { continue }
        set d [expr {$k < 0 ? 1 : [lindex $bits $k]}]
        set e [expr {$d ^ $pol}]
        set p1  [list [expr {$tc + [dict get $at p1_rise]}] [expr {$tc + $half + [dict get $at p1_fall]}]]
        set p1e [list [expr {$tc + [dict get $at p1e_rise]}] [expr {$tc + $half + [dict get $at p1e_fall]}]]
        set p1d [list [expr {$tc + [dict get $at p1d_rise]}] [lindex $p1 1]]
        set p2  [list [expr {$tc + $half + [dict get $at p2_rise]}] [expr {$tc + $tclk + [dict get $at p2_fall]}]]
        set p2e [list [expr {$tc + $half + [dict get $at p2e_rise]}] [expr {$tc + $tclk + [dict get $at p2e_fall]}]]
        switch -- $signal {
            P1   { set pulse $p1 }
            P2   { set pulse $p2 }
            P1E  { set pulse $p1e }
            P2E  { set pulse $p2e }
            P1D  { set pulse $p1d }
            STB  { set pulse [expr {$k < 0 ? {} : $p1}] }
            R1   { set pulse [expr {$d ? $p2 : $p1d}] }
            R2   { set pulse [expr {$d ? $p1d : $p2}] }
            B1   { set pulse [expr {$e ? $p1d : $p2}] }
            B0   { set pulse [expr {$e ? $p2 : $p1d}] }
            RSTI {
                # released 2 ns after phase 1 of the first counted cycle
                # begins, as a controller clocked on that edge does
                if {$k == -$resets} { lappend events [list 0.0 1] }
                if {$k == 0} { lappend events [list [expr {$tc + 2e-9}] 0] }
                continue
            }
            default { error "unknown phase signal $signal" }
        }
        if {[llength $pulse] == 2} {
            lassign $pulse rise fall
            lappend events [list $rise 1] [list $fall 0]
        }
    }
    return $events
}

# Levels of one chopper line, set a from time 0 through reset. The chopper
# flips between the fall of CLK and the fall of P1 of every chop-th counted
# cycle k, so phase 2 of cycle k is the first in the new set. Break before
# make: the old set's PMOS line rises, its NMOS line falls, then the new
# set's PMOS line falls and its NMOS line rises.
proc phases::chopper {line t0 cycles} {
    variable tclk
    variable at
    variable chop
    variable lines
    lassign [dict get $lines $line] owner device
    set on [expr {$device eq "nmos"}]
    set state a
    set events [list [list 0.0 [expr {$owner eq $state ? $on : !$on}]]]
    for {set k $chop} {$k < $cycles} {incr k $chop} {
        set state [expr {$state eq "a" ? "b" : "a"}]
        set turn [expr {$owner eq $state ? "on" : "off"}]
        set t [expr {$t0 + ($k + 0.5) * $tclk + [dict get $at chop_${turn}_$device]}]
        lappend events [list $t [expr {$turn eq "on" ? $on : !$on}]]
    }
    return $events
}

# PWL text of a signal from its events: 0 V at time 0, its starting level
# at the end of the supply ramp, edges of `edge` seconds between `low` and
# `high` volts.
proc phases::pwl {events low high} {
    variable edge
    variable ramp
    set events [lsort -real -index 0 $events]
    # an event at time 0 sets the starting level
    set level 0
    if {[llength $events] > 0 && [lindex $events 0 0] <= 0.0} {
        set level [lindex $events 0 1]
        set events [lrange $events 1 end]
    }
    set points [list "0 0" [format "%.12e %s" $ramp [expr {$level ? $high : $low}]]]
    set last $ramp
    foreach event $events {
        lassign $event t new
        if {$new == $level} { continue }
        if {$t < $last + $edge} { error "edges closer than $edge s at $t" }
        set from [expr {$level ? $high : $low}]
        set to   [expr {$new ? $high : $low}]
        lappend points [format "%.12e %s" $t $from] [format "%.12e %s" [expr {$t + $edge}] $to]
        set level $new
        set last [expr {$t + $edge}]
    }
    return [join $points " "]
}

# Wire estimates of kulon_adc between the analog blocks, for benches that
# instantiate the blocks without the top level.
proc phases::wires {} {
    return {Cw_vinp VINP 0    20f
Cw_vinn VINN 0    20f
Cw_pb   PB   0    10f
Cw_pbc  PBC  0    10f
Cw_iota IOTA 0    10f
Cw_vbe1 VBE1 0    15f
Cw_vbe8 VBE8 0    15f
Cw_vbec VBEC 0    15f
Cw_vcmi VCMI 0    15f
Cw_sp   SP   0    4f
Cw_sn   SN   0    4f
Cw_intp INTP 0    12f
Cw_intn INTN 0    12f
Cw_q    Q    0    3f}
}
