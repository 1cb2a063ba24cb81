foreach corner $::env(CORNERS) {
  set report $::env(REPORTS_DIR)/6_timing_$corner.rpt
  report_checks -corner $corner -path_delay max -format end -digits 4 > $report
  report_checks -corner $corner -path_delay min -format end -digits 4 >> $report
}
