# timing repair after the clock tree

# Read the constraints again with the tree in place, so that the clock is propagated for the repair.
set ::clock_tree_built 1
source $::env(HUSVEC_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
