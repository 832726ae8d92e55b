# Worst slack of each path group at each corner

set path [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
set stream [open $path w]
puts $stream "time unit [sta::unit_scale_abbreviation time][sta::unit_suffix time]"
close $stream

# one section for each corner and check, after the final parasitics
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set stream [open $path a]
    puts $stream "\n== $corner $check"
    close $stream
    report_checks -path_delay $delay -corner $corner -format slack_only -digits 4 >> $path
  }
}
