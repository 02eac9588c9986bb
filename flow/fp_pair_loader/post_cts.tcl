# Timing repair after the clock tree, against the ports' budgets
# The flow's own repair in the CTS step runs before the tree's latency is known to the SDC,
# so it is skipped there and done here with the constraints read again.
set ::clock_tree_built 1
read_sdc $::env(LOADER_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
