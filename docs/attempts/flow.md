# flow_violations, flow_setup_slack, flow_hold_slack: the logic through the kit's stock OpenROAD flow

`flow/flow.tcl` runs the stock OpenROAD flow on rtl/ (top byte_top, asap7; flow/config.mk,
flow/byte_top.sdc, flow/post_cts.tcl), then counts the detailed router's DRC markers and the antenna
nets and times the routed block with its extracted parasitics at the slow and the fast corner, one
corner's Liberty loaded at a time (`flow/sta_corner.tcl`), with the routed block's slew, capacitance
and fanout violations at both corners counted into violations. It is the configuration's bench `flow`
(`signoff sim signoff/bytepodslice.toml flow --corner tt`), on 2 threads.

| attempt | run | logic | violations | setup slack (slow / fast) | hold slack (slow / fast) | time |
|---|---|---|---|---|---|---|
| 1 | `make flow` on a clean clone of 6ec4e48 | the shared ALU (a step of 5 clocks), the reset synchronisers, the RX crossing, the register banks, the PRBS checker and des8to16's search pipelined | 0 (0 DRC markers, 0 antenna nets; 29,586 cells) | -1.09 / -0.42 ns | +0.034 / +0.0081 ns | 136.7 minutes of wall time, 191.2 CPU-minutes on 3 threads; its first 95 minutes at niceness 19 beside a `.ci/run` |
| 2 | `signoff sim signoff/bytepodslice.toml flow --corner tt` on a clean clone of b6edc4f, stopped in global routing to take the next logic | attempt 1's logic; the flow on 4 threads, ports buffered but clk1, the port budgets from the mean clock arrival after the tree (-min 0 at every port), global routing keeping less of M2 and M3 | none routed | after the tree, the repair's own view (both corners loaded): 2,787 endpoints failing | -0.371 ns at rdata[26], which the hold repair could not mend (the clk2 status read straight to the port) | stopped after 16 minutes |
| 3 | `signoff sim signoff/bytepodslice.toml flow --corner tt` on a clean clone of 2e28e52 | the PRBS as fixed networks with one generator, ser16to8 loaded on the word clock's edge (a two-cycle path), reset on control state only, rdata registered, the RX words on their own clock ck1_rx (the ring gone); the flow on 2 threads, the SDC for ck1_rx | not finished when this was written: the detailed router's first pass left 5,174 markers (29,544 instances) | after the tree, the repair's own view (both corners loaded): -0.83 ns (1,528 endpoints failing before the repair's 60 passes, -1.08 ns before them) | after the tree, the repair's own view: +0.0086 ns after 262 hold buffers (-0.051 ns at b into des8to16's `w0` before them) | 76 minutes of wall time to the detailed router's second pass; 33.3 CPU-minutes to the end of global routing, and 93 more in the detailed router by then (2 threads, a machine under a load of 12 to 14 on 8 cores) |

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
on a machine under a load of 12 to 14 on 8 cores): synthesis 2.3; floorplan 0.9; placement 3.7; the
tree with its repair 3.0 (the setup repair's 60 passes on the worst endpoint, then the hold repair's 262
buffers); global routing 23.3, of which pin access 21.8 and the routing itself 9 seconds of wall time;
the detailed router's pin access 22.4 again, its first pass 49.0 (5,174 markers left), its second pass
still running after 21 more. Pin access runs twice, once for global routing and once in the detailed
router, on 29,544 instances (275 unique, 19,295 groups). `detailed_route -no_pin_access` on that run's
global-routing database went straight to track assignment (the access points are kept in the
database): the next attempt's flow is to pass it (DETAILED_ROUTE_ARGS), which takes the second pass
out; the first is the cost of the cells themselves. The first routing pass is the other half of the
cost: fewer cells and a floorplan that leaves fewer markers after it are what can bring the flow to
CI's 40 CPU-minutes, none of it tried yet.

Attempt 3's setup misses, worst first (the repair's view after the tree, slow corner): des8to16's
prefix search into `pre` and the word's selection into `rx_word` on ck2_rx (-0.83 ns after 60 repair
passes, -1.08 ns before them: a search over the comparisons on a 500 ps clock); the trim's vote counts
`u_seq.ones` into `tr_good` and `tf_good` on clk1 (-0.44 ns on the synthesised netlist with ideal
clocks); des8to16's comparisons `hit_q` (ck2_rx) into its `shift` on ck1_rx (-0.27 ns there, half a
word clock). Each is logic depth that the repair's sizing and buffering cannot take out.
