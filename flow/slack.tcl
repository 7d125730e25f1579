# WORST SLACK BY CORNER
# Each corner is judged on its own. A port that no constrained path reaches
# is listed, since it would show no slack at all.
set report [open $::env(REPORTS_DIR)/6_slack.txt w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  foreach {check delay} {setup max hold min} {
    set slack [sta::worst_slack_scene $scene $delay]
    puts $report "slack $corner $check [sta::format_time $slack 4]"
  }
}
foreach port [all_inputs] {
  if { [llength [find_timing_paths -from $port]] == 0 } {
    puts $report "unconstrained [get_full_name $port]"
  }
}
foreach port [all_outputs] {
  if { [llength [find_timing_paths -to $port]] == 0 } {
    puts $report "unconstrained [get_full_name $port]"
  }
}
close $report
