set ::clock_tree_built 1
source $::env(PACMIX_ROOT)/flow/read_sdc.tcl
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
