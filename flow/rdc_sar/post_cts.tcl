# ==============================================================================
# post_cts.tcl : timing repair on the built clock tree
# ==============================================================================

# SDC_FILE is no longer set here, so the constraints come in under their own name
set ::clock_tree_built 1
read_sdc $::env(RDC_SAR_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
