# Worst paths at each corner

set corner_report $::env(REPORTS_DIR)/6_corners.rpt
file delete -force $corner_report

# Report setup and hold paths of every group
# Each corner gets its own report_checks, because the flow's own summary gives one worst path over both.
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    report_checks -scenes $corner -path_delay $delay -format full -digits 3 >> $corner_report
  }
}
