# After the clock tree: read the constraints again against the built tree, then repair setup and hold
# at both corners (the stock CTS repair is skipped, SKIP_CTS_REPAIR_TIMING = 1).
set ::clock_tree_built 1
read_sdc $::env(STAB_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
