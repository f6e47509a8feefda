# the tree is built: read the constraints again so the port delays follow it, then repair
set ::clock_tree_built 1
source $::env(EBESEG_SDC)
repair_timing_helper
detailed_placement
