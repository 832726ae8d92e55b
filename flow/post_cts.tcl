# Timing repair after the clock tree

# read the constraints with propagated clocks
set ::clock_tree_built 1
source $::env(ORTAF_SDC)

# repair, then legalise
repair_timing_helper
detailed_placement
