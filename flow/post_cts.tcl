# Timing repair after the clock tree

# Read the constraints again, so the port delays follow the built tree
set ::clock_tree_built 1
source $::env(CTRL_SDC_FILE)

# Repair setup and hold, then legalise
repair_timing_helper
detailed_placement
check_placement -verbose
