# ==============================================================================
# post_cts.tcl  port budgets on the built tree, then timing repair
# ==============================================================================
# The SDC counts port delays from the registers' mean clock arrival, which
# exists only now, so it is read again before setup and hold are repaired.
set ::clock_tree_built 1
source $::env(BIAXO_SDC)
estimate_parasitics -placement

repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
  error "detailed placement after timing repair failed: $message"
}
check_placement -verbose
