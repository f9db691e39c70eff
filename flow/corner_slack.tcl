# The stock report mixes both corners in one list, so the worst path of each corner is written again with the
# other corner left out. The closing line lets a reader tell a whole report from a cut one.
set corner_report $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $corner_report w]
foreach corner $::env(CORNERS) {
  set report [open $corner_report a]
  puts $report "corner $corner"
  close $report
  report_checks -path_delay max -corner $corner -format end -digits 4 >> $corner_report
  report_checks -path_delay min -corner $corner -format end -digits 4 >> $corner_report
}
set report [open $corner_report a]
puts $report "end of report"
close $report
