# PORT BUDGETS ON THE BUILT TREE
set ::clock_tree_built 1
source $::env(CONTROLLER_SDC)
estimate_parasitics -placement

# TIMING REPAIR
repair_timing_helper
detailed_placement
check_placement -verbose
estimate_parasitics -placement
