# ----------------------------------------------------------------------------
# logic.tcl  Controller and loop model in Icarus, self-checking
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts kulon.tcl]
source [file join $root scripts logic.tcl]

kulon::require_env logic {SIGNOFF_DIR}
set dir $env(SIGNOFF_DIR)

set sources [list [file join $root rtl kulon_ctrl.sv] \
                 [file join $root model kulon_loop.sv] \
                 [file join $root benches logic_tb.sv]]
set params [file join $root tests cases model_tt.params]

if {[catch {
    file mkdir $dir
    set image [file join $dir logic.vvp]
    set compile_log [file join $dir iverilog.log]
    set run_log [file join $dir logic.log]

    # ---- compile ------------------------------------------------------------
    if {[catch {exec iverilog -g2012 -o $image {*}$sources >& $compile_log} message]} {
        error "iverilog failed: $message (log $compile_log)"
    }

    # ---- run ----------------------------------------------------------------
    # The model stops with $fatal on a missing or garbled parameter file,
    # which vvp reports through its exit status.
    if {[catch {exec vvp -n $image +kulon_params=$params >& $run_log} message]} {
        error "vvp failed: $message (log $run_log)"
    }
    set text [kulon::slurp $run_log "testbench printout"]
    set tally [logic::tally $text]
} message]} {
    puts stderr "logic: $message"
    exit 1
}

foreach line [logic::complaints $text 20] { puts $line }
foreach name {failures checks unknowns} {
    puts [format "%s = %d" $name [dict get $tally $name]]
}
foreach line [split $text \n] {
    if {[regexp {^(gain_trimmed|step_current_ma|worst_error_of_limit|conversions)\s*=\s*\S+$} $line]} {
        puts $line
    }
}
