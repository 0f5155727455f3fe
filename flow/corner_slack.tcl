# Worst slack of each corner
foreach corner $::env(CORNERS) {
  set path $::env(REPORTS_DIR)/6_finish_$corner.rpt
  set stream [open $path w]
  puts $stream "corner $corner\n\npath_delay max"
  close $stream
  report_checks -path_delay max -scenes $corner -format slack_only -digits 4 >> $path

  set stream [open $path a]
  puts $stream "\npath_delay min"
  close $stream
  report_checks -path_delay min -scenes $corner -format slack_only -digits 4 >> $path
}
