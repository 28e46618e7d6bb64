# PORT BUDGETS FROM THE BUILT TREE
set ::clock_tree_built 1
source $::env(MITE_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

# TIMING REPAIR
repair_timing_helper
detailed_placement
check_placement -verbose
