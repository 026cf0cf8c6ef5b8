# ----------------------------------------------------------------------------
# loop.tcl  Whole converter on transistors against the charge balance
# ----------------------------------------------------------------------------
# signoff command bench. kulon_adc converts 20 mV for 256 cycles at the fixed
# code, nearest 3500 ppm/C in the tc bench at tt (CTAT off); the count is
# compared with the charge balance from the same run's VBE1, VBE8, pin
# voltages and the netlist's capacitors.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts kulon.tcl]
source [file join $root scripts loop.tcl]

kulon::require_env loop {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_TEMP SIGNOFF_VDD}

if {[catch {
    set main [dict get [loop::balance {
        main {ta 16 tb 0 pol 0 cal 0 slc 0 vin 0.020 cycles 256}
    }] main]
} message]} {
    puts stderr "loop: $message"
    exit 1
}

puts [format "count = %d" [dict get $main count]]
puts [format "balance = %.3f" [dict get $main balance]]
puts [format "count_err = %.3f" [dict get $main err]]
puts [format "resid_err = %.4f" [expr {abs([dict get $main resid])}]]
puts [format "resid_signed = %.4f" [dict get $main resid]]
puts [format "ia_ua = %.4f" [dict get $main ia_ua]]
puts [format "cpu_s = %.1f" [dict get $main cpu_s]]
puts [format "vs_mv = %.4f" [expr {1e3 * [dict get $main vs]}]]
puts [format "fs_mod_mv = %.4f" [expr {1e3 * [dict get $main fs]}]]
puts [format "dvbe_mv = %.4f" [expr {1e3 * [dict get $main dvbe]}]]
