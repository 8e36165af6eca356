# ----------------------------------------------------------------------
# corners.tcl    Worst slack of each corner for the final report
# ----------------------------------------------------------------------
set filename $::env(REPORTS_DIR)/6_corners.rpt
close [open $filename w]

foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set title "$corner report_checks -path_delay $delay"
    set file [open $filename a]
    puts $file "\n[string repeat = 74]\n$title\n[string repeat - 74]"
    close $file
    report_checks -path_delay $delay -scenes $corner -format slack_only >> $filename
  }
}
