# Timing repair on the built clock tree

# Read the port budgets again against the tree
set ::clock_tree_built 1
source $::env(LESCAD_SDC)

# Repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
