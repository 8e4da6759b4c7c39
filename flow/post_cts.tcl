# =============================================================================
# post_cts.tcl -- port budgets and timing repair on the built tree
# =============================================================================

set ::clock_tree_built 1
read_sdc $::env(JM_SDC)
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
estimate_parasitics -placement
