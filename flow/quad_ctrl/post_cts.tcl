# Constraints again with the tree built, so that port delays count from its mean arrival, then repair
set ::clock_tree_built 1
source $::env(QUAD_CTRL_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
