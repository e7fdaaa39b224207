# Timing repair once the tree is built. SDC_FILE is unset by this stage.
set ::clock_tree_built 1
read_sdc $::env(TRIM_SDC_FILE)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
