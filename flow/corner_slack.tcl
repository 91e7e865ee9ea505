# Worst paths at each corner

set report $::env(REPORTS_DIR)/6_corner_slack.rpt
set out [open $report w]
close $out

# report each corner apart
# The flow's own final report gives the worst over both corners only, and the figures need each.
foreach corner $::env(CORNERS) {
  foreach {delay check} {max setup min hold} {
    set out [open $report a]
    puts $out "\n==== corner $corner $check"
    close $out
    report_checks -path_delay $delay -scenes $corner -format full -digits 4 >> $report
  }
}
puts "Wrote $report"
