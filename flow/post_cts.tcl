# ==============================================================================
# post_cts.tcl : timing repair once the clock tree exists
# ==============================================================================
# SDC_FILE is no longer set at this step, so the flow passes FILTER_SDC.
set ::clock_tree_built 1
source $::env(FILTER_SDC)

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
