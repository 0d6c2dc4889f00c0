# WORST SLACK BY CORNER
# Runs after the final report, so the routed nets carry their extracted parasitics.
set report $::env(REPORTS_DIR)/6_corners.rpt
file delete $report
foreach corner $::env(CORNERS) {
  foreach kind {max min} {
    set channel [open $report a]
    puts $channel "corner $corner $kind"
    close $channel
    report_checks -scenes $corner -path_delay $kind -format slack_only >> $report
  }
}
