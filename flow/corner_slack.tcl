# ==============================================================================
# corner_slack.tcl  Worst slack of each corner, after extraction
# ==============================================================================

set slack_report $::env(REPORTS_DIR)/6_corner_slack.rpt
set path_report  $::env(REPORTS_DIR)/6_corner_paths.rpt
close [open $slack_report w]
close [open $path_report w]

proc heading { file text } {
  set stream [open $file a]
  puts $stream "\n== $text"
  close $stream
}

foreach scene [sta::scenes] {
  foreach {check path_delay} {setup max hold min} {
    heading $slack_report "corner $scene $check"
    report_checks -path_delay $path_delay -scenes $scene -format slack_only -digits 4 >> $slack_report

    heading $path_report "corner $scene $check"
    report_checks -path_delay $path_delay -scenes $scene -format full_clock_expanded \
      -fields {slew cap input net fanout} -digits 4 >> $path_report
  }
}
