# ----------------------------------------------------------------------------
# corners.tcl  worst slack of each corner after the final report
# ----------------------------------------------------------------------------
# The flow's own report gives the worst slack over all corners only. This
# hook writes each corner's setup and hold slack to 6_corners.rpt in the
# reports folder, on the parasitics the final report used.
set path $::env(REPORTS_DIR)/6_corners.rpt
close [open $path w]

foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set report [open $path a]
        puts $report "corner $corner check $check"
        close $report
        report_checks -path_delay $delay -scenes [get_scenes $corner] -format slack_only >> $path
    }
}
