# Timing repair after the tree, with the port budgets taken from its mean arrival
set ::clock_tree_built 1
source $::env(TWISQ_CTRL_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
