# worst setup and hold path at each corner
set corner_report $::env(REPORTS_DIR)/6_corners.rpt
file delete $corner_report
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set report [open $corner_report a]
    puts $report "corner $corner path_delay $delay"
    close $report
    report_checks -scenes $corner -path_delay $delay -format full_clock_expanded >> $corner_report
  }
}
