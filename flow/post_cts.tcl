# Timing repair after the clock tree

# Repair here and not in the stock CTS step, so that the constraints are read again with the built
# tree and its propagated clock.
set ::clock_tree_built 1
source $::env(FOUREF_SDC)
estimate_parasitics -placement
repair_timing_helper

# legalise what the repair moved
detailed_placement
check_placement -verbose
