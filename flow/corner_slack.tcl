# Worst slack at each corner
# Runs after the flow's final report, on the extracted parasitics with clocks propagated,
# and writes one line for each corner and check: CORNER setup|hold SLACK_NS.
set path $::env(REPORTS_DIR)/6_corner_slack.rpt
file delete -force $path
set lines {}
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  if { $scene == "NULL" } {
    error "corner $corner is not defined"
  }
  foreach {check min_max} {setup max hold min} {
    set slack [sta::worst_slack_scene $scene $min_max]
    if { $slack > 1e20 } {
      error "no $check path at corner $corner"
    }
    lappend lines "$corner $check [sta::format_time $slack 4]"
  }
}
# Written whole or not at all
set out [open $path.tmp w]
puts $out [join $lines "\n"]
close $out
file rename -force $path.tmp $path
puts "wrote $path"
