# nyaqc_gatectl: worst setup and hold slack of each path group at each library corner of the
# routed, filled block. ORFS sources this at the end of its final report (POST_FINAL_REPORT_TCL in
# flow/config.mk), with 6_final's parasitics (OpenRCX) and propagated clocks loaded.
# flow/report.py reads the file: a line "check CORNER setup|hold", then OpenSTA's table.
set nyaqc_rpt $::env(REPORTS_DIR)/6_corner_slack.rpt
file delete -force $nyaqc_rpt
foreach nyaqc_corner $::env(CORNERS) {
  foreach {nyaqc_check nyaqc_delay} {setup max hold min} {
    set nyaqc_f [open $nyaqc_rpt a]
    puts $nyaqc_f "check $nyaqc_corner $nyaqc_check"
    close $nyaqc_f
    report_checks -path_delay $nyaqc_delay -scenes $nyaqc_corner -format slack_only \
      -digits 4 >> $nyaqc_rpt
  }
}
