# Worst slack of each corner, after the final extraction
set corner_report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $corner_report "corner $corner"
  puts $corner_report [format "worst slack max %.4f" [worst_slack -corner $corner -max]]
  puts $corner_report [format "worst slack min %.4f" [worst_slack -corner $corner -min]]
}
close $corner_report
