# The port budgets count from the tree's mean arrival, so the constraints are read again now
# that the tree is built, before the timing is repaired.
set ::clock_tree_built 1
source $::env(LOGIC_SDC_FILE)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
