# ==============================================================================
# post_cts.tcl  Timing repair against the built clock tree
# ==============================================================================

# The flow has dropped SDC_FILE by this stage, so the constraints come in
# under a name of their own.
set ::clock_tree_built 1
read_sdc $::env(TALRO_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
