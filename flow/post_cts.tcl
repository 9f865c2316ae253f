set ::clock_tree_built 1
source $::env(DQ_SDC_FILE)
repair_timing_helper
detailed_placement
