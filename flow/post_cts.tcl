# Timing repair after clock tree synthesis

# Reread the constraints on the propagated tree
set ::clock_tree_built 1
source $::env(CTRL_SDC)

# Repair and legalise
repair_timing_helper
detailed_placement
