# ------------------------------------------------------------------
# corners.tcl: annotation and worst slack of each corner
# ------------------------------------------------------------------

set report_file $::env(REPORTS_DIR)/6_finish.rpt

proc report_title {file title} {
    set stream [open $file a]
    puts $stream "\n=========================================================================="
    puts $stream $title
    puts $stream "--------------------------------------------------------------------------"
    close $stream
}

# Parasitics of the final SPEF
report_title $report_file "finish report_parasitic_annotation"
report_parasitic_annotation >> $report_file

# Worst slack by corner
# The stock report gives the worst of all corners only.
foreach corner $::env(CORNERS) {
    foreach check {max min} {
        set slack [sta::worst_slack -corner $corner -$check]
        report_title $report_file "finish report_worst_slack -$check -corner $corner"
        set stream [open $report_file a]
        puts $stream [format "worst slack %s %.4f" $check $slack]
        close $stream
    }
}
