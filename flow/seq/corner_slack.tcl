# Worst slack of each path group at each corner

set corner_report $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $corner_report w]

foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set channel [open $corner_report a]
    puts $channel "corner $corner $delay"
    close $channel
    report_checks -path_delay $delay -corner $corner -format slack_only -digits 4 >> $corner_report
  }
}
