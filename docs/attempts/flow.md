# flow_violations, flow_setup_slack, flow_hold_slack: the logic through the kit's stock OpenROAD flow

`flow/flow.tcl` runs the stock OpenROAD flow on rtl/ (top byte_top, asap7; flow/config.mk,
flow/byte_top.sdc, flow/post_cts.tcl), then counts the detailed router's DRC markers and the antenna
nets and times the routed block with its extracted parasitics at the slow and the fast corner, one
corner's Liberty loaded at a time (`flow/sta_corner.tcl`), with the routed block's slew, capacitance
and fanout violations at both corners counted into violations. Since attempt 7 it is the
configuration's flow bench (`signoff sim signoff/bytepodslice.toml flow --corner tt`), with a gate after
the tree's repair that stops the flow where hold is below zero at either corner, and the layout fault
listed; before it the entry stood commented out, its run costing more CPU than CI's time held beside
the other bench runs (attempts 3, 4 and 6 below).

| attempt | run | logic | violations | setup slack (slow / fast) | hold slack (slow / fast) | time |
|---|---|---|---|---|---|---|
| 1 | `make flow` on a clean clone of 6ec4e48 | the shared ALU (a step of 5 clocks), the reset synchronisers, the RX crossing, the register banks, the PRBS checker and des8to16's search pipelined | 0 (0 DRC markers, 0 antenna nets; 29,586 cells) | -1.09 / -0.42 ns | +0.034 / +0.0081 ns | 136.7 minutes of wall time, 191.2 CPU-minutes on 3 threads; its first 95 minutes at niceness 19 beside a `.ci/run` |
| 2 | `signoff sim signoff/bytepodslice.toml flow --corner tt` on a clean clone of b6edc4f, stopped in global routing to take the next logic | attempt 1's logic; the flow on 4 threads, ports buffered but clk1, the port budgets from the mean clock arrival after the tree (-min 0 at every port), global routing keeping less of M2 and M3 | none routed | after the tree, the repair's own view (both corners loaded): 2,787 endpoints failing | -0.371 ns at rdata[26], which the hold repair could not mend (the clk2 status read straight to the port) | stopped after 16 minutes |
| 3 | `signoff sim signoff/bytepodslice.toml flow --corner tt` on a clean clone of 2e28e52 | the PRBS as fixed networks with one generator, ser16to8 loaded on the word clock's edge (a two-cycle path), reset on control state only, rdata registered, the RX words on their own clock ck1_rx (the ring gone); the flow on 2 threads, the SDC for ck1_rx, every port buffered but clk1 and ck1_rx | 0 (0 DRC markers, 0 antenna nets, 0 slew, capacitance and fanout violations at slow and at fast; 28,355 cells) | -0.7783 / -0.1384 ns | +0.0313 / +0.0055 ns | 103.1 minutes of wall time, 176.2 CPU-minutes (make's user and system time) on 2 threads, on a machine under a load of 6 to 14 on 8 cores |
| 4 | `signoff sim signoff/flowscratch.toml flow --corner tt` on a clean clone of 0523114 (a scratch copy of the configuration in the clone with the flow's commented entry restored and `minutes = 240`) | the logic of 81c27ef: des8to16's paths into rx_word and the comparisons from ck2_rx registers, the vote count's decision in two clocks; the flow on 2 threads with the detailed router's pin access left out (`-no_pin_access`), no port buffers on the static settings' outputs (916 removed), a core at 30 % (a 111 um die) with a site of padding on each side of a cell | 0 (0 DRC markers, 0 antenna nets, 0 slew, capacitance and fanout violations at slow and at fast; 27,314 cells) | -0.3615 / +0.0780 ns | +0.0113 / -0.0030 ns | 80.5 minutes of wall time, 147.4 CPU-minutes (make's user and system time) on 2 threads, a machine under a load of 3 to 7 on 8 cores; the bench about 83 minutes with its two timing runs |
| 5 | `signoff sim signoff/flowscratch.toml flow --corner tt` on a clean clone of 06276a0 (the scratch copy of the configuration as in attempt 4), nothing else on the machine | the logic of 504d6e7 (the registered ZQ and trim outputs, the carry-select counts, des8to16's word chosen on the ph = 0 edge, a copy of MODE a channel); attempt 3's floorplan back (a core at 40 %, density 0.50, no padding) with attempt 4's detailed routing without its own pin access and no buffers on the static outputs | 12 (0 DRC markers, 0 antenna nets; 12 max-slew violations at slow, none at fast; 27,932 cells) | -0.3436 / +0.0919 ns | +0.0348 / +0.0070 ns | 35.6 minutes of wall time, 66.5 CPU-minutes on 2 threads (the bench 36.4 minutes); a machine about twice as fast as attempts 3 and 4's (the `.ci/run` of 504d6e7 on it: the same bench runs as on attempt 4's machine in 0.53 times the CPU) |
| 6 | `signoff sim signoff/flowscratch.toml flow --corner tt` on a clean clone of 026c2ba (the same scratch copy), nothing else on the machine | attempt 5's logic and floorplan, with slew and capacitance repaired 20 % past their limits after placement (`SLEW_MARGIN`, `CAP_MARGIN`) | 0 (0 DRC markers, 0 antenna nets, 0 slew, capacitance and fanout violations at slow and at fast; 28,199 cells) | -0.3174 / +0.0951 ns | +0.0003 / +0.0059 ns | 38.0 minutes of wall time, 70.8 CPU-minutes on 2 threads (the bench 38.9 minutes, 72.3 CPU-minutes with its timing runs), attempt 5's machine |
| 7 | `signoff sim signoff/bytepodslice.toml flow --corner tt` on a clean clone of e9f61ac (the flow a bench of the configuration), beside other helpers' runs | the RTL of 9de4558; the gate after the tree, the crossings' exceptions scoped to the synchronisers, the register bus and rx_word against the word clocks at their own ports, the hold repair allowed to spend setup slack, 4 threads (half the machine's cores) | 0 (0 DRC markers, 0 antenna nets, 0 slew, capacitance and fanout violations at slow and at fast; 34,988 cells) | -0.7675 / +0.0877 ns | +0.0341 / +0.0021 ns | 22.2 minutes of wall time, 63.9 CPU-minutes (the bench); detailed routing 48.3 CPU-minutes in 13.6 minutes |
| 8 | `signoff sim signoff/bytepodslice.toml flow --corner tt` on a clean clone of 53c21ae, beside other runs (a load of 6 to 9 on 8 cores) | the merged logic: the read training's update in one unit pipelined over the settle wait (rtl/seq.sv), the ALU with a shared datapath and multiplier, des8to16 searching one shift at a time with its selects loaded from a one-hot shift on ck1_rx, the register bus's inputs and read registered at the boundary, the TX word chosen on clk1 into a reset tx_q, the PRBS checkers' restart over two clocks and their error bits registered as pair counts, the AND-OR selections in seq (docs/failures.md, "the setup paths after the clock tree on the merged logic"); attempt 7's flow, 4 threads | 0 (0 DRC markers, 0 antenna nets, 0 slew, capacitance and fanout violations at slow and at fast; 32,202 cells) | -0.0359 / +0.1545 ns | +0.0303 / -0.0007 ns (the tx_word port into tx_q) | 18.6 minutes of wall time and 55.3 CPU-minutes (the flow's makes), the bench 19.6 minutes |
| 9 | `signoff sim signoff/bytepodslice.toml flow --corner tt` on a clean clone of 8856ac0, beside other runs | attempt 8's logic; hold repaired 20 ps past zero after the tree (`HOLD_SLACK_MARGIN`, 10 before) | 0 (0 DRC markers, 0 antenna nets, 0 slew, capacitance and fanout violations at slow and at fast; 32,522 cells) | -0.0417 / +0.1531 ns | +0.0528 / +0.0135 ns | 15.7 minutes of wall time and 49.9 CPU-minutes (the flow's makes: to the tree 2.7 minutes and 4.4 CPU-minutes, the rest 12.9 minutes and 45.4 CPU-minutes), the bench 16.4 minutes |

The detailed router left 5,761 markers after its first pass, then 517, 251, 2 and 0. The setup misses
of attempt 1, worst first (`sta_slow.log` and `sta_fast.log` of the run):
- slow, clk1: the PRBS generators' 16 unrolled steps from the PRBS mode register (`u_regs.prbs_mode`)
  into `g_state`, -1.09 ns: the mode selects the taps and the mask at every step;
- slow, clk2: the TX word's select (`u_regs.tx_prbs`) into ser16to8's `d`, -0.78 ns, a clk1 to clk2
  path of half a word clock;
- slow, recovery: the clk2 reset synchroniser's release into every clk2 register, -0.27 ns through a
  chain of eleven buffers and an inverter;
- slow: ck2_rx's write pointer into the ring's entries, -0.18 ns, and the crossing's maximum delay into
  des8to16's `rx_word`, -0.14 ns;
- fast: the register read from `addr` to `rdata`, -0.42 ns, against a port budget of half the word clock
  at each end.

What the next attempt is to change, none of it tried: the generator's mode held in a register of its own
taps (one mux at the register, not at each step), tx_prbs and tx_train registered in the clk2 domain, the reset release of the clk2 domain
pipelined through a synchroniser a region, and the read-back's port budget stated against the host's
own clocking.

Attempt 3's cost, step by step (the logs of its run, CPU-minutes of user and system time on 2 threads,
on a machine under a load of 6 to 14 on 8 cores; 103.1 minutes of wall time): synthesis 2.3; floorplan
0.9; placement 3.7; the tree with its repair 3.0 (the setup repair's 60 passes on the worst endpoint,
then the hold repair's 262 buffers); global routing 23.3, of which pin access 21.8 and the routing
itself 9 seconds of wall time; detailed routing 138.9 (75.2 minutes of wall time): its pin access 22.4
again, then its passes 49.0 (5,174 markers left), 42.0 (405), 14.9 (156), 4.6 (2), 0.1 (1), 0.0 (1) and
3.5 (0); the fill, the GDS and the reports after it 3.3. Pin access runs twice, once for global routing
and once in the detailed router, on 29,544 instances (275 unique, 19,295 groups). The first two passes
are 91 of the 139.

Attempt 3's setup misses, worst first (`sta_slow.log` and `sta_fast.log` of the run, the routed block
with its extracted parasitics):
- slow, ck2_rx: des8to16's held shift (`shift`) into the word's selection `rx_word` and the prefix
  search `pre`, -0.778 ns (fast: -0.138 ns, the worst there): a 500 ps clock;
- slow, clk1: the trim's vote counts `u_seq.ones` into `tr_good` and `tf_good`, -0.640 ns;
- slow, ck1_rx: the PRBS checkers' mode (`u_prbs.c_mode`) into their error runs `g_chk[*].run`,
  -0.620 ns;
- slow, clk2: the TX words from the `tx_word` port into ser16to8's `d` and `high` on the two-cycle
  path, -0.178 ns.
Each is logic depth that the repair's sizing and buffering cannot take out. Hold: +0.0055 ns at fast at
`b` into des8to16's `w0`; the electrical checks read none at either corner.

The layout fault's run (tests/faults/flow_hold_repair_left_out.patch, the hold repair after the tree
left out, applied to a clean clone of 2e28e52; `signoff sim signoff/bytepodslice.toml flow --corner
tt`, 2 threads, beside attempt 3's run): hold -0.0302 ns slow and -0.0389 ns fast (`b[47]` into
des8to16's `w0[7]` of lane 5), so flow_hold_slack fails with the slip; violations 0 (0 markers, 0
antenna nets, no electrical violation), setup -0.7781 / -0.1381 ns, 28,093 cells; 100.2 minutes of wall
time and 171.3 CPU-minutes (global routing 22.7, detailed routing 135.5: passes left 5,156, 379, 199, 8,
0 markers).
A fault reruns its bench, so the fault costs CI a whole flow run.

Attempt 4's cost, step by step (the logs of its run, CPU-minutes on 2 threads): synthesis 2.0;
floorplan 0.9; placement 3.2; the tree with its repair 3.0 (setup -0.498 ns before the repair's 60
passes and -0.389 ns after them, hold -0.097 ns before the hold repair and -0.0039 ns after its 668
buffers, the repair's own view with both corners loaded; the repair reported that it could not mend
every hold check within its margin); global routing 2.2, of which pin access 0.7 (28,898 instances, 282
unique, 27,314 groups; with the padding no two cells abut; in attempt 3 pin access had taken 21.8
CPU-minutes); detailed routing 131.6 (67.2 minutes of wall time, no pin access of its own):
track assignment 0.5, then its passes 47.5 (5,327 markers left), 63.2 (386), 14.4 (154), 4.1 (10) and
0.2 (0); the fill, the GDS and the reports after it 4.1. The floorplan left as many markers after the
first pass as attempt 3's (5,327 against 5,174, the same kinds: M2 end-of-line keep-outs about 2,000,
then M2 and M3 rechecks, spacing and shorts), and its wire is longer (129.7 mm after the first pass
against 106.7 mm), so its second pass cost 63.2 CPU-minutes against 42.0. Against attempt 3 the run
saved 28.8 CPU-minutes: both pin-access passes (about 44) less the longer routing (about 15).

Attempt 4's misses, worst first (`sta_slow.log` and `sta_fast.log` of the run):
- slow, clk1: the register read from `addr` into `u_regs.rdata`, -0.362 ns, against the port budget of
  half the word clock;
- slow, ck2_rx: des8to16's held shift (`shift`) into its selects `sel`, -0.317 ns;
- slow, clk2: the TX words from the `tx_word` port into ser16to8's `d` on the two-cycle path, -0.193 ns;
- slow, ck1_rx: a PRBS checker's error count (`g_chk[6].count`) into itself, -0.160 ns;
- fast, hold: `b[27]` into des8to16's `w0[3]` of lane 3, -0.0030 ns (and two more bits of `b` into
  that lane's `w0`): the hold repair after the tree ended 3.9 ps short of zero in its own view.
The fast corner's setup is met (+0.078 ns), and so is every other hold check.

What the next attempt is to change, none of it tried: the dense floorplan of attempt 3 back (40 %,
density 0.50, no padding), keeping `-no_pin_access` and the static outputs unbuffered, so that the
routing passes cost what attempt 3's did (about 114 CPU-minutes) without the detailed router's pin
access (22.4): about 150 CPU-minutes in all, on the floorplan whose hold was met in attempt 3. At this logic's size (about 28,000
cells) the detailed router's first two passes alone take about 90 to 110 CPU-minutes on 2 threads, so
no floorplan brings the flow to 40 CPU-minutes: that takes a logic of about a third of the cells.

Attempt 5's cost, step by step (the logs of its run, CPU-minutes of user and system time on 2
threads, nothing else on the machine): synthesis 0.8; floorplan 0.3; placement 1.4; the tree with its
repair 1.1 (the hold repair's 618 buffers; the setup repair found 758 endpoints failing and could not
mend them all); global routing 7.6, nearly all of it pin access (the dense floorplan's, as in attempt
3); detailed routing 53.5 (27.3 minutes of wall time, no pin access of its own): its passes 20.9
(5,567 markers left), 22.8 (535), 6.6 (261), 2.2 (10) and 0.05 (0); the fill, the GDS and the
reports after it 1.3. Against attempt 3 on the same floorplan, the passes cost 0.43 to 0.54 times as
much: the machine's speed, not the flow's work, since the markers after each pass are of the same
order (5,567 / 535 / 261 / 10 against 5,174 / 405 / 156 / 2).

Attempt 5's misses, worst first (`sta_slow.log` of the run; the fast corner meets setup and hold):
- slow, clk1: the sequencer's phase (`u_seq.phase[1]`) into the trim codes `u_seq.trim_r`, -0.344
  ns: fourteen gates (the phase decode, the trim's next-code choice, its compare and load) in one word
  clock, after a clk1 tree whose leaves are 586 ps from the clk2 port;
- slow, ck2_rx: des8to16's held shift (`shift`, on ck1_rx) into its selects `sel` (on ck2_rx), -0.323
  ns: ck1_rx's leaves are 645 ps from the ck2_rx port (its divider flop, the kept buffer and a
  four-level tree) against 664 ps for the capturing ck2_rx leaf half a period later, so the half-cycle
  path keeps about 300 ps for its clock-to-output and three gates;
- slow, clk2: the TX words from the `tx_word` port (clocked by clk1, its budget from the mean clock
  arrival) into ser16to8's `d` on the two-cycle path, -0.165 ns; and the PRBS checkers' mode
  (`u_mode`) into their error runs `run` on ck1_rx, -0.040 ns;
- slow, max slew: one OR3x1 enable driving 14 trim-register inputs at 328 ps against the 320 ps
  limit, after routing, with no repair after routing (the 12 violations).

What the next attempt is to change: the slew repaired with a margin at placement (attempt 6); for
setup, the RTL's own depth (the trim's next-code choice registered a clock ahead of its load, and
des8to16's `sel` taken from a copy of `shift` in the ck2_rx domain, or the path made a stated
two-cycle path where the phase register justifies it), none of it tried.

Attempt 6 (the run on 026c2ba): the placement's repair found 212 slew violations with the margin
(143 without it, in attempt 5) and the routed block reads none; violations and hold are met (hold
by 0.3 ps at slow and 5.9 ps at fast, after the tree's hold repair of 588 buffers). Its cost: global
routing 8.0 CPU-minutes, detailed routing 56.9 (29.0 minutes of wall time; passes left 5,485, 542,
296, 4 and 0 markers). Its setup misses, worst first (`sta_slow.log`):
- ck2_rx: des8to16's held shift (`shift`, on ck1_rx) into its selects `sel`, -0.317 ns (attempt 5's
  second path);
- clk1: the register read from the `addr` port into `u_regs.rdata`, -0.276 ns, against the port
  budget of half the word clock;
- clk2: the TX words from the `tx_word` port into ser16to8's `high` on the two-cycle path, -0.173 ns;
- ck1_rx: the PRBS checkers' mode into their error runs, -0.041 ns.
The sequencer's trim path of attempt 5 (-0.344 ns there) is not among them: the setup repair's
passes on the worst endpoint move from run to run with the placement. Every one of these is logic
depth or a clock-tree offset that the repair cannot take out; the next attempt is the RTL's (attempt
5's list), not the flow's settings.

What this costs CI (the `.ci/run` of 504d6e7 on this machine: 53.1 minutes, 370.6 CPU-minutes of
bench runs, attempt 18 of ci_time): the flow bench's 72 CPU-minutes would bring the spec check to
about 443 CPU-minutes, 55 minutes at full use on 8 cores, and the layout fault reruns the whole flow
after the spec check, 39 minutes more on 2 threads: about 100 minutes in all, past the 90 asked of
CI, on a machine that runs the other benches in half the CPU of attempt 4's. On a machine of attempt
4's speed the same would take about twice as long, past CI's hard 120.

Attempt 7: the flow a bench of the configuration, with its gate after the tree, its threads from the
machine and the SDC's port budgets against the word clocks at their own ports; every run of it on the
RTL of 9de4558, each `signoff sim signoff/bytepodslice.toml flow --corner tt` on a clean clone of the
commit named, 4 threads (half of this machine's 8 cores), beside other helpers' bench runs (a load of 8
to 12 on 8 cores):
- f21278e, generated clocks on the clk1 and ck1_rx ports (clk1_port, ck1_rx_port; defined once the tree
  is built, since the tree builder refused them before it, CTS-0114): stopped at the gate, hold -0.1943
  ns at slow and -0.1192 ns at fast (wdata[4] into u_regs.bank_long[164]); in the repair's session with
  both corners, the port clock took the other corner's latency (-434.6 ps there, 193.5 ps of setup
  slack beside it), so the repair put no delay on the register bus. 6.6 minutes of wall time for the
  flow to the tree, 9.2 CPU-minutes.
- e30f0a8, the same budgets by `-reference_pin` on the ports (the same -194.3 ps with one corner or
  two): stopped at the gate, hold -0.0084 ns at slow and -0.0252 ns at fast (addr[5] into
  u_regs.bank_long[40]); the repair's 669 buffers ended 18.6 ps short there in its own view, since addr
  also starts the register read into rdata, whose setup it would not lengthen. 4.2 minutes, 4.1
  CPU-minutes.
- 50eb6a3, the hold repair allowed to spend setup slack (`-allow_setup_violations`): through the gate
  (hold +0.0391 / +0.0040 ns at slow / fast, setup -0.7639 / +0.0847 ns, on the tree's block, 34,988
  cells; 650 hold buffers; the setup repair found 928 endpoints failing). This run took 1 thread, not 4:
  signoff sets OMP_NUM_THREADS=1 for a bench's command and nproc reads it (flow_cores then gave 1; fixed
  in e9f61ac, `machine_cores`). Its steps (the logs' times, wall, at 1 thread): synthesis 1.0 minute,
  floorplan 0.2, placement 0.8, the tree and its repair 2.5 (the setup repair's passes 112 seconds, the
  hold repair 12), the make to the tree 4.7 minutes and 4.6 CPU-minutes; global routing 5.5 (its pin
  access 306 seconds); detailed routing's first pass about 16.5 minutes (7,278 markers left) and its
  second about 21 (671 left; both read from the log while it ran); it was ended in its third pass (493
  markers at 60 %, 4.2 minutes in) by a SIGTERM from outside the run ("make: *** ... Terminated",
  07:42), so it has no routed figure. Its peak memory in detailed routing was 9.98 GB at 1 thread.
- e9f61ac (the threads from the machine's cores: 4 of 8), run to its end: the gate's figures as on
  50eb6a3 (the same 650 hold buffers), then 0 violations (0 DRC markers, 0 antenna nets, 0 slew,
  capacitance and fanout violations at slow and at fast), setup -0.7675 / +0.0877 ns, hold +0.0341 /
  +0.0021 ns, 34,988 cells. The bench 22.2 minutes of wall time and 63.9 CPU-minutes (`/usr/bin/time`
  of `signoff sim`), the flow's two makes 21.3 minutes and 62.4 CPU-minutes. Its steps (the logs'
  times, wall / CPU-minutes of user and system time): synthesis 0.8 / 0.9; floorplan 0.2 / 0.2;
  placement 0.8 / 1.4; the tree and its repair 2.5 / 3.6 (setup repair 110 seconds, hold repair 13);
  global routing 2.0 / 6.4 (its pin access 107 seconds); detailed routing 13.6 / 48.3 (passes 18.7,
  19.7, 6.5, 2.4 and 0.1 CPU-minutes, leaving 7,278, 671, 361, 20 and 0 markers; peak memory 11.4 GB
  in the router's own count, 11.7 GB resident); fill, GDS and reports 1.0 / 1.3.
  Its setup misses at slow, worst first (`sta_routed_slow.log`): the sequencer's phase
  (`u_seq.phase[1]`) into `u_seq.rd_dly`, -0.7675 ns; des8to16's held shift into `sel`, -0.269 ns;
  `u_regs.tx_prbs` into ser16to8's `d` and `high`, -0.061 ns. The worst hold at fast is the register
  bus at its port budget (addr[1] into `u_regs.rdata[26]`, wdata into the banks, +0.0021 ns).

The threads (detailed routing on this logic, alone but for other helpers' runs): 8 threads took 71.7
CPU-minutes in 11.6 minutes (the review's `make flow` on 9de4558), 4 threads 48.3 CPU-minutes in 13.6
minutes (e9f61ac above): two minutes more of wall time for 23 CPU-minutes less, and 40 CPU-minutes
less for the whole flow (62.4 against 102.7). At 1 thread (50eb6a3) the first two passes took about
16.5 and 21 minutes of wall time under a load of about 9, against 18.7 and 19.7 CPU-minutes at 4
threads: about the same CPU, four times the wall time. So the flow takes half the machine's cores, 1
to 4 (`flow_cores`): 4 on this 8-core machine, 1 on a 2-core one. In CI the flow runs beside about 25
other bench runs that keep every core busy, so its wall time there is longer than alone (not run in
CI here).

The layout fault's run with the gate (tests/faults/flow_hold_repair_left_out.patch applied to a clean
clone of e9f61ac, `signoff sim signoff/bytepodslice.toml flow --corner tt`, 4 threads): the flow
stopped at the gate after the tree, printing hold_slack_ns = -0.1943 (wdata[4] into
u_regs.bank_long[164] at slow; -0.1192 ns at fast), setup -0.7639 ns, 34,338 cells, and the line
"flow: stopped at the hold gate after the clock tree ..."; no violations figure. 3.7 minutes of wall
time and 6.5 CPU-minutes, against 100.2 minutes and 171.3 CPU-minutes for the whole flow it took before
the gate (attempt 3's machine). The run on 6faf654 (the port clocks) read the same hold.

Attempts 8 and 9, the worst setup paths at slow after routing (`sta_routed_slow.log` of each run):
the regs' copy of MODE for channel 5 (`u_regs.g_mode[5].u_mode`) through the bank multiplexer and the
read training's code multiplexer in byte_top to the `vref_code` port, against its output budget of
half the word clock (-35.9 ps in attempt 8, -41.7 ps in 9), and seq's phase into the trims' output
registers `trim_r` and `trim_f` (-30.6 and -38.1 ps), which load from the next-state logic. The gate's
timing after the tree read -41.9 ps (the trims) in both. Hold at fast in attempt 8 was -0.7 ps at the
`tx_word` port into `tx_q` (+6.9 ps after the tree, with the repair's 10 ps margin); with a 20 ps margin
it read +16.2 ps after the tree and +13.5 ps routed. What the next attempt is to change, neither tried:
a register after byte_top's code outputs (vref_code and dly_code: 108 flip-flops with their reset, one
clock more from a write or a code under test to its analog block, inside the settle the read training
already waits), and the trims' output registers loaded from the state's registers (one clock of the
trim's 32-clock settle, or the settle one clock longer, which moves every training clock count that
the benches hold).
