# Repair after the clock tree

# Read the SDC again, because SDC_FILE is unset by this stage
set ::clock_tree_built 1
source $::env(DOUBLER_SDC)

repair_timing_helper
detailed_placement
