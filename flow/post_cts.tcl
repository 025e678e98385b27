# Timing repair once the tree is built, in place of the stock CTS step. We read the SDC again
# first, so that a constraint that depends on the built tree is the one repaired against.
set ::clock_tree_built 1
source $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
