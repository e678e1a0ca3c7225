# Port delays count from the clock at the registers, so read them again on the built tree
set ::clock_tree_built 1
source $::env(ETAPRINT_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
