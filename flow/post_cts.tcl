# After clock-tree synthesis (POST_CTS_TCL of flow/config.mk): the tree is built, so the SDC is read
# again as sign-off reads it (clocks propagated, the after-tree uncertainty, the port budgets from the
# tree's mean clock arrival, timed on the placement's wire estimate, hence that estimate first), then setup and hold are
# repaired with both corners loaded and the cells legalised. The stock repair step there is skipped
# (SKIP_CTS_REPAIR_TIMING = 1) in favour of this one; SDC_FILE is unset by then, so the SDC comes by
# a name of its own.
#
# Setup repair works on the worst endpoint (TNS_END_PERCENT = 0, the row's figure is the worst slack)
# for at most BYTEPOD_SETUP_PASSES passes (flow/config.mk): on a path far beyond its period each pass
# gains a few ps at the cost of a timing update at two corners, and CI's time is short (-max_passes
# bounds each endpoint's passes; -max_iterations did not bound the whole here). Hold repair runs to its
# end, HOLD_SLACK_MARGIN past zero.
set ::clock_tree_built 1
estimate_parasitics -placement
source $::env(BYTEPOD_FLOW_SDC)
repair_timing_helper -setup -max_passes $::env(BYTEPOD_SETUP_PASSES)
repair_timing_helper -hold
detailed_placement
check_placement -verbose
