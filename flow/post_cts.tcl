# The flow's own repair after the tree is skipped, so that the constraints are read again
# with the tree built before timing is repaired.
set ::clock_tree_built 1
read_sdc $::env(REIMON_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
