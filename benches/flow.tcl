# ----------------------------------------------------------------------------
# flow.tcl  Controller through ORFS: slack, DRC and size
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts flow.tcl]

kulon::require_env flow {SIGNOFF_DIR}
set work [file join $env(SIGNOFF_DIR) orfs]

if {[catch {
    lassign [flow::run $work] wall cpu
    set reports [flow::reports $work]
    set logs [flow::logs $work]

    # slack of each corner, checked against the final report
    set slacks [flow::corner_slacks [kulon::slurp [file join $reports 6_corners.rpt] "corner report"]]
    set final [kulon::slurp [file join $reports 6_finish.rpt] "final report"]
    foreach {name side} {setup max hold min} {
        set worst($name) [flow::worst $slacks $side $flow::corners]
        set overall [flow::final_slack $final $side]
        if {abs($overall - $worst($name)) > $flow::agree_ns} {
            error "$name slack: corner report $worst($name) ns, final report $overall ns"
        }
    }

    # router DRC and antennas
    set drc [flow::drc_count [kulon::slurp [file join $reports 5_route_drc.rpt] "DRC report"]]
    set antennas [flow::antenna_count [kulon::slurp [file join $logs 5_2_route.log] "route log"]]

    # size
    lassign [flow::size [kulon::slurp [file join $logs 6_report.log] "final log"]] cells area
} message]} {
    puts stderr "flow: $message"
    exit 1
}

puts [format "setup_slack_ns = %.4f" $worst(setup)]
puts [format "hold_slack_ns = %.4f" $worst(hold)]
foreach corner $flow::corners {
    puts [format "setup_slack_%s_ns = %.4f" $corner [dict get $slacks $corner max]]
    puts [format "hold_slack_%s_ns = %.4f" $corner [dict get $slacks $corner min]]
}
puts "violations = [expr {$drc + $antennas}]"
puts "drc_violations = $drc"
puts "antenna_violations = $antennas"
puts "cells = $cells"
puts [format "area_um2 = %.1f" $area]
puts [format "flow_wall_s = %.0f" $wall]
puts [format "flow_cpu_s = %.0f" $cpu]
