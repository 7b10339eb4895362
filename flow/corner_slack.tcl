# Worst slack at each corner

set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach side {max min} {
    puts $report [format "worst slack %s %s %.4f" $corner $side [worst_slack -corner $corner -$side]]
  }
}
close $report
