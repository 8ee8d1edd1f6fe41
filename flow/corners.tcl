# ------------------------------------------------------------------
# corners.tcl: worst slack of each corner in the final report
# ------------------------------------------------------------------

# The stock report gives the worst of all corners only. These sections
# follow it in the same report and from the same extraction.
set report [open $::env(REPORTS_DIR)/6_finish.rpt a]
foreach corner $::env(CORNERS) {
    foreach check {max min} {
        set slack [sta::worst_slack -corner $corner -$check]
        puts $report "\n=========================================================================="
        puts $report "finish report_worst_slack -$check -corner $corner"
        puts $report "--------------------------------------------------------------------------"
        puts $report [format "worst slack %s %.4f" $check $slack]
    }
}
close $report
