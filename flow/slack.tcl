# ----------------------------------------------------------------------------
# slack.tcl   worst setup and hold slack at each corner
# ----------------------------------------------------------------------------

set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report [format "%-5s setup %10.4f" $corner [worst_slack -corner $corner -max]]
  puts $report [format "%-5s hold  %10.4f" $corner [worst_slack -corner $corner -min]]
}
close $report
