# worst setup and hold slack of each corner, in ns
set corner_report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  set setup [expr {[sta::worst_slack_scene $scene max] * 1e9}]
  set hold [expr {[sta::worst_slack_scene $scene min] * 1e9}]
  puts $corner_report [format "%s setup %.3f hold %.3f" $corner $setup $hold]
}
close $corner_report
