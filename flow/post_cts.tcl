# After the stock flow's clock tree (its own repair skipped: SKIP_CTS_REPAIR_TIMING = 1): mark the
# tree built, so that the clocks are propagated, read the SDC again (its port delays then count
# from the tree's real latency), repair setup and hold at both corners with the flow's own helper
# and its margins, and legalise the cells that the repair moved or added.
set ::clock_tree_built 1
read_sdc $::env(CORECLK_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
