# bytepodslice: one DQ slice of a POD data byte at 16 Gb/s on ASAP7.
#   make          build everything from source: cell netlists from xschem, channel subcircuits
#                 (into build/; signoff compares the committed channels/ with build/channels/)
#   make lane     set up on a fresh machine, then the typical lane (progress lines, figures at the end)
#   make check    the logic's lint and builds, then the project's tests beside `signoff run` whole
#   make flow     the logic through the kit's stock OpenROAD flow (flow/flow.tcl into build/flow; in CI as the flow bench)
#   make lane_modes  the lane in the modes beyond CI's (PRBS15, PRBS31, 40 ohm ODT on the short
#                 channel, the pre-cursor tap; signoff/modes.toml; not in CI), one target a mode
#                 (make lane_prbs15 CORNER=tt,ss,ff); figures in docs/modes.md
#   make fext_sweep  the routing margin at tt and ss (beyond the specification; not in CI), and its
#                 plot docs/img/fext_margin.png
#   make read_lane   the read training's search replayed on the read lane at one corner (CORNER; not in
#                 CI), and read_lane_rtl the sequencer RTL on its outcomes: docs/read_lane.md
#   make dqs_drift   the DQS path's deskew range and step, and its drift at the trained codes for 1 % of
#                 supply and 10 C, at tt, ss and ff (not in CI): build/dqs_drift, docs/retraining.md
# Every ngspice run uses one thread; benches run through `signoff sim`.

SHELL      := /bin/bash
ROOT       := $(CURDIR)
VENV       := $(ROOT)/.venv
PY         := $(VENV)/bin/python
CONFIG     := signoff/bytepodslice.toml
SCH        := $(wildcard cells/*.sch)
CELLNET    := $(patsubst cells/%.sch,build/xschem/%.spice,$(SCH))
SYMS       := $(wildcard cells/asap7/*.sym) $(wildcard cells/*.sym)
CHANNELS   := build/channels/chan_long.sp build/channels/chan_short.sp
CORNER     ?= tt
MODES      := lane_prbs15 lane_prbs31 lane_short_odt40 lane_pre

.PHONY: all cells channels venv lane eye check test signoff clean logic fext_sweep flow dqs_drift lane_modes $(MODES) read_lane read_lane_rtl

all: cells channels

venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

cells: $(CELLNET)

# xschem needs a ~/.xschem folder (an empty HOME has none) and runs one at a time here.
build/xschem/%.spice: cells/%.sch $(SYMS) cells/xschemrc scripts/subckt_params.py
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile cells/xschemrc -o build/xschem --tcl 'set top_is_subckt 1; set undo_type memory' $< >/dev/null
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }
	python3 scripts/subckt_params.py $< $@

channels: $(CHANNELS)
$(CHANNELS) &: model/channel.py $(VENV)/.done
	$(PY) model/channel.py --out build/channels

# The typical lane alone (--at wire_ff=0.15 keeps signoff from adding the doubled-wire run); the
# bench's progress line is shown each minute, then signoff's figures and rows.
LANELOG    := build/signoff/bytepodslice.sim.lane/spec/lane/$(CORNER)_wire_ff_0.15/command.log
lane: venv all
	@rm -f $(LANELOG); signoff sim $(CONFIG) lane --corner $(CORNER) --at wire_ff=0.15 & pid=$$!; \
	while kill -0 $$pid 2>/dev/null; do sleep 60; [ -f $(LANELOG) ] && tail -n 1 $(LANELOG); done; \
	wait $$pid

# The lane's modes beyond CI's (signoff/modes.toml, one bench a mode; not in CI). One `signoff sim` a
# mode, whose corners (CORNER, e.g. tt,ss,ff) run side by side (MODEJOBS at a time; each run has up to
# four ngspice processes in its training and two in its block runs): signoff sim empties the mode's
# out folder (build/signoff/modes.sim.MODE) first, so a mode's corners go in one call.
MODEJOBS   ?= 3
lane_modes: $(MODES)
$(MODES): venv all
	signoff sim -j $(MODEJOBS) signoff/modes.toml $@ --corner $(CORNER) --at wire_ff=0.15

# The eye plot of the last typical lane run of `make check` (docs/img/eye_long_tt.png).
EYERUN     := build/signoff/bytepodslice/spec/lane/tt
EYENOTE    ?= make check (signoff run), lane at tt, commit $(shell git rev-parse --short HEAD)
eye:
	$(PY) benches/eye_plot.py $(EYERUN)/eye.npz docs/img/eye_long_tt.png "$(EYENOTE)"

# The routing margin (beyond the specification, not in CI): the long channel's eye width at 1e-12
# against its far-end imbalance k_C - k_L (benches/fext_sweep.py), at tt and ss. -j 1 runs the two
# corners one after the other (each runs two ngspice processes at a time); signoff sim empties its out
# folder first, hence one call for both. Then the plot, whose title names the command, the corners and
# the commit (with -dirty when the working tree differs from it).
FEXTRUN    := build/signoff/bytepodslice.sim.fext_sweep/spec/fext_sweep
FEXTCMD    := signoff sim $(CONFIG) fext_sweep --corner tt,ss -j 1
fext_sweep: venv all
	$(FEXTCMD)
	$(PY) benches/fext_sweep.py --plot docs/img/fext_margin.png \
	  "$(FEXTCMD), corners tt and ss, commit $(shell git describe --always --dirty --abbrev=7)" \
	  $(FEXTRUN)/tt $(FEXTRUN)/ss

# The DQS path's deskew and drift (not in CI; docs/retraining.md): nine calls of the dqs_path bench
# (benches/dqs_path_tb.py) through `signoff sim`, DRIFT_CORES at once, each with one ngspice thread:
# dqs_deskew at each corner (codes 0, 8, ..., 56, 31, 63 and the CI lanes' trained codes), dqs_drift (the
# trained codes) at each corner with the supply 1 % below and above, and with the temperature 10 C
# below and above within -40 to 125 C (benches/dqs_drift.py --at-values gives the settings). Each run
# has its own out folder; a file NAME.cmd beside it, written once the run succeeded, says its command
# and commit, and a run whose .cmd exists is not made again. The slicer's aperture delay (bench
# slicer_aperture, benches/aperture.py) at ss, at the corner's supply and temperature and shifted as the
# drift runs are: the data side's share of the drift, at the worst corner only (under a CPU-minute a
# run at ss); APERTURE_CORNERS= leaves it out (and the table's data side with it). Then
# benches/dqs_drift.py prints the tables and writes build/dqs_drift/dqs_drift.csv
# (docs/recorded/dqs_drift.csv is a copy of one from a clean clone). The strobe's runs cost about 85
# CPU-minutes in all (about 95 CPU-s a code; docs/retraining.md).
# The read training's search replayed on the read lane (benches/rdlane.py; signoff/modes.toml read_lane),
# one corner a call (signoff sim empties the bench's out folder first), RDLANE_WORKERS ngspice runs at
# a time, at the corners' own load. read_lane_rtl: the sequencer RTL (rtl/seq.sv on Verilator) on the
# outcomes of that corner's run (benches/rdlane.py --rtl; RDLANE_RUN, that run's folder, default this
# clone's), its write against the pair the run judged, its log rtl_check.log in that folder.
RDLANE_WORKERS ?= 8
RDLANE_DIR  = build/signoff/modes.sim.read_lane
read_lane: venv all
	RDLANE_WORKERS=$(RDLANE_WORKERS) signoff sim signoff/modes.toml read_lane --corner $(CORNER) --at wire_ff=0.15
RDLANE_RUN ?= $(RDLANE_DIR)/spec/read_lane/$(CORNER)_wire_ff_0.15
read_lane_rtl: venv
	set -o pipefail; $(PY) benches/rdlane.py --rtl $(RDLANE_RUN) 2>&1 | tee $(RDLANE_RUN)/rtl_check.log

DRIFTDIR   := build/dqs_drift
DRIFT_CORES ?= 2
APERTURE_CORNERS ?= ss
DRIFT_RUNS := drift_ss_vdd drift_ss_temp drift_tt_vdd drift_tt_temp drift_ff_vdd drift_ff_temp \
              deskew_ss deskew_tt deskew_ff \
              $(foreach c,$(APERTURE_CORNERS),aperture_$(c) aperture_$(c)_vdd aperture_$(c)_temp)
DRIFT_COMMIT = $$(git describe --always --dirty --abbrev=7)
dqs_drift: venv all
	@$(MAKE) --no-print-directory -j $(DRIFT_CORES) $(addprefix $(DRIFTDIR)/,$(addsuffix .cmd,$(DRIFT_RUNS)))
	$(PY) benches/dqs_drift.py $(DRIFTDIR) --aperture "$(APERTURE_CORNERS)" --csv $(DRIFTDIR)/dqs_drift.csv \
	  --how "made by make dqs_drift (benches/dqs_drift.py on the runs in $(DRIFTDIR)) at commit $(DRIFT_COMMIT); each row's run column names its runs and their commits"
$(DRIFTDIR)/deskew_%.cmd:
	@mkdir -p $(DRIFTDIR)
	cmd="signoff sim $(CONFIG) dqs_deskew --corner $* -j 1 --out $(DRIFTDIR)/deskew_$*"; echo "$$cmd"; \
	$$cmd > $(DRIFTDIR)/deskew_$*.log 2>&1 || { tail -n 20 $(DRIFTDIR)/deskew_$*.log; exit 1; }; \
	printf 'command: %s\ncommit: %s\n' "$$cmd" "$(DRIFT_COMMIT)" > $@
$(DRIFTDIR)/drift_%.cmd:
	@mkdir -p $(DRIFTDIR)
	at=$$($(PY) benches/dqs_drift.py --at-values $(word 1,$(subst _, ,$*)) $(word 2,$(subst _, ,$*))) || exit 1; \
	cmd="signoff sim $(CONFIG) dqs_drift --corner $(word 1,$(subst _, ,$*)) --at $$at -j 1 --out $(DRIFTDIR)/drift_$*"; \
	echo "$$cmd"; $$cmd > $(DRIFTDIR)/drift_$*.log 2>&1 || { tail -n 20 $(DRIFTDIR)/drift_$*.log; exit 1; }; \
	printf 'command: %s\ncommit: %s\n' "$$cmd" "$(DRIFT_COMMIT)" > $@
$(DRIFTDIR)/aperture_%.cmd:
	@mkdir -p $(DRIFTDIR)
	set -- $(subst _, ,$*); at=""; \
	if [ -n "$$2" ]; then at="--at $$($(PY) benches/dqs_drift.py --at-values $$1 $$2)" || exit 1; fi; \
	cmd="signoff sim $(CONFIG) slicer_aperture --corner $$1$${at:+ $$at} -j 1 --out $(DRIFTDIR)/aperture_$*"; \
	echo "$$cmd"; $$cmd > $(DRIFTDIR)/aperture_$*.log 2>&1 || { tail -n 20 $(DRIFTDIR)/aperture_$*.log; exit 1; }; \
	printf 'command: %s\ncommit: %s\n' "$$cmd" "$(DRIFT_COMMIT)" > $@

# ---- The logic (rtl/): Verilator's lint of byte_top (every module under it), yosys read_slang of
# every file (synthesisable), and the trainer's Verilator build of seq + alu into build/logic/train
# (logic/run.py builds it on first use too). Every build takes rtl/alu.sv; a build of another ALU is a
# test's, on a patched copy of rtl/. The logic benches: signoff sim signoff/bytepodslice.toml logic (and
# reset) --corner tt.
LOGIC_SV   := rtl/regs.sv rtl/prbs.sv rtl/seq.sv rtl/ser16to8.sv rtl/des8to16.sv rtl/clk_buf.sv rtl/rst_sync.sv \
              rtl/rst_stage.sv rtl/keep_reg.sv rtl/snap_cdc.sv rtl/byte_top.sv rtl/alu.sv
logic: venv
	@mkdir -p build/logic
	verilator --lint-only -Wall --top-module byte_top $(LOGIC_SV)
	verilator --lint-only -Wall --top-module seq $(LOGIC_SV)
	TMPDIR=/tmp yosys -q -l build/logic/read_slang.log -p 'read_slang $(LOGIC_SV) --top byte_top; hierarchy -check -top byte_top; proc; check -assert'
	$(PY) -c 'import sys; sys.path.insert(0, "$(ROOT)"); from logic import run; print(run.build())'

test: venv all
	$(PY) -m pytest -q tests

# signoff hands each bench run one of its -j slots and starts the runs in the limits' row order, so
# with fewer slots than runs the three lanes at doubled wire loads, whose rows come late in that
# order, wait for a slot: some 45 minutes with -j equal to the cores, 20 to 30 with twice the cores
# (the .ci/runs of 9e0db86 and 568d190), and then end last although they were ready from the start.
# The spec check has 25 bench runs: with 32 slots every one starts at once
# and they share the cores alike (no run is given a priority: a lane given the cores first starved
# the others, docs/attempts/ci_time.md attempt 11; the check is bound by its CPU, its longest chain
# being well under its CPU over the cores, attempt 16). The work is the same, and each ngspice run
# stays one thread.
JOBS       ?= 32
SIGNOFF_RUN ?= signoff run -j $(JOBS) $(CONFIG)
signoff: venv all
	$(SIGNOFF_RUN)

# The project's tests run beside the sign-off, at its priority (1134 tests took 17.7 minutes of one
# core in the .ci/run of ab02a30, which CI's time could not spare in front of it; at a lower priority
# they would get a core only once the sign-off's runs are fewer than the cores, near its end); their
# output follows the sign-off's, and the target fails when either fails.
check: logic venv all
	@mkdir -p build
	@$(MAKE) --no-print-directory test > build/pytest.log 2>&1 & tp=$$!; \
	$(MAKE) --no-print-directory signoff; rs=$$?; \
	wait $$tp; rt=$$?; \
	echo "== the project's tests (run beside the sign-off; build/pytest.log)"; cat build/pytest.log; \
	echo "make check: tests exit $$rt, sign-off exit $$rs"; \
	test $$rs -eq 0 && test $$rt -eq 0

clean:
	rm -rf build

# ---- The logic through the kit's stock OpenROAD flow (flow/flow.tcl, the flow bench of the configuration).
# This target runs it as signoff runs a command bench: its folder in SIGNOFF_DIR, and SIGNOFF_NETLIST a
# file it reads (the logic takes no transistor netlist); its threads as flow/flow.tcl's flow_cores gives
# them (BYTEPOD_FLOW_CORES to set them).
FLOWDIR    := build/flow
flow:
	@mkdir -p $(FLOWDIR)
	@: > $(FLOWDIR)/no_netlist.sp
	set -o pipefail; SIGNOFF_DIR=$(abspath $(FLOWDIR)) SIGNOFF_NETLIST=$(abspath $(FLOWDIR))/no_netlist.sp tclsh flow/flow.tcl | tee $(FLOWDIR)/flow.log
