# The stock repair after the tree is skipped, so the constraints are read again against the built tree here.
set ::clock_tree_built 1
read_sdc $::env(STAB_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
