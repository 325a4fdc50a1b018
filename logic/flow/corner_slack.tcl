# After the flow's final report, in its session (routed, extracted SPEF, propagated clock): each corner's
# worst setup and hold slack, written as name = value to the reports folder.
set rpt [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $rpt [format "setup_slack_%s_ns = %.4f" $corner [worst_slack -max -corner $corner]]
  puts $rpt [format "hold_slack_%s_ns = %.4f" $corner [worst_slack -min -corner $corner]]
}
close $rpt
