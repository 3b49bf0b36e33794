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
