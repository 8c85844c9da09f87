# ==============================================================================
# post_cts.tcl  Port delays on the built tree, then timing repair
# ==============================================================================

# SDC_FILE is unset at this stage, so the SDC comes from TRIM_SDC.
set ::clock_tree_built 1
source $::env(TRIM_SDC)

repair_timing_helper
detailed_placement
