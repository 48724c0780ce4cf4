# worst slack of each corner, in ns
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  set setup [expr {[sta::worst_slack_scene $scene max] * 1e9}]
  set hold [expr {[sta::worst_slack_scene $scene min] * 1e9}]
  # an unconstrained corner reports infinite slack
  if { abs($setup) > 1000 || abs($hold) > 1000 } {
    error "no timed path at corner $corner"
  }
  puts $report [format "%s setup_slack_ns %.4f hold_slack_ns %.4f" $corner $setup $hold]
}
close $report
