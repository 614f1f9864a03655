# ==============================================================================
# corner_report.tcl   Worst slack at each corner after the final report
# ==============================================================================

# The flow's own report gives the worst over all corners, so each corner's
# worst setup and hold slack is written to a report of its own, in ns.
set corner_file [open $::env(REPORTS_DIR)/6_corners.rpt w]
puts $corner_file [format "%-8s %12s %12s" corner setup_ns hold_ns]
foreach corner_name $::env(CORNERS) {
  set scene [sta::find_scene $corner_name]
  set setup [expr {[sta::worst_slack_scene $scene max] * 1e9}]
  set hold  [expr {[sta::worst_slack_scene $scene min] * 1e9}]
  puts $corner_file [format "%-8s %12.4f %12.4f" $corner_name $setup $hold]
}
close $corner_file
