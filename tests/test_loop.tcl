# ----------------------------------------------------------------------------
# test_loop.tcl  Known-answer tests of the loop conversion readout
# ----------------------------------------------------------------------------

source [file join $root scripts loop.tcl]
set env(SIGNOFF_VDD) 1.2

# ---- synthetic conversion --------------------------------------------------
# A record as the loop deck writes it: BIT, VBE1, VBE8, VINP, VINN and the two
# C_I voltages, each as a time and value pair. BIT carries the given decisions,
# VBE1 steps from 0.60 V to 0.62 V halfway through the count, and the C_I
# voltages step by 1 mV a cycle in opposite directions.

proc synthetic_run {dir name bits {vdd 1.2}} {
    set tclk $loop::tclk
    set t0 [expr {($loop::resets + 0.5) * $tclk}]
    set n [llength $bits]
    set channel [open [file join $dir $name.dat] w]
    for {set i 0} {$i <= 40 * ($n + 1)} {incr i} {
        set t [expr {$t0 + $i * $tclk / 40.0}]
        set k [expr {int(floor(($t - $t0) / $tclk))}]
        set bit [expr {$k < $n ? [lindex $bits $k] : 0}]
        set vbe1 [expr {$k < $n / 2 ? 0.60 : 0.62}]
        set dv [expr {1e-3 * $k}]
        puts $channel [join [list $t [expr {$bit * $vdd}] $t $vbe1 $t 0.545 \
                                 $t 0.010 $t -0.010 $t $dv $t [expr {-$dv}]] " "]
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
