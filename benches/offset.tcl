# ----------------------------------------------------------------------------
# offset.tcl  Loop input offset of one mismatch sample, transistors
# ----------------------------------------------------------------------------
# signoff command bench, one run per mismatch sample. kulon_adc converts 0 A
# for 32 cycles in normal mode (no SLC, no calibration); the input offset is
# the charge balance closed with the residue left on the integrating
# capacitors, so it resolves far below one LSB.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts kulon.tcl]
source [file join $root scripts loop.tcl]

kulon::require_env offset {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD}

# even count: both ends in the same chopper state
set cycles 32
set code {ta 16 tb 0 pol 0}

if {[catch {
    set carea  [kulon::header_carea $env(SIGNOFF_HEADER)]
    set caps   [kulon::subckt_caps $env(SIGNOFF_NETLIST) kulon_sc $carea]
    set design [kulon::sc_design $caps [dict get $code ta] [dict get $code tb]]
    set lambda [kulon::sc_lambda $design]
    set ca [expr {([dict get $design p ca] + [dict get $design n ca]) / 2.0}]
    set cs [expr {([dict get $design p cs] + [dict get $design n cs]) / 2.0}]
    set ci [expr {([lindex [dict get $caps xcip] 0] + [lindex [dict get $caps xcin] 0]) / 2.0}]

    set options [dict merge $code [dict create cal 0 slc 0 vin 0.0 current 0.0 cycles $cycles]]
    set run [dict get [loop::convert $env(SIGNOFF_DIR) [dict create zero $options]] zero]

    set dvbe [expr {[dict get $run vbe1] - [dict get $run vbe8]}]
    set vref [kulon::vref $dvbe [dict get $run vbe1] $lambda [dict get $code pol]]
    set vin  [kulon::residue_input [dict get $run dvci] [dict get $run count] $cycles \
                  $ca $cs $vref $ci]
    set offset [expr {$vin - [dict get $run vs]}]
} message]} {
    puts stderr "offset: $message"
    exit 1
}

puts [format "offset_precal_uv = %.3f" [expr {1e6 * $offset}]]
puts [format "count_zero = %d" [dict get $run count]]
puts [format "cpu_s = %.1f" [dict get $run cpu_s]]
