# WORST SLACK AT EACH CORNER
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check side} {setup max hold min} {
    puts $report "$check $corner [sta::format_time [sta::worst_slack_scene $corner $side] 4]"
  }
}
close $report
