# ----------------------------------------------------------------------------
# report_corners.tcl  Worst slack of each corner after the final report
# ----------------------------------------------------------------------------

# The final report gives one worst slack over all corners, so each corner
# is written here from the same session, after the SPEF is read.
set path [file join $::env(REPORTS_DIR) 6_corners.rpt]
set channel [open $path w]
foreach corner $::env(CORNERS) {
    puts $channel "Corner: $corner"
    foreach side {max min} {
        puts $channel [format "worst slack %s %.4f" $side [worst_slack -corner $corner -$side]]
    }
}
close $channel
