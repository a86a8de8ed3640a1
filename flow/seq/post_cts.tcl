# CONSTRAINTS WITH THE TREE
set ::clock_tree_built 1
source $::env(SEQ_SDC)
estimate_parasitics -placement

# REPAIR
repair_timing_helper
detailed_placement
check_placement -verbose
