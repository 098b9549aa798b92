set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report "corner $corner"
  puts $report "setup_slack_ns [format %.4f [sta::worst_slack -max -corner $corner]]"
  puts $report "hold_slack_ns [format %.4f [sta::worst_slack -min -corner $corner]]"
}
close $report
