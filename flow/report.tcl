# SLACK AT EACH CORNER
set report [open $::env(REPORTS_DIR)/6_flow_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set path [lindex [find_timing_paths -path_delay $delay -scenes $corner -sort_by_slack] 0]
    if { $path == "" } {
      puts $report "$corner $check none"
    } else {
      puts $report "$corner $check [sta::format_time [$path slack] 4]"
    }
  }
  report_checks -path_delay min_max -scenes $corner -format full_clock_expanded \
    >> $::env(REPORTS_DIR)/6_flow_paths_$corner.rpt
}
close $report

# CONSTRAINTS AS TIMED
write_sdc -no_timestamp $::env(REPORTS_DIR)/6_flow_timed.sdc
