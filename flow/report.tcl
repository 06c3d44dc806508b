# WORST PATHS AT EACH CORNER
# Each corner is reported on its own, so a slack read back belongs to one corner only.
set timing_report $::env(REPORTS_DIR)/corner_slack.rpt
close [open $timing_report w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set report [open $timing_report a]
    puts $report "corner $corner $check"
    close $report
    report_checks -path_delay $delay -corner $corner -digits 3 >> $timing_report
  }
}
