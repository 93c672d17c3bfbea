# post_cts.tcl  Timing repair after the clock tree, both corners
# ==============================================================================
set ::clock_tree_built 1
read_sdc $::env(DLL_CTRL_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
