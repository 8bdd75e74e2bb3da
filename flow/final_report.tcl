# After the final report (POST_FINAL_REPORT_TCL), on the routed design with its
# extracted parasitics: each corner's worst setup and hold slack, in the
# Liberty's time unit, and the antenna check of the final layout, written to
# 6_qclk_corners.rpt for the flow bench (benches/flow.py, qclk/flow.py).
set rpt [open $::env(REPORTS_DIR)/6_qclk_corners.rpt w]
puts $rpt "# qclk_ctrl: worst slack of each corner, written by flow/final_report.tcl"
foreach corner $::env(CORNERS) {
  set setup [worst_slack -max -corner $corner]
  set hold [worst_slack -min -corner $corner]
  puts $rpt [format "corner %s setup_ws %.4f hold_ws %.4f" $corner $setup $hold]
}
set antenna_nets [check_antennas]
puts $rpt "antenna_violating_nets $antenna_nets"
close $rpt
