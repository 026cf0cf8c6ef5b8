# ----------------------------------------------------------------------------
# test_loop.tcl  Known-answer tests of the loop conversion readout
# ----------------------------------------------------------------------------

source [file join $root scripts loop.tcl]
set env(SIGNOFF_VDD) 1.2
set loop_resets_kept $loop::resets

# ---- synthetic conversion --------------------------------------------------
# A record as the loop deck writes it: BIT, VBE1, VBE8, VINP, VINN, the two
# C_I voltages and VBEC, each as a time and value pair. BIT carries the given
# decisions, VBE1 steps from 0.60 V to 0.62 V halfway through the count, VBEC
# sits at 0.58 V, and the C_I voltages step by 1 mV a cycle in opposite
# directions.

proc synthetic_run {dir name bits {vdd 1.2}} {
    set tclk $loop::tclk
    set t0 [expr {([loop::resets_of {}] + 0.5) * $tclk}]
    set n [llength $bits]
    set channel [open [file join $dir $name.dat] w]
    for {set i 0} {$i <= 40 * ($n + 1)} {incr i} {
        set t [expr {$t0 + $i * $tclk / 40.0}]
        set k [expr {int(floor(($t - $t0) / $tclk))}]
        set bit [expr {$k < $n ? [lindex $bits $k] : 0}]
        set vbe1 [expr {$k < $n / 2 ? 0.60 : 0.62}]
        set dv [expr {1e-3 * $k}]
        puts $channel [join [list $t [expr {$bit * $vdd}] $t $vbe1 $t 0.545 \
                                 $t 0.010 $t -0.010 $t $dv $t [expr {-$dv}] $t 0.58] " "]
    }
    close $channel
    set channel [open [file join $dir $name.meas] w]
    puts $channel "iavg = -2.5e-06"
    close $channel
    set channel [open [file join $dir $name.log] w]
    puts $channel "Total analysis time (seconds) = 12.5"
    close $channel
    return [file join $dir $name.log]
}

set loopdir [file join [file dirname [file normalize [info script]]] .. build tests loop]
file delete -force $loopdir
file mkdir $loopdir

set log [synthetic_run $loopdir ok {1 0 1 1 0 1 1 1}]
set run [loop::figures $loopdir ok {cycles 8} $log]
same loop_count {dict get $run count} 6
same loop_bits {dict get $run bits} {1 0 1 1 0 1 1 1}
near loop_vbe1_mean {dict get $run vbe1} 0.61 1e-9
near loop_vbe8_mean {dict get $run vbe8} 0.545 1e-9
near loop_vbec_mean {dict get $run vbec} 0.58 1e-9
near loop_vs {dict get $run vs} 0.020 1e-12
# C_I voltages step 1 mV a cycle, with opposite signs on the two sides
near loop_dvci {dict get $run dvci} 0.008 1e-9
near loop_ia {dict get $run ia_ua} 2.5 1e-9
near loop_cpu {dict get $run cpu_s} 12.5 1e-9

# the count follows the bits, not their number
set log [synthetic_run $loopdir few {0 0 0 1 0 0 0 0}]
same loop_count_low {dict get [loop::figures $loopdir few {cycles 8} $log] count} 1

# ---- refused records -------------------------------------------------------

set channel [open [file join $loopdir ok.dat] a]
puts $channel "1e-3 0.5 garbled"
close $channel
refuses loop_garbled_record {loop::figures $loopdir ok {cycles 8} \
                                  [file join $loopdir ok.log]} {columns}

synthetic_run $loopdir nomeas {1 0 1 1}
file delete [file join $loopdir nomeas.meas]
refuses loop_missing_current {loop::figures $loopdir nomeas {cycles 4} \
                                  [file join $loopdir nomeas.log]} {missing}

set log [synthetic_run $loopdir nocpu {1 0 1 1}]
set channel [open $log w]
puts $channel "doAnalyses: TRAN:  Timestep too small"
close $channel
refuses loop_missing_cpu {loop::figures $loopdir nocpu {cycles 4} $log} {analysis time}

# a record that ends before the last decision
refuses loop_short_record {loop::figures $loopdir few {cycles 12} \
                               [file join $loopdir few.log]} {outside}

# a BIT level between the rails is no decision
set log [synthetic_run $loopdir half {1 0 1 1} 0.6]
refuses loop_half_level {loop::figures $loopdir half {cycles 4} $log} {neither}

# ---- loaded against unloaded reference --------------------------------------
# A record of the refload bench: VBE1, VBE8, VBEC of the converter and of
# the unloaded copy, each as a time and value pair. The loaded dVBE is low by
# `first` in the first cycle and by `rest` in the others; VBEC is 0.5 mV low
# throughout.

# Writes 40 rows a cycle from t0 on; `row` gives the values from the cycle
# number and the fraction of the cycle.
proc synthetic_record {path cycles row} {
    set tclk $loop::tclk
    set t0 [expr {([loop::resets_of {}] + 0.5) * $tclk}]
    set channel [open $path w]
    for {set i 0} {$i <= 40 * ($cycles + 1)} {incr i} {
        set t [expr {$t0 + $i * $tclk / 40.0}]
        set k [expr {int(floor(($t - $t0) / $tclk))}]
        set fraction [expr {$i % 40 / 40.0}]
        set line {}
        foreach value [apply $row $k $fraction] { lappend line $t $value }
        puts $channel [join $line " "]
    }
    close $channel
}

proc synthetic_reference {dir name cycles first rest} {
    synthetic_record [file join $dir $name.ref] $cycles [list {k fraction} [format {
        set err [expr {$k == 0 ? %s : %s}]
        list [expr {0.600 - $err}] 0.545 0.5895 0.600 0.545 0.590
    } $first $rest]]
}

synthetic_reference $loopdir probe 4 150e-6 -100e-6
set ref [loop::reference $loopdir probe {cycles 4} 4]
near reference_dvbe {dict get $ref dvbe} 0.055 1e-9
near reference_worst {dict get $ref dvbe_err} -150e-6 1e-9
near reference_vbec {dict get $ref vbec_err} -0.5e-3 1e-9
# the worst by magnitude, in either order and with either sign
synthetic_reference $loopdir probe 4 -100e-6 150e-6
near reference_worst_swapped {dict get [loop::reference $loopdir probe {cycles 4} 4] dvbe_err} \
    -150e-6 1e-9
synthetic_reference $loopdir probe 4 100e-6 -150e-6
near reference_worst_last {dict get [loop::reference $loopdir probe {cycles 4} 4] dvbe_err} \
    150e-6 1e-9
# the last three cycles leave the worst, first one out
synthetic_reference $loopdir probe 4 150e-6 -100e-6
near reference_last_cycles {dict get [loop::reference $loopdir probe {cycles 4} 3] dvbe_err} \
    100e-6 1e-9
same reference_resets {loop::resets_of {resets 7}} 7
# without a corner the longest reset is taken
set loop::resets {tt 12 ss_cold 26 ff_hot 14}
unset -nocomplain env(SIGNOFF_CORNER)
same reference_resets_default {loop::resets_of {}} 26
set env(SIGNOFF_CORNER) ff_hot
same reference_resets_corner {loop::resets_of {}} 14
set env(SIGNOFF_CORNER) nocorner
same reference_resets_unknown {loop::resets_of {}} 26
set env(SIGNOFF_CORNER) tt
same reference_resets_option {loop::resets_of {resets 3}} 3
unset env(SIGNOFF_CORNER)
set loop::resets [dict create {*}$loop_resets_kept]

# ---- chopper state from the controller ------------------------------------
# low in reset, toggled 2 ns after the CLK rise of every 8th counted cycle
set chop [loop::chop_pwl 1e-6 24 1.2]
same chop_points {llength $chop} 10
near chop_first_edge {lindex $chop 2} [expr {1e-6 + 8 * $loop::tclk + 2e-9}] 1e-15
same chop_first_levels {list [lindex $chop 3] [lindex $chop 5]} {0 1.2}
near chop_second_edge {lindex $chop 6} [expr {1e-6 + 16 * $loop::tclk + 2e-9}] 1e-15
same chop_second_levels {list [lindex $chop 7] [lindex $chop 9]} {1.2 0}
same chop_short_run {loop::chop_pwl 1e-6 8 1.2} {0 0}

# one reading a cycle, at 0.9 T, still finds the worst first cycle
near reference_ends {dict get [loop::reference $loopdir probe {cycles 4} 4 {0.9}] dvbe_err} \
    -150e-6 1e-9
refuses reference_end_outside {loop::reference $loopdir probe {cycles 4} 4 {0.5 1.2}} {outside the cycle}
refuses reference_too_many {loop::reference $loopdir probe {cycles 4} 5} {cycles asked}
refuses reference_missing {loop::reference $loopdir noprobe {cycles 4} 4} {missing}
set channel [open [file join $loopdir probe.ref] a]
puts $channel "1e-3 0.5"
close $channel
refuses reference_garbled {loop::reference $loopdir probe {cycles 4} 4} {columns}

# ---- node M and the CTAT charge ---------------------------------------------
# M and the top plates sit on 0.55 V in phase 1; in phase 2 the P side's M
# moves up by dp and the N side's down by dn while the tops stay.

proc synthetic_bank {dir name cycles dp dn} {
    synthetic_record [file join $dir $name.m] $cycles [list {k fraction} [format {
        set phase2 [expr {$fraction >= 0.5}]
        list [expr {0.55 + ($phase2 ? %s : 0.0)}] [expr {0.55 - ($phase2 ? %s : 0.0)}] 0.55 0.55
    } $dp $dn]]
}

synthetic_bank $loopdir bank 4 0.020 0.020
set bank [loop::ctat_charge $loopdir bank {cycles 4} 4 10e-15 0.2e-15]
near bank_m_min {dict get $bank m_min} 0.53 1e-9
near bank_m_max {dict get $bank m_max} 0.57 1e-9
near bank_ratio_min {dict get $bank ratio_min} 1.0 1e-6
near bank_ratio_max {dict get $bank ratio_max} 1.0 1e-6
# half the charge on one side, either side
synthetic_bank $loopdir bank 4 0.020 0.010
near bank_half_n {dict get [loop::ctat_charge $loopdir bank {cycles 4} 4 10e-15 0.2e-15] ratio_min} \
    0.5 1e-6
synthetic_bank $loopdir bank 4 0.040 0.020
set bank [loop::ctat_charge $loopdir bank {cycles 4} 4 10e-15 0.2e-15]
near bank_double_p {dict get $bank ratio_max} 2.0 1e-6
near bank_double_p_low {dict get $bank ratio_min} 1.0 1e-6
near bank_double_p_mean {dict get $bank ratio_mean} 1.5 1e-6

refuses bank_no_charge {loop::ctat_charge $loopdir bank {cycles 4} 4 10e-15 0.0} {no CTAT charge}
refuses bank_missing {loop::ctat_charge $loopdir nobank {cycles 4} 4 10e-15 0.2e-15} {missing}
set channel [open [file join $loopdir bank.m] a]
puts $channel "1e-3 0.5 x"
close $channel
refuses bank_garbled {loop::ctat_charge $loopdir bank {cycles 4} 4 10e-15 0.2e-15} {columns|number}

# ---- the decks' own capacitance on node M ----------------------------------

# two cap_cmim with PLUS on M a side (C_B unit and C_sh), C_br with PLUS on
# the top plate and a plain wire capacitor: M and two internal nodes
set deck_caps [dict create xcbp1 {2e-15 mp up1} xcshp {100e-15 mp vssa} \
                   xcbrp {7e-15 tp mp} cw_mp {5e-15 mp vssa} \
                   xcbn1 {2e-15 mn un1} xcshn {100e-15 mn vssa} \
                   xcbrn {7e-15 tn mn} cw_mn {5e-15 mn vssa}]
set deck_in [dict create p {cm 300e-15 ca 1 cs 1 cb 0 cbr 7e-15} n {cm 310e-15 ca 1 cs 1 cb 0 cbr 7e-15}]
near deck_design_p {dict get [loop::deck_design $deck_caps $deck_in] p cm} [expr {300e-15 + 3 * 1e-14}] 1e-21
near deck_design_n {dict get [loop::deck_design $deck_caps $deck_in] n cm} [expr {310e-15 + 3 * 1e-14}] 1e-21
