# Timing repair on the built clock tree

# read the constraints again with the tree propagated
set ::clock_tree_built 1
source $::env(TRIM_SAR_SDC)

# repair setup and hold, then legalise
repair_timing_helper
detailed_placement
