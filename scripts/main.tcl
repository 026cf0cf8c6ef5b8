# ----------------------------------------------------------------------------
# main.tcl  Main conversion at tt with progress lines
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts kulon.tcl]

namespace eval main {}

# Last simulated time that an ngspice log reports, or -1 before the first.
proc main::simulated {text} {
    set times [regexp -all -inline {Reference value\s*:\s*(\S+)} $text]
    if {[llength $times] == 0} { return -1 }
    return [kulon::number [lindex $times end] "simulated time"]
}

# Stop time of the transient of a deck.
proc main::stop_time {deck} {
    if {![regexp -line {^\s*tran\s+\S+\s+(\S+)} $deck -> stop]} {
        error "deck has no tran line"
    }
    return [kulon::si $stop]
}

proc main::run {out} {
    global root
    set run [file join $out spec loop tt]
    file delete -force $out
    set channel [open [list | signoff sim [file join $root signoff kulon.toml] loop \
                           --corner tt --out $out 2>@1] r]
    fconfigure $channel -blocking 0
    set stop -1
    set reported 0
    set output ""
    while {1} {
        append output [read $channel]
        if {[eof $channel]} break
        if {$stop < 0 && [file exists [file join $run main.sp]]} {
            set stop [stop_time [kulon::slurp [file join $run main.sp] deck]]
        }
        if {$stop > 0 && [file exists [file join $run main.log]]} {
            set log [open [file join $run main.log] r]
            set text [read $log]
            close $log
            set tenth [expr {int(10.0 * [simulated $text] / $stop)}]
            while {$reported < min($tenth, 10)} {
                incr reported
                puts [format "progress: %3d %% of %.1f us simulated" \
                          [expr {10 * $reported}] [expr {1e6 * $stop}]]
            }
        }
        after 10000
    }
    fconfigure $channel -blocking 1
    set failed [catch {close $channel} message]
    puts $output
    if {$failed} { error "signoff sim failed: $message" }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main::run [file join $root build main]} message]} {
        puts stderr "main: $message"
        exit 1
    }
}
