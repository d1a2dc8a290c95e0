# worst slack at each corner and the clock periods, after the final report
# The flow's own reports give only the worst over both corners, so each corner's
# worst setup and hold slack is written here for hipvue/flowbench.py.
set report_file [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]

foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  foreach {check min_max} {setup max hold min} {
    set slack [sta::worst_slack_scene $scene $min_max]
    puts $report_file "$corner $check [sta::format_time $slack 4]"
  }
}

foreach clock [all_clocks] {
  puts $report_file "clock [get_name $clock] [format %.4f [get_property $clock period]]"
}

close $report_file
