# Timing repair on the built tree

# Read the constraints again, now with the selected clocks
set ::clock_tree_built 1
source $::env(CHOP_SDC)

# Repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
