# After the clock tree (POST_CTS_TCL): the SDC again with the tree built, so
# that its clocks are propagated and the ports' budgets count from the tree,
# then the stock repair and legalisation that SKIP_CTS_REPAIR_TIMING left out.
set ::clock_tree_built 1
source $::env(QCLK_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
