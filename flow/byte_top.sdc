# byte_top's timing constraints for the stock OpenROAD flow on asap7 (times in ps, loads in fF).
# Read by every step of the flow and, with ::clock_tree_built set, once more after the tree is built
# (flow/post_cts.tcl) and by the flow's own timing at each corner (flow/sta_corner.tcl).
#
# Clocks
#   clk2    2 GHz on its port, from the PHY's PLL.
#   clk1    the 1 GHz word clock: clk2 halved by the divider register, generated on the output of the
#           one buffer cell inside the kept buffer u_clk1_buf after it (a generated clock on the
#           register's own output crashes the tree builder; sign-off reads the layout flat, so the
#           SDC names that leaf pin, not the module's).
#   ck2_rx  2 GHz from DQS (the receive strobe), mesochronous with clk2 (a phase that drifts, no fixed
#           relation): b comes on it.
#   ck1_rx  the RX word clock: ck2_rx halved by its divider register, generated on the output of the one
#           buffer cell inside the kept buffer u_ck1_rx_buf (as clk1), and a port: rx_word is read on it.
#           Between {ck2_rx, ck1_rx} and {clk2, clk1} only synchronisers and a handshake cross
#           (rtl/byte_top.sv's header gives them).
#
# Uncertainty (the budget assumed)
#   jitter  clk2: 10 ps peak cycle to cycle (a 2 GHz PLL of about 1.4 ps rms, at 7 sigma for 1e-12).
#           ck2_rx and ck1_rx: 25 ps (the received strobe carries the channel's and the DQS receiver's
#           jitter).
#           It costs setup only: a hold check launches and captures on one edge.
#   skew    before the tree: 40 ps for the tree not yet built (about 10 % of clk2's period, what a
#           tree of a few thousand sinks on this kit spans); after it the tree's own skew is timed
#           (propagated clocks), and 10 ps stays for what extraction after routing moves against the
#           placement estimate that repair saw.
#
# Port budgets (shares of the period of the clock that times the port)
#   register bus in (addr, wdata, we), user words in (tx_word), status out (rdata, rx_slip) on clk1 as
#           it leaves the block (clk1 at the clk1 port: the controller's flops run on that clock): 50 %, the controller's flops and the wire across the PHY's edge take the other half.
#   rx_word on ck1_rx as it leaves the block (ck1_rx at the ck1_rx port, the clock the controller's
#           read FIFO takes the words on): 40 % of the half word clock it has (it is launched on the
#           ck2_rx edges where ck1_rx falls and read on ck1_rx's next rising edge): the read FIFO's setup
#           and the wire (ck1_rx's half period is one ck2_rx period).
#   d to the 8:1 trees on clk2: 40 % (the tree's first latch's setup and the wire to the block's edge);
#   b from the 1:8 demultiplexers on ck2_rx: 40 % (their clock to output and the wire).
#   Analog settings out (the slice enables, codes, trims and the ZQ level's settings) on clk1: 50 %: they change only in
#           training and the analog blocks they drive settle over many words, yet stay timed.
#   The comparator inputs (zq_hi, q_r, q_f) pass two flops before use and rst_n is released through
#   synchronisers: no clock times them, a maximum delay bounds them (below).
#   Each budget is the -max; every -min is 0 (below).
#   Each output drives one analog input or a kit cell and a short wire (2 fF); each input is driven by
#   a kit BUFx2.

set bytepod_clk2_period  500
set bytepod_clk1_div     2
set bytepod_rx_period    500
set bytepod_clk1_period  [expr {$bytepod_clk2_period * $bytepod_clk1_div}]
set bytepod_tree_built   [expr {[info exists ::clock_tree_built] && $::clock_tree_built}]

create_clock -name clk2 -period $bytepod_clk2_period [get_ports clk2]
create_generated_clock -name clk1 -source [get_ports clk2] -divide_by $bytepod_clk1_div \
    [get_pins u_clk1_buf/*/Y]
create_clock -name ck2_rx -period $bytepod_rx_period [get_ports ck2_rx]
create_generated_clock -name ck1_rx -source [get_ports ck2_rx] -divide_by 2 \
    [get_pins u_ck1_rx_buf/*/Y]

# ---- The word clocks as they leave the block. clk1 and ck1_rx are ports too: the controller's register
# bus and user words run on clk1 as it arrives at the clk1 port, and its read FIFO takes rx_word on ck1_rx
# as it arrives at the ck1_rx port. Once the tree is built, those ports' budgets count from the clock's
# arrival at its own port (-reference_pin on the clk1 or ck1_rx port, the wire from the kept buffer to
# the port in it), not from the internal registers' mean clock arrival; before it every clock is ideal
# and the budgets count from the clock itself, the same times. Not as generated clocks on the ports
# (clk1_port, ck1_rx_port): the tree builder refuses a second clock on the net whose tree it builds
# (CTS-0114), and in the repair's session after the tree, which holds both corners, such a clock's
# latency mixed the corners: wdata[4] into u_regs.bank_long[164] read -435.6 ps of hold at slow there
# (the fast corner's port latency, 193.9 ps, against the slow tree) and -194.3 ps with the slow corner
# alone, so the repair, with 193.5 ps of setup slack in its view, inserted nothing on it. A reference pin
# reads -194.3 ps in both sessions (4_cts.odb of the run on f21278e). docs/failures.md.
if {$bytepod_tree_built} {
  set bytepod_at_clk1_port   [list -clock clk1 -reference_pin [get_ports clk1]]
  set bytepod_at_ck1_rx_port [list -clock ck1_rx -reference_pin [get_ports ck1_rx]]
} else {
  set bytepod_at_clk1_port   [list -clock clk1]
  set bytepod_at_ck1_rx_port [list -clock ck1_rx]
}

set bytepod_skew [expr {$bytepod_tree_built ? 10 : 40}]
set_clock_uncertainty -setup [expr {10 + $bytepod_skew}] [get_clocks {clk2 clk1}]
set_clock_uncertainty -hold  $bytepod_skew               [get_clocks {clk2 clk1}]
set_clock_uncertainty -setup [expr {25 + $bytepod_skew}] [get_clocks {ck2_rx ck1_rx}]
set_clock_uncertainty -hold  $bytepod_skew               [get_clocks {ck2_rx ck1_rx}]
if {$bytepod_tree_built} {
  set_propagated_clock [all_clocks]
}

# The flip-flops among the cells a pattern names (the flow names the tie cells of a register's unused
# set or reset pin after the register, with a suffix).
proc bytepod_flops {pattern} {
  set flops {}
  foreach cell [get_cells -quiet $pattern] {
    if {[string match DFF* [get_property $cell ref_name]]} {
      lappend flops $cell
    }
  }
  return $flops
}

# ---- The crossings between the RX clocks {ck2_rx, ck1_rx} and the byte's clocks {clk2, clk1}, both
# ways (rtl/byte_top.sv's header), scoped to the synchronisers' own cells, so that any other path between
# the two families is timed as the clocks give (the same 500 ps period, no phase between them) and a new
# crossing that no synchroniser takes shows up as a failing path, never as an accepted one:
#   into clk1 from ck1_rx: u_rx_stat's ack_s1 (the handshake's first stage) and its dout (the held word,
#           which the handshake keeps still for two clocks at least);
#   into ck1_rx from clk1: u_rx_stat's req_s1, align_s[0], mode_s1 (two bits) and load_s[0] (the first
#           stages of the control synchronisers).
# The reset synchronisers (u_rst2, u_rst1, u_rst_rx, u_rst_w) and the reset stages take their D from a
# constant or from their own domain and only rst_n (bounded below with the asynchronous inputs) on their
# asynchronous pins: no clock crosses into them.
# Each crossing within one clk2 period less the clocks' uncertainty (-ignore_clock_latency drops the
# clocks' own terms, so the jitter and skew budget is taken off the bound here), no hold check. Every
# listed synchroniser must be found, each with its width (a renamed one would leave its crossing timed
# as one clock of unrelated clocks, and the figure would stop meaning the design).
proc bytepod_sync {pattern count} {
  set found [bytepod_flops $pattern]
  if {[llength $found] != $count} {
    error "byte_top.sdc: [llength $found] synchroniser flip-flops '$pattern' found ($count expected)"
  }
  return $found
}
# u_rx_stat's held word and its dout: as many dout flip-flops as hold flip-flops, at least one (synthesis
# drops a bit that is constant on both sides, and the word's width follows the status it carries).
set bytepod_rx_dout [bytepod_flops {u_rx_stat.dout[*}]
set bytepod_rx_hold [bytepod_flops {u_rx_stat.hold[*}]
if {[llength $bytepod_rx_dout] == 0 || [llength $bytepod_rx_dout] != [llength $bytepod_rx_hold]} {
  error "byte_top.sdc: [llength $bytepod_rx_dout] dout and [llength $bytepod_rx_hold] hold flip-flops of u_rx_stat found (equal, and at least one, expected)"
}
set bytepod_sync_into_byte [concat [bytepod_sync {u_rx_stat.ack_s1*} 1] $bytepod_rx_dout]
set bytepod_sync_into_rx [concat [bytepod_sync {u_rx_stat.req_s1*} 1] [bytepod_sync {align_s[0]*} 1] \
    [bytepod_sync {mode_s1[*} 2] [bytepod_sync {load_s[0]*} 1]]
set bytepod_cross_max [expr {$bytepod_clk2_period - (25 + $bytepod_skew)}]
set_max_delay $bytepod_cross_max -ignore_clock_latency -from [get_clocks {ck2_rx ck1_rx}] -to $bytepod_sync_into_byte
set_max_delay $bytepod_cross_max -ignore_clock_latency -from [get_clocks {clk2 clk1}] -to $bytepod_sync_into_rx
set_false_path -hold -from [get_clocks {ck2_rx ck1_rx}] -to $bytepod_sync_into_byte
set_false_path -hold -from [get_clocks {clk2 clk1}] -to $bytepod_sync_into_rx

# The shared ALU's multicycle path (rtl/seq.sv's header): every register of u_seq.u_alu but its step
# counter cc and done loads only on a step's last clock or the start clock, and a step lasts 5 clk1
# clocks. Every listed register must be found (a renamed one would leave its paths one clock, and the
# figure would stop meaning the design).
set bytepod_alu_mc_regs {i_pu i_pd i_ds i_os i_pre i_post r_cp r_cd r_codt r_npost r_g_pu r_g_pd
    r_tp_pu r_tq_pu r_tp_pd r_tq_pd s_bad_pu s_bad_pd s_cost_pu s_cost_pd s_p_pu s_m_pu s_p_pd s_m_pd
    b_key b_m b_p_pu b_m_pu b_p_pd b_m_pd stage m ph pu_en pd_en sel_pre sel_post odt_en}
set bytepod_alu_mc {}
foreach reg $bytepod_alu_mc_regs {
  set found [concat [bytepod_flops "u_seq.u_alu.$reg\[*"] [bytepod_flops "u_seq.u_alu.$reg\$*"]]
  if {[llength $found] == 0} {
    error "byte_top.sdc: no register u_seq.u_alu.$reg for the ALU's multicycle path"
  }
  lappend bytepod_alu_mc {*}$found
}
set_multicycle_path -setup 5 -from $bytepod_alu_mc -to $bytepod_alu_mc
set_multicycle_path -hold 4 -from $bytepod_alu_mc -to $bytepod_alu_mc

# The received words into the RX word clock (rtl/des8to16.sv's header): rx_word loads only on the
# ck2_rx edges with rph_d = 1, where ck1_rx falls, and ck1_rx's next rising edge (its registers: the
# checkers' input, the search's comparison match_q; and the rx_word port, against ck1_rx at its port) reads it half a word clock
# later (the setup check the clocks give). The next load comes half a word clock after that rising edge,
# never on it, so the hold check is against that next load (one ck2_rx period later than the clocks
# alone give). Every one of the 128 flip-flops must be found.
set bytepod_rx_word [bytepod_flops {g_lane[*].u_des.rx_word[*}]
if {[llength $bytepod_rx_word] != 128} {
  error "byte_top.sdc: [llength $bytepod_rx_word] rx_word registers of des8to16 found (128 expected)"
}
set_multicycle_path -hold -start 1 -from $bytepod_rx_word -to [get_clocks ck1_rx]

# The TX words into the serialisers (rtl/ser16to8.sv's header): d and high load from tx_word only on
# the clk2 edges where ph_d is 0, which are the edges where clk1 rises, so a word launched on clk1 (a
# register: the generator's words, tx_q of the tx_word port, the controls; rtl/byte_top.sv) is
# captured one word clock later: setup at two clk2 periods at the
# capture end, hold on the launch's own edge. Every one of the 64 + 64 flip-flops must be found.
set bytepod_ser_in [concat [bytepod_flops {g_lane[*].u_ser.d[*}] [bytepod_flops {g_lane[*].u_ser.high[*}]]
if {[llength $bytepod_ser_in] != 128} {
  error "byte_top.sdc: [llength $bytepod_ser_in] d and high registers of ser16to8 found (128 expected)"
}
set_multicycle_path -setup -end 2 -from [get_clocks clk1] -to $bytepod_ser_in
set_multicycle_path -hold  -end 1 -from [get_clocks clk1] -to $bytepod_ser_in

# ---- The receive path's own two-cycle exceptions (des8to16's selects, the PRBS checkers' mode); each
# register named here must be found, in the number stated.
# The word alignment into des8to16's selects (rtl/des8to16.sv's header): `shift_oh` (ck1_rx, the held
# shift one-hot) changes just after the ck2_rx edges where ck1_rx rises, and `sel` loads only on those
# edges (ph = 0), from shift_oh with no logic between, so the path has two ck2_rx periods: setup at the
# capture end's second edge, hold on the launch's own edge. 128 + 128 flip-flops.
set bytepod_des_shift [bytepod_flops {g_lane[*].u_des.shift_oh[*}]
set bytepod_des_sel [bytepod_flops {g_lane[*].u_des.sel[*}]
if {[llength $bytepod_des_shift] != 128 || [llength $bytepod_des_sel] != 128} {
  error "byte_top.sdc: [llength $bytepod_des_shift] shift_oh and [llength $bytepod_des_sel] sel registers of des8to16 found (128 and 128 expected)"
}
set_multicycle_path -setup -end 2 -from $bytepod_des_shift -to $bytepod_des_sel
set_multicycle_path -hold  -end 1 -from $bytepod_des_shift -to $bytepod_des_sel
# The PRBS checkers' mode (rtl/prbs.sv, Restart): each checker's copy of the mode, c_mode (the two
# flip-flops of its keep_reg g_chk[l].u_mode), changes only on a restart's edge, and the restart clears
# the hunt and the count on that edge and the next, when the state takes the received word with no mask:
# every register that c_mode reaches through the hunt's networks takes a value that does not depend on
# c_mode one clock after it changed, or one that no register reads then (err_q), so these paths have two
# RX word clocks: setup at the capture end's second edge, hold on the launch's own edge. The restart's
# own register (c_restart_q) is not among the ends and keeps its one clock.
set bytepod_chk_mode [bytepod_flops {u_prbs.g_chk[*].u_mode/*}]
set bytepod_chk_ends {}
foreach reg {c_state err_q run count lock_q cnt_q add_q} {
  set found [concat [bytepod_flops "u_prbs.g_chk\[*\].$reg\[*"] [bytepod_flops "u_prbs.g_chk\[*\].$reg\$*"]]
  if {[llength $found] == 0} {
    error "byte_top.sdc: no register u_prbs.g_chk\[*\].$reg for the checkers' two-cycle mode path"
  }
  lappend bytepod_chk_ends {*}$found
}
if {[llength $bytepod_chk_mode] != 16 || [llength $bytepod_chk_ends] != 560} {
  error "byte_top.sdc: [llength $bytepod_chk_mode] mode and [llength $bytepod_chk_ends] hunt and count registers of the PRBS checkers found (16 and 560 expected: c_state 31, err_q 16, run 4, count 16, lock_q, cnt_q and add_q a lane)"
}
set_multicycle_path -setup -end 2 -from $bytepod_chk_mode -to $bytepod_chk_ends
set_multicycle_path -hold  -end 1 -from $bytepod_chk_mode -to $bytepod_chk_ends
# ---- end of the receive path's own two-cycle exceptions

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports. Drivers and loads first: the mean clock arrival that the port budgets count from is timed
# with them.
set bytepod_async_in [get_ports {rst_n zq_hi q_r[*] q_f[*]}]
set bytepod_rx_in    [get_ports {b[*]}]
set bytepod_clk2_out [get_ports {d[*]}]
set bytepod_rx1_out  [get_ports {rx_word[*]}]
set bytepod_clk1_in  [get_ports {addr[*] wdata[*] we tx_word[*]}]
set bytepod_bus_out  [get_ports {rdata[*] rx_slip}]
set bytepod_clk1_out [get_ports {zq_sel zq_swap zq_code[*] pu_code[*] trim_cal \
    trim_r[*] trim_f[*] pu_en[*] pd_en[*] sel_pre[*] sel_post[*] odt_en[*] vref_code[*] dly_code[*]}]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [concat $bytepod_async_in $bytepod_rx_in $bytepod_clk1_in]
set_load 2 [all_outputs]

# The asynchronous inputs (the comparators' outputs zq_hi, q_r and q_f into two flip-flops each, rst_n
# into the three reset synchronisers' asynchronous pins): no clock times them, yet the wire and buffers
# to the first stage stay bounded, within one clk2 period (the fastest clock they enter), and they take
# no hold check.
set_max_delay $bytepod_clk2_period -ignore_clock_latency -from $bytepod_async_in
set_false_path -hold -from $bytepod_async_in

# Port budgets. The register bus, the user words and the RX status (addr, wdata, we, tx_word in; rdata,
# rx_slip out) count from clk1 and rx_word from ck1_rx as each arrives at its own port, the clocks that
# the controller runs on. The others count from the mean clock arrival at the registers of
# the port's clock (/opt/signoff/sdc.tcl: '-clock CLOCK' before the tree, a reference pin at the register
# nearest the mean once it is built), so that the budget follows the tree: d and b (the 8:1 trees and the
# 1:8 demultiplexers run on clk2 and ck2_rx, which come into the block, not out of it) and the analog
# settings (their analog blocks take no clock from the controller). The maximum is the budget above; the
# minimum is 0 at every port: the far side may change its inputs right at its clock edge and may sample
# the outputs right at it, which the hold checks then cover.
source /opt/signoff/sdc.tcl
set bytepod_at_clk1   [at_mean_arrival clk1]
set bytepod_at_clk2   [at_mean_arrival clk2]
set bytepod_at_ck2_rx [at_mean_arrival ck2_rx]
set_input_delay  {*}$bytepod_at_clk1_port -max [expr {0.5 * $bytepod_clk1_period}] $bytepod_clk1_in
set_input_delay  {*}$bytepod_at_clk1_port -min 0 $bytepod_clk1_in
set_output_delay {*}$bytepod_at_clk1_port -max [expr {0.5 * $bytepod_clk1_period}] $bytepod_bus_out
set_output_delay {*}$bytepod_at_clk1_port -min 0 $bytepod_bus_out
set_output_delay {*}$bytepod_at_ck1_rx_port -max [expr {0.4 * $bytepod_rx_period}] $bytepod_rx1_out
set_output_delay {*}$bytepod_at_ck1_rx_port -min 0 $bytepod_rx1_out
set_output_delay {*}$bytepod_at_clk1 -max [expr {0.5 * $bytepod_clk1_period}] $bytepod_clk1_out
set_output_delay {*}$bytepod_at_clk1 -min 0 $bytepod_clk1_out
set_input_delay  {*}$bytepod_at_ck2_rx -max [expr {0.4 * $bytepod_rx_period}] $bytepod_rx_in
set_input_delay  {*}$bytepod_at_ck2_rx -min 0 $bytepod_rx_in
set_output_delay {*}$bytepod_at_clk2 -max [expr {0.4 * $bytepod_clk2_period}] $bytepod_clk2_out
set_output_delay {*}$bytepod_at_clk2 -min 0 $bytepod_clk2_out
