# worst setup and hold slack at each corner, on the extracted parasitics
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report [format "%s setup_slack_ns %.4f" $corner [worst_slack -corner $corner -max]]
  puts $report [format "%s hold_slack_ns %.4f" $corner [worst_slack -corner $corner -min]]
}
close $report
