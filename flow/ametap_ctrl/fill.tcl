# =============================================================================
# fill.tcl  fill cells before detailed routing
# =============================================================================
# Fill cells only, no decaps, placed before detailed routing so that the router sees them; the
# flow's own step after routing (FILL_CELLS, empty here) then places nothing.
log_cmd filler_placement $::env(AMETAP_FILL_CELLS)
check_placement
