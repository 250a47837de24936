# Repair timing after clock tree synthesis

# Read the constraints again with the tree in place
set ::clock_tree_built 1
source $::env(KULAMP_SDC)
estimate_parasitics -placement

# Repair setup and hold, then legalise
repair_timing_helper
detailed_placement
