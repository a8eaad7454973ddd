# worst paths of each corner, after extraction
foreach corner $::env(CORNERS) {
  set report $::env(REPORTS_DIR)/6_finish_$corner.rpt
  foreach {check delay} {setup max hold min} {
    set fileId [open $report [expr {$check == "setup" ? "w" : "a"}]]
    puts $fileId "\n=========================================================================="
    puts $fileId "$corner $check report_checks -path_delay $delay"
    puts $fileId "--------------------------------------------------------------------------"
    close $fileId
    report_checks -path_delay $delay -scenes $corner -group_path_count 1 \
      -format full_clock_expanded -digits 4 >> $report
  }
}
