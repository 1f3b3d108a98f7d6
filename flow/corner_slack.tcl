# the stock report merges the corners; this one keeps them apart, with the units on top
set corner_report $::env(REPORTS_DIR)/6_corner_slack.rpt
set out [open $corner_report w]
puts $out " time [sta::unit_scale_suffix time]"
close $out
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set out [open $corner_report a]
    puts $out "\ncorner $corner $check"
    close $out
    report_checks -path_delay $delay -scenes $corner -format full_clock_expanded -digits 4 >> $corner_report
  }
}
