# WORST SLACK PER CORNER
# Setup includes recovery and hold includes removal, as in the flow's own worst slack.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check side} {setup max hold min} {
    set path [lindex [find_timing_paths -path_delay $side -scenes [sta::find_scene $corner] -sort_by_slack] 0]
    if { $path eq "" } {
      error "no $check path at corner $corner"
    }
    puts $report "$corner $check [sta::format_time [$path slack] 4]"
  }
}
close $report
