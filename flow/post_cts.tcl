# Timing repair after the tree, with the constraints read again against the
# built tree. The flow's own repair at this step is skipped (SKIP_CTS_REPAIR_TIMING).
set ::clock_tree_built 1
read_sdc $::env(GROFT_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
