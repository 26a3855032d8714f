# worst slack of each corner, for the flow bench
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report [format "%s setup %.4f" $corner [sta::worst_slack -corner $corner -max]]
  puts $report [format "%s hold %.4f" $corner [sta::worst_slack -corner $corner -min]]
}
close $report

foreach corner $::env(CORNERS) {
  report_checks -path_delay min_max -scenes $corner -format full_clock_expanded \
    > $::env(REPORTS_DIR)/6_paths_$corner.rpt
}
