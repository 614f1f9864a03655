# ==============================================================================
# post_cts.tcl   Port budgets on the built tree, then timing repair
# ==============================================================================

# The port delays count from the tree's mean arrival, which exists only now,
# so the constraints are read again before the repair that the flow skipped.
# SDC_FILE is unset at this stage, so the path comes under a name of our own.
set ::clock_tree_built 1
source $::env(MINOCTA_SDC)

repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
  error "detailed placement after timing repair failed: $message"
}
check_placement -verbose
