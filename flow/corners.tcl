# After the stock flow's final report (POST_FINAL_REPORT_TCL): the routed design's worst setup and
# hold slack at each corner of CORNERS on its own (the worst slack of each path group, setup then
# hold), from the flow's own timer with the final parasitics and the SDC's derate, into
# REPORTS_DIR/6_corners.rpt for the flow bench (benches/flow.py), which takes the worst of them.
set rpt $::env(REPORTS_DIR)/6_corners.rpt
set fh [open $rpt w]
puts $fh "# worst slack of the routed pll_ctrl at each corner (flow/corners.tcl)"
close $fh
foreach corner $::env(CORNERS) {
  set fh [open $rpt a]
  puts $fh "corner: $corner"
  close $fh
  set fh [open $rpt a]; puts $fh "setup:"; close $fh
  report_checks -path_delay max -scenes $corner -format slack_only -digits 4 >> $rpt
  set fh [open $rpt a]; puts $fh "hold:"; close $fh
  report_checks -path_delay min -scenes $corner -format slack_only -digits 4 >> $rpt
}
