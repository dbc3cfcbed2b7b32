# Worst slack of each corner after routing, for scripts/flow.tcl
set report $::env(REPORTS_DIR)/6_slack.rpt
close [open $report w]
foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set channel [open $report a]
        puts $channel "$check $corner"
        close $channel
        report_checks -path_delay $delay -scenes [get_scenes $corner] -format slack_only -digits 4 >> $report
    }
}
