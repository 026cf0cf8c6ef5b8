# ----------------------------------------------------------------------------
# test_flow.tcl  Known-answer tests of the ORFS report readers
# ----------------------------------------------------------------------------

source [file join $root scripts flow.tcl]

# ---- corner report ---------------------------------------------------------

set corners_slow_first "Corner: slow
worst slack max 12.3456
worst slack min 0.3647
Corner: fast
worst slack max 15.0000
worst slack min -0.0421
"
set corners_fast_first "Corner: fast
worst slack max 15.0000
worst slack min -0.0421
Corner: slow
worst slack max 12.3456
worst slack min 0.3647
"

near corner_slow_setup {dict get [flow::corner_slacks $corners_slow_first] slow max} 12.3456 1e-9
near corner_fast_hold {dict get [flow::corner_slacks $corners_slow_first] fast min} -0.0421 1e-9

# slow sets setup and fast sets hold, whichever comes first
foreach {order text} [list slow_first $corners_slow_first fast_first $corners_fast_first] {
    near worst_setup_$order {flow::worst [flow::corner_slacks $text] max {slow fast}} 12.3456 1e-9
    near worst_hold_$order {flow::worst [flow::corner_slacks $text] min {slow fast}} -0.0421 1e-9
    near worst_setup_swapped_$order {flow::worst [flow::corner_slacks $text] max {fast slow}} 12.3456 1e-9
}

set one_corner "Corner: slow\nworst slack max 2.5\nworst slack min 0.1\n"
refuses worst_corner_missing {flow::worst [flow::corner_slacks $one_corner] max {slow fast}} \
    {corner fast is missing}
refuses corner_side_missing {flow::corner_slacks "Corner: slow\nworst slack max 2.5\n"} \
    {no min slack}
refuses corner_report_empty {flow::corner_slacks ""} {no corner}
refuses corner_garbled {flow::corner_slacks "Corner: slow\nworst slack max 1.2.3\nworst slack min 0.1\n"} \
    {not a number}
refuses corner_nan {flow::corner_slacks "Corner: slow\nworst slack max 2.5\nworst slack min nan\n"} \
    {not a number}
refuses corner_unparsed {flow::corner_slacks "Corner: slow\nworst slack max 2.5\nslack min 0.1\n"} \
    {unparsed}
refuses corner_twice {flow::corner_slacks "$one_corner$one_corner"} {twice}
refuses worst_unconstrained \
    {flow::worst [flow::corner_slacks "Corner: slow\nworst slack max 1e+30\nworst slack min 0.1\n"] max slow} \
    {no constrained path}

# ---- final report ----------------------------------------------------------

proc flow_final_report {hold_async hold_clk setup} {
    return "
==========================================================================
finish report_worst_slack
--------------------------------------------------------------------------
worst slack max $setup

==========================================================================
finish report_checks -path_delay min
--------------------------------------------------------------------------
Startpoint: sync\[1\] (rising edge-triggered flip-flop clocked by clk)
Path Group: asynchronous
-----------------------------------------------------------------------------
                                  0.16   data required time
                                 -0.41   data arrival time
-----------------------------------------------------------------------------
                                  $hold_async   slack ([expr {$hold_async < 0 ? "VIOLATED" : "MET"}])

Startpoint: y\[6\] (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
                                  $hold_clk   slack ([expr {$hold_clk < 0 ? "VIOLATED" : "MET"}])

==========================================================================
finish report_checks -path_delay max
--------------------------------------------------------------------------
                                $setup   slack ([expr {$setup < 0 ? "VIOLATED" : "MET"}])

==========================================================================
finish report_checks -path_delay max reg to reg
--------------------------------------------------------------------------
        -9.99   slack (VIOLATED)
"
}

near final_hold_met {flow::final_slack [flow_final_report 0.25 0.12 998.59] min} 0.12 1e-9
near final_hold_violated {flow::final_slack [flow_final_report 0.25 -0.07 998.59] min} -0.07 1e-9
near final_hold_async {flow::final_slack [flow_final_report -0.03 0.12 998.59] min} -0.03 1e-9
# the reg-to-reg section below is not the worst of the design
near final_setup_met {flow::final_slack [flow_final_report 0.25 0.12 998.59] max} 998.59 1e-9
near final_setup_violated {flow::final_slack [flow_final_report 0.25 0.12 -1.50] max} -1.50 1e-9
refuses final_section_missing {flow::final_slack [regsub {finish report_checks -path_delay min\n} \
                                                      [flow_final_report 0.25 0.12 998.59] {}] min} {no section}
refuses final_no_path {flow::final_slack "finish report_checks -path_delay min\n---\nNo paths found.\n" min} \
    {no min path}
refuses final_garbled {flow::final_slack [flow_final_report 0.25 0.1x 998.59] min} {not a number}

# ---- violations ------------------------------------------------------------

set drc_two {violation type: Short
	srcs: net:_1021_ net:VSS
	bbox = (107.4200, 94.1800) - (107.8800, 94.3550) on Layer Metal2
violation type: Metal Spacing
	srcs: net:net726 net:net861
	bbox = (118.9400, 101.7400) - (119.0900, 101.9150) on Layer Metal3
}
same drc_two {flow::drc_count $drc_two} 2
same drc_clean {flow::drc_count ""} 0
refuses drc_garbled {flow::drc_count "2 violations\n"} {unparsed}

set antenna_log "\[INFO ANT-0002\] Found 3 net violations.
\[INFO ANT-0001\] Found 5 pin violations.
\[INFO ANT-0002\] Found 1 net violations.
\[INFO ANT-0001\] Found 1 pin violations.
"
same antenna_last_check {flow::antenna_count $antenna_log} 1
refuses antenna_missing {flow::antenna_count "Design area 41448 um^2 35% utilization.\n"} {no antenna check}
refuses antenna_garbled {flow::antenna_count "\[INFO ANT-0002\] Found x3 net violations.\n"} {not a count}

# ---- size ------------------------------------------------------------------

set final_log "Cell type report:                       Count       Area
  Fill cell                             21878   77266.22
  Clock buffer                             29    1315.44
  Sequential cell                         110    5388.77
  Multi-Input combinational cell         3078   31773.77
  Total                                 25095  115744.20
Report metrics stage 6, finish...
Design area 41448 um^2 35% utilization.
"
same size_known {flow::size $final_log} {3217 41448.0}
refuses size_no_total {flow::size [regsub {  Total[^\n]*\n} $final_log {}]} {no total}
refuses size_no_area {flow::size [regsub {Design area[^\n]*\n} $final_log {}]} {no design area}

# ---- running ---------------------------------------------------------------

set saved_flow_home [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : ""}]
set env(FLOW_HOME) [file join $root build tests flow_no_orfs]
refuses run_no_flow {flow::run [file join $root build tests flow_run]} {no ORFS Makefile}
unset env(FLOW_HOME)
refuses run_no_flow_home {flow::run [file join $root build tests flow_run]} {FLOW_HOME is not set}
if {$saved_flow_home ne ""} { set env(FLOW_HOME) $saved_flow_home }
