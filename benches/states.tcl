# ----------------------------------------------------------------------------
# states.tcl  Whole converter in its other states, typical corner
# ----------------------------------------------------------------------------
# signoff command bench. kulon_adc converts in the states that the main
# conversion does not reach, each count against its own charge balance:
# ctat_*: the largest CTAT unit in both polarities moves V_REF by about 16 %,
# 10 counts in 64 cycles. slc: input swapped, mirrored count. cal_*: pins
# open with 40 mV on them, balanced count. small: 0.5 mV, inside 2 % of
# full scale, where an integrator that leaks reads zero; its count alone
# cannot show that, so every case also prints its residue-corrected error.
# The counts are shorter than the main conversion's to keep CI within its
# budget.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts kulon.tcl]
source [file join $root scripts loop.tcl]

kulon::require_env states {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_TEMP SIGNOFF_VDD}

if {[catch {
    set runs [loop::balance {
        ctat_minus {ta 0  tb 7 pol 0 cal 0 slc 0 vin 0.020 cycles 64}
        ctat_plus  {ta 0  tb 7 pol 1 cal 0 slc 0 vin 0.020 cycles 64}
        slc        {ta 16 tb 0 pol 0 cal 0 slc 1 vin 0.020 cycles 64}
        cal_slc0   {ta 16 tb 0 pol 0 cal 1 slc 0 vin 0.040 cycles 32}
        cal_slc1   {ta 16 tb 0 pol 0 cal 1 slc 1 vin 0.040 cycles 32}
        small      {ta 16 tb 0 pol 0 cal 0 slc 0 vin 0.0005 cycles 64}
    }]
    set errors [dict create]
    set cpus [dict create]
    dict for {name run} $runs {
        dict set errors $name [dict get $run err]
        dict set cpus $name [dict get $run cpu_s]
    }
} message]} {
    puts stderr "states: $message"
    exit 1
}

dict for {name run} $runs {
    puts [format "count_%s = %d" $name [dict get $run count]]
    puts [format "err_%s = %.3f" $name [dict get $run err]]
    puts [format "resid_%s = %.4f" $name [dict get $run resid]]
}
puts [format "states_err = %.3f" [lindex [kulon::worst $errors] 1]]
puts [format "cpu_s = %.1f" [lindex [kulon::worst $cpus] 1]]
