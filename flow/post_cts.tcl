# Timing repair after the clock tree

# Read the SDC again with the tree built
set ::clock_tree_built 1
source $::env(LASMA_SDC)

# Repair and legalise
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
