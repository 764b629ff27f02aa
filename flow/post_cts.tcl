# Timing repair after the clock tree

# Read the constraints again with the tree built, so the clock is propagated
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
estimate_parasitics -placement

# Repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
