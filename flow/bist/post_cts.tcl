# timing repair once the clock tree is built

# read the port delays again against the built tree
set ::clock_tree_built 1
source $::env(BIST_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
