# Repair after the clock tree

# Read the constraints again, so the port budgets count from the tree's mean arrival
set ::clock_tree_built 1
source $::env(TAC_CTRL_SDC)
estimate_parasitics -placement

# Repair setup and hold with a bounded number of passes
repair_timing_helper -max_passes $::env(REPAIR_PASSES)

# Legalise the added buffers
detailed_placement
check_placement -verbose
estimate_parasitics -placement
