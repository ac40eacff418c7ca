# Worst paths at each corner and the constraints in force, after the final extraction

set corner_report $::env(REPORTS_DIR)/6_final_corners.rpt
close [open $corner_report w]

foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set channel [open $corner_report a]
    puts $channel "\n==== corner $corner path_delay $delay"
    close $channel
    report_checks -scenes $corner -path_delay $delay -group_path_count 1 \
      -format full_clock_expanded -digits 3 >> $corner_report
  }
}

write_sdc -no_timestamp $::env(REPORTS_DIR)/6_final_constraints.sdc
