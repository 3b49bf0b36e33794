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
# end, HOLD_SLACK_MARGIN past zero, and may spend setup slack where it must (-allow_setup_violations):
# a hold miss breaks the block at every clock rate, a setup miss at this one, and the setup rows still
# time every path it lengthens. Without it, on the register bus's budgets from clk1 at the clk1 port
# (flow/byte_top.sdc), the repair stopped 18.6 ps short at addr[5] into u_regs.bank_long[40] (669
# buffers; the gate after the tree read -0.0252 ns at fast alone, clean clone of e30f0a8), since addr
# also starts the register read into rdata, whose setup it would not lengthen.
set ::clock_tree_built 1
estimate_parasitics -placement
source $::env(BYTEPOD_FLOW_SDC)
repair_timing_helper -setup -max_passes $::env(BYTEPOD_SETUP_PASSES)
repair_timing_helper -hold -allow_setup_violations
detailed_placement
check_placement -verbose
