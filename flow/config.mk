# The byte's logic (rtl/, top byte_top) through the kit's stock OpenROAD flow on asap7.
# Read by `make -C $FLOW_HOME DESIGN_CONFIG=<this file>` from flow/flow.tcl, which sets BYTEPOD_RTL
# (the folder of the logic's sources) and WORK_HOME (the run's folder, never inside $FLOW_HOME).
export PLATFORM         = asap7
export DESIGN_NAME      = byte_top
export DESIGN_NICKNAME  = bytepodslice

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
BYTEPOD_RTL ?= $(abspath $(FLOW_DIR)/../rtl)
# Every file of the logic (one synthesisable module a file; byte_top is the top).
export VERILOG_FILES = $(sort $(wildcard $(BYTEPOD_RTL)/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/byte_top.sdc
# The SDC once more after the tree is built (POST_CTS_TCL), under a name of its own: SDC_FILE is unset then.
export BYTEPOD_FLOW_SDC = $(FLOW_DIR)/byte_top.sdc

# Corners. Synthesis maps at the slow corner; placement, the tree and routing repair at both: slow for
# setup, fast for hold (the stock flow's default corner is the fast one).
export CORNER  = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
# abc's delay target: the word clock's period in ps (most of the logic is in the 1 GHz domain; the
# 2 GHz serialiser and deserialiser are a few flops deep and are repaired after placement).
export ABC_CLOCK_PERIOD_IN_PS = 1000

# The floorplan: a core at 40 % and a placement density of 0.50, with no padding between cells. The
# block is small and wide at its edges (1,511 ports on M4 and M5 around a core of about 3,400 um2 of
# cells). A looser core at 30 % with one site of padding on each side of every cell (attempt 4 of the
# flow's attempts, the run on 0523114) took pin access in global routing from 21.8 CPU-minutes to 0.7,
# but its detailed router's first pass left as many markers (5,327 against 5,174 at 40 %, most of them
# M2 end-of-line keep-outs beside the cells' pins), its longer wire (130 against 107 mm) cost its
# second pass 63 CPU-minutes against 42, and its hold repair after the tree ended 3.9 ps short of zero
# where the 40 % core's met hold (attempt 3). With the detailed router's own pin access left out (below)
# the 40 % core keeps attempt 3's shorter wire without its second pin access.
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.50
# Slew and capacitance repaired with a margin (repair_design after placement, the stock resize step):
# 20 % past the limit, since that repair sees the placement's wire estimate and the routed block is
# checked on its extracted parasitics with no repair after routing. Without it, attempt 5 of the flow's
# attempts (this floorplan) read 12 max-slew violations at slow after routing: one OR3x1 enable
# driving 14 trim-register inputs at 328 ps against the 320 ps limit.
export SLEW_MARGIN = 20
export CAP_MARGIN  = 20
# Global routing's layer capacities (flow/fastroute.tcl gives the reason).
export FASTROUTE_TCL     = $(FLOW_DIR)/fastroute.tcl

# Port buffers: one at every port that switches in mission mode, none on the word clocks' outputs clk1
# and ck1_rx (a port buffer on clk1 made the tree builder skip the whole clk1 net, CTS-0105, "already has
# clock buffer") and none on the static settings' outputs (pu_en, pd_en, sel_pre, sel_post, odt_en,
# vref_code, dly_code, trim_cal, trim_r, trim_f: registers that change only in training, about 1,000
# of the ports; they stay timed and under the electrical checks): the stock step's buffering is off and
# flow/port_buffers.tcl buffers the ports before global placement.
export DONT_BUFFER_PORTS   = 1
export PRE_GLOBAL_PLACE_TCL = $(FLOW_DIR)/port_buffers.tcl

# Timing repair after the tree: the stock step repairs one corner, so it is skipped and flow/post_cts.tcl
# repairs with the SDC read again (propagated clocks) at both corners. Hold is repaired 20 ps past zero
# so that extraction after routing (against the placement estimate the repair saw) keeps it positive:
# at 10 ps the run on a clean clone of 53c21ae read +6.9 ps at fast after the tree and -0.7 ps routed
# (the tx_word port into tx_q, whose hold against clk1's leaves the repair's buffers on the port meet).
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 20
export BYTEPOD_SETUP_PASSES   = 60
export SETUP_SLACK_MARGIN     = 0

# CI's time: nothing the figures don't need. No repair at the floorplan (abc's buffers are removed
# instead: placement and the repairs after it see the wires), none after global routing (the repair
# after the tree, with its hold margin, is the one that counts), no last-gasp repair, setup repair on
# the worst endpoint alone (flow/post_cts.tcl), no per-stage metrics reports.
export REMOVE_ABC_BUFFERS     = 1
# Placement by wire length and routability only: the timing-driven mode stopped the placer here
# (signal 6, an index out of range in OpenSTA's required times under its rebuffering, with two corners
# loaded); the repairs after placement and after the tree do the timing.
export GPL_TIMING_DRIVEN      = 0
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_LAST_GASP         = 1
export TNS_END_PERCENT        = 0
export SKIP_REPORT_METRICS    = 1
# Detailed routing without its own pin access: global routing's step has already computed the access
# points of every pin and they stay in the database (a second pass took 22 CPU-minutes in the run on
# 2e28e52). The other arguments are the stock script's for asap7 (its DETAILED_ROUTE_END_ITERATION of
# 64 and a DRC report every 5 iterations), which DETAILED_ROUTE_ARGS replaces.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access
