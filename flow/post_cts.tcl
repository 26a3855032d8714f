# Port delays count from the built tree, so the constraints are read again before timing repair.
set ::clock_tree_built 1
source $::env(PBX_CTRL_SDC)
repair_timing_helper
source $::env(FLOW_DIR)/tie_padding.tcl
detailed_placement
check_placement -verbose
