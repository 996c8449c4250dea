# port budgets move onto the built tree, then timing is repaired against them
set ::clock_tree_built 1
source $::env(PGOOD_SDC)

repair_timing_helper

detailed_placement
check_placement -verbose
