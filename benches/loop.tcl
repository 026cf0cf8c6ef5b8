# ----------------------------------------------------------------------------
# loop.tcl  Whole converter on transistors against the charge balance
# ----------------------------------------------------------------------------
# signoff command bench. kulon_adc converts 20 mV for 256 cycles at the fixed
# code (TA = 31, TB = 1, POL = 0, chosen in the model bench); the count is
# compared with the charge balance from the same run's VBE1, VBE8, VBEC, pin
# voltages and the netlist's capacitors. The loop model then converts the
# run's own pin voltage with this corner's block parameters, cycle by cycle.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts kulon.tcl]
source [file join $root scripts loop.tcl]
source [file join $root scripts model.tcl]

kulon::require_env loop {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_TEMP SIGNOFF_VDD}

# the loop model at this corner converts the same input for as many cycles
set case {ta 31 tb 1 pol 0 cal 0 slc 0 vin 0.020 cycles 256}
if {[catch {
    set main [dict get [loop::balance [dict create main $case]] main]
    set agree [model::agree [file join $env(SIGNOFF_DIR) model] $env(SIGNOFF_HEADER) \
                   $env(SIGNOFF_NETLIST) $env(SIGNOFF_TEMP) $case $main]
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
puts [format "agree_counts = %d" [dict get $agree agree]]
puts [format "model_count = %d" [dict get $agree count]]
puts [format "agree_bits_differ = %d" [dict get $agree differ]]
puts [format "agree_first_cycle = %d" [dict get $agree first]]
