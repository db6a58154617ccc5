# worst slack of each path group, one corner at a time
set report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
close [open $report w]
foreach corner {slow fast} {
  foreach {check delay} {setup max hold min} {
    set out [open $report a]
    puts $out "corner $corner $check"
    close $out
    report_checks -scenes $corner -path_delay $delay -format slack_only >> $report
  }
}
