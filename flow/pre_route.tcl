# ------------------------------------------------------------------------------------------
# pre_route.tcl  filler cells ahead of detailed routing (PRE_DETAIL_ROUTE_TCL)
# ------------------------------------------------------------------------------------------
# Fillers only, no decap cells, and placed before detailed routing, where they came out
# clean on this kit. FILL_CELLS stays empty so that the stock fill step after routing
# places nothing more.
filler_placement $::env(SEQ_FILL_CELLS)
check_placement
