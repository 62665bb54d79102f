# the constraints again now that the tree is built, then the repair that CTS skipped
set ::clock_tree_built 1
source $::env(HIMARA_SDC)
repair_timing_helper
detailed_placement
