# worst slack of each corner
# The final report gives the worst slack over both corners at once. The flow
# bench reads each corner from here and checks its worst against that report.
set corner_report $::env(REPORTS_DIR)/6_finish_corners.rpt

proc corner_heading { report heading } {
  set stream [open $report a]
  puts $stream "\n=========================================================================="
  puts $stream "finish $heading"
  puts $stream "--------------------------------------------------------------------------"
  close $stream
}

close [open $corner_report w]

corner_heading $corner_report "report_units"
# report_units writes to the log alone, so its time line is copied here
set stream [open $corner_report a]
puts $stream " time [sta::unit_scale_suffix time]"
close $stream

foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    corner_heading $corner_report "report_checks -path_delay $delay -scenes $corner"
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 3 \
      >> $corner_report
  }
}
