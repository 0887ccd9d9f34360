# Worst slack at each corner

# Write one line a corner after the final extraction, with the SDC's derates
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  set setup [worst_slack -max -corner $corner]
  set hold [worst_slack -min -corner $corner]
  puts $report [format "%s setup %.4f hold %.4f" $corner $setup $hold]
  puts [format "Worst slack at the %s corner: setup %.4f ns, hold %.4f ns" $corner $setup $hold]
}
close $report
