# ------------------------------------------------------------------------------------------
# post_cts.tcl  timing repair once the tree is built (POST_CTS_TCL)
# ------------------------------------------------------------------------------------------
# The port budgets follow the tree, so the stock repair after CTS is skipped
# (SKIP_CTS_REPAIR_TIMING) and done here, after the SDC is read again with the tree built.
# The flow has unset SDC_FILE by now; config.mk passes the path as SEQ_SDC_FILE.
set ::clock_tree_built 1
source $::env(SEQ_SDC_FILE)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
