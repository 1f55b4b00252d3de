# Timing repair after the clock tree
# The SDC is read again with the tree built, so the divided clock and the propagated latencies are in place.
set ::clock_tree_built 1
source $::env(HALIS_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
