# Worst slack by corner
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  foreach {check min_max} {setup max hold min} {
    set slack [sta::worst_slack_scene $scene $min_max]
    puts $report [format "%s %s %.4f" $corner $check [sta::time_sta_ui $slack]]
  }
}
close $report

# Worst paths by corner
set paths $::env(REPORTS_DIR)/6_corner_paths.rpt
close [open $paths w]
foreach corner $::env(CORNERS) {
  foreach min_max {max min} {
    report_checks -scenes $corner -path_delay $min_max -format full_clock_expanded >> $paths
  }
}
