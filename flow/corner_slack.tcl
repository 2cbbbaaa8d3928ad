# worst setup and hold slack at each corner, which the stock reports give only across corners
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report [format "%s max %.4f" $corner [worst_slack -corner $corner -max]]
  puts $report [format "%s min %.4f" $corner [worst_slack -corner $corner -min]]
}
close $report
