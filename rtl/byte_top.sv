// byte_top: the logic of one byte, 8 DQ lanes and DQS, around the analog blocks (which are models in the
// benches, not in rtl/).
//
//   clk2 (2 GHz) ── divider ph ── u_clk1_buf (clk_buf) ── clk1, the 1 GHz word clock
//                   a copy a lane, g_lane[l].ph_d (the same state, its own register) ── ser16to8 `ph`
//   ck2_rx (2 GHz, from DQS) ── divider rph ── u_ck1_rx_buf (clk_buf) ── ck1_rx, the RX word clock (a port)
//                   a copy a lane, g_lane[l].rph_d ── des8to16 `ph`
//   regs ── per-channel settings (vref_code, dly_code, taps, drive, ODT) and control, status read-back
//   seq (NCH = 9, LANES = 8, one alu for the channels in turn) ── ZQ searches, ALU step, trims of the 16 slicers
//   prbs: one generator (clk1) for the eight lanes (lane l its sequence l bits late), a checker a lane (ck1_rx)
//   lane l (0..7):  TX  tx_word[l] | the generator's lane l | training word, chosen into tx_q (clk1) ── ser16to8 ── d[l] (to the 8:1 tree)
//                   RX  b[l] (from the 1:8 demultiplexer, on ck2_rx) ── des8to16 ── rx_word[l] (on ck1_rx)
//                       ── lane l's checker
//   u_rx_stat (snap_cdc): the RX word domain's status (lock, errors, alignment, shifts, time-outs) into clk1
//   DQS (channel 8): its driver copy's slice enables and its delay code (the strobe pattern is the tree's).
//
// Clocks. clk1 is clk2 halved: the divider register ph toggles on clk2 and drives clk1 through the kept
// buffer u_clk1_buf only (the generated clock's source is that buffer's output, not the register's).
// The data loads that need the word clock's phase in the clk2 domain (ser16to8) take ph_d, a register a
// lane loaded with ~ph on each clk2 edge, as ph is (so it equals ph, and an upset of one copy is gone at
// the next edge instead of flipping its lane's phase until reset), released by the lane's reset stage on
// the edge that releases ph (so each copy drives 16 loads of its own lane, not 128 through a chain of
// buffers). ck2_rx is the RX demultiplexers' 2 GHz clock,
// derived from DQS: the same frequency as clk2 (mesochronous: a phase that drifts, bounded, with the
// channel, the corner and the temperature, and no frequency offset). The RX side has a word clock of its
// own, ck1_rx, ck2_rx halved in the same way (rph, the kept buffer u_ck1_rx_buf, a data copy rph_d a lane,
// loaded with ~rph as ph_d is with ~ph),
// given out as a port beside rx_word: the controller's read FIFO takes the words on it, as a memory PHY's
// read data is handed over. b is taken on ck2_rx, rx_word is launched on the ck2_rx edges where ck1_rx
// falls (rtl/des8to16.sv) and read on ck1_rx's rising edges, half a word clock later; the PRBS checkers
// and the alignment search are on ck1_rx. Nothing crosses between the RX clocks and clk2 / clk1 but:
// the RX status into clk1 (u_rx_stat, a handshake of whole words, rtl/snap_cdc.sv), and align,
// prbs_mode and a toggle of prbs_load into ck1_rx through two flip-flops each (align_s, mode_s, load_s).
//
// Timing for the flow: clk2 and ck2_rx are primary clocks (2 GHz each, no fixed phase between them);
// clk1 is a generated clock, clk2 divided by 2, on the output pin of the one buffer cell inside
// u_clk1_buf; ck1_rx likewise, ck2_rx divided by 2, on the buffer cell inside u_ck1_rx_buf. The TX words
// (the word clock's registers: the generator's, tx_q of the tx_word port, the controls) into
// g_lane[*].u_ser's d and high: two clk2 periods
// (rtl/ser16to8.sv: loaded only on the clk2 edges with ph_d = 0, where clk1 rises), the hold on the
// launch's own edge. g_lane[*].u_des's rx_word (ck2_rx, loaded only on the edges with
// rph_d = 1, where ck1_rx falls) into ck1_rx registers and to the rx_word port: the setup the clocks give
// (half a word clock), the hold against the next load, one ck2_rx period later than the clocks alone
// give. des8to16's shift (ck1_rx) into its sel and pre (ck2_rx, loaded only where ck1_rx rises), and each
// PRBS checker's mode into its hunt (rtl/prbs.sv, Restart): two periods of the capturing clock.
// Between {ck2_rx, ck1_rx} and {clk2, clk1}: the synchronisers' first stages (u_rx_stat's req_s1
// and ack_s1, align_s[0], mode_s1, load_s[0]) and u_rx_stat's hold into dout: a maximum delay of one
// clk2 period, no hold check. rst_n reaches only the reset synchronisers' and the reset stages'
// asynchronous pins; the synchronised resets are timed in their own domains.
//
// Resets. rst_n is asynchronous; each domain takes it through its own rst_sync (asserted at once,
// released on the domain's second clock edge after rst_n rises): u_rst2 for clk2, u_rst1 for clk1
// (regs, seq, the PRBS generator, the comparator synchronizers, u_rx_stat's destination), u_rst_rx for
// ck2_rx and u_rst_w for ck1_rx (the alignment search, the PRBS checkers, the control synchronisers,
// u_rx_stat's source). In the clk2 and ck2_rx domains the synchroniser's release drives no register
// itself: one more stage a region (rtl/rst_stage.sv, asserted with rst_n, released one edge after the
// synchroniser, on the same edge in every copy) resets the divider (u_rst2_div, u_rst_rx_div) and each
// lane's ser16to8 (g_lane[l].u_rst2) or rx_word (g_lane[l].u_rst_rx). clk1 stands still while the clk2
// domain is in reset, and ck1_rx while the ck2_rx domain is; u_rst1 and u_rst_w release on their second
// edge after that. Only control state is reset, and tx_q (below): the data-path registers (the PRBS
// state and words, ser16to8's held half, des8to16's window, pre, comparisons and candidate shift, the checkers' state,
// input and error bits, u_rx_stat's hold) take no reset and are loaded or flushed before use.
//
// The ZQ level takes zq_sel, zq_swap (its comparator's inputs exchanged, the second pass of each search), zq_code (the code under test on its replica) and pu_code (the trained
// pull-up code, on the copy of the pull-up replica that the pull-down search is matched against).
// Buses: lane or channel k of a bus of width W is bits [W*k + W-1 : W*k]. The comparator outputs zq_hi,
// q_r and q_f come from clocked analog comparators and pass two flip-flops into the clk1 domain before
// the seq samples them (its settle wait covers the two clocks). The register bus is in the clk1 domain.
// Every output is 0 or a register's reset value from rst_n low until the first clock after its domain's
// release (the reset test in Icarus checks that none is unknown, every half clk2 period).
//
// PRBS. One generator (u_prbs, LANES = 8) serves the eight lanes: lane l sends its sequence l bits
// late (rtl/prbs.sv), so the eight lanes send eight distinct streams in every mode, each the mode's
// sequence; the SEED register is the generator's seed. Each lane has its own checker.
//
// Read training (rtl/seq.sv, CTRL rd_train): the seq restarts every checker through the prbs_load path
// (rd_restart toggles load_t as a prbs_load does; the generator is not reloaded), reads each lane's
// lock and error count from u_rx_stat's clk1 side (lock, errors), and while rd_on the DQ lanes' dly_code
// and vref_code outputs are the seq's codes under test (rd_dly, rd_vref) in place of the registers'
// (each lane's twelve bits steered by its own copy of rd_on, as rtl/regs.sv steers the banks); DQS's
// channel 8 always shows its registers. At its end the seq writes the trained codes into the bank that
// MODE selects (rtl/regs.sv's write port) a clock before rd_on falls and holds them on rd_dly and rd_vref
// (until the next training's start), so the outputs go from the codes under test to the registers' new
// values with no clock of the old ones, and when rd_on falls both inputs of the lanes' multiplexers
// below hold the same codes and neither moves on that edge. The seq reads u_rx_stat's `stalled` as
// rd_stale: a status that stopped (its last word would pass every code) ends the training on an error
// (rtl/seq.sv, error 15) instead of a trained pair. The checkers' lock
// watchdog is armed by each of the training's restarts too: after a read training RXSTAT's lock_tmo
// shows the last step's (a lane whose Vref code 63 fails to lock sets it) until the next PRBS load.
//
// Watchdogs: each lane's alignment search (align_timeout, rtl/des8to16.sv) and PRBS lock after a load
// (lock_timeout, rtl/prbs.sv) have a time-out, read in RXSTAT; a strobe that stops or never runs (ck2_rx
// still, or the RX domain held in reset) stalls u_rx_stat's handshake: after RX_STALL clk1 clocks with no
// answer rx_slip goes high (sticky; cleared by reset or a rising edge of align), read in RXSTAT too, and
// the seq's read training stops on it (rd_stale, above).
//
// Ports added to the Logic table of "bytepodslice: blocks and ports", and why: ck2_rx (the clock that
// b comes on), ck1_rx (the RX word clock that rx_word is read on) and rx_slip (sticky, on clk1: the RX
// word clock stopped or never ran).
module byte_top (
    input  logic           clk2,
    input  logic           rst_n,
    output logic           clk1,
    // register bus (clk1)
    input  logic [7:0]     addr,
    input  logic [31:0]    wdata,
    input  logic           we,
    output logic [31:0]    rdata,
    // TX: user words (clk1) and the 8:1 trees' inputs (clk2)
    input  logic [127:0]   tx_word,
    output logic [63:0]    d,
    // RX: the demultiplexers' clock and outputs (ck2_rx), the RX word clock and the received words (read on ck1_rx)
    input  logic           ck2_rx,
    input  logic [63:0]    b,
    output logic           ck1_rx,
    output logic [127:0]   rx_word,
    output logic           rx_slip,
    // ZQ level
    input  logic           zq_hi,
    output logic           zq_sel,
    output logic           zq_swap,
    output logic [6:0]     zq_code,
    output logic [6:0]     pu_code,
    // slicer offset trim
    input  logic [7:0]     q_r,
    input  logic [7:0]     q_f,
    output logic           trim_cal,
    output logic [47:0]    trim_r,
    output logic [47:0]    trim_f,
    // analog settings of each channel (DQ 0..7, DQS 8)
    output logic [161:0]   pu_en,
    output logic [161:0]   pd_en,
    output logic [161:0]   sel_pre,
    output logic [161:0]   sel_post,
    output logic [161:0]   odt_en,
    output logic [53:0]    vref_code,
    output logic [53:0]    dly_code
);
  localparam logic [15:0] TRAIN = 16'hE4B1;
  localparam int unsigned RX_STALL = 64;   // clk1 clocks with no RX status before rx_slip

  // ---- resets of the clk2 and ck2_rx domains: each synchroniser's release drives one more stage a
  // region (rst_stage): the divider and each lane, all released on one edge
  logic rel2_n, rst2_div_n, rst1_n, rel_rx_n, rst_rx_div_n, rst_w_n;
  rst_sync u_rst2 (.clk(clk2), .rst_n(rst_n), .rst_out_n(rel2_n));
  rst_stage u_rst2_div (.clk(clk2), .rst_n(rst_n), .rel_n(rel2_n), .rst_out_n(rst2_div_n));
  rst_sync u_rst_rx (.clk(ck2_rx), .rst_n(rst_n), .rst_out_n(rel_rx_n));
  rst_stage u_rst_rx_div (.clk(ck2_rx), .rst_n(rst_n), .rel_n(rel_rx_n), .rst_out_n(rst_rx_div_n));

  // ---- clocks: each word clock is its 2 GHz clock halved, through a kept buffer; the data take their
  // own copy of the divider
  logic ph, rph;
  always_ff @(posedge clk2 or negedge rst2_div_n) begin
    if (!rst2_div_n) ph <= 1'b0;
    else ph <= ~ph;
  end
  clk_buf u_clk1_buf (.a(ph), .z(clk1));
  always_ff @(posedge ck2_rx or negedge rst_rx_div_n) begin
    if (!rst_rx_div_n) rph <= 1'b0;
    else rph <= ~rph;
  end
  clk_buf u_ck1_rx_buf (.a(rph), .z(ck1_rx));

  // ---- resets of the word clocks' domains
  rst_sync u_rst1 (.clk(clk1), .rst_n(rst_n), .rst_out_n(rst1_n));
  rst_sync u_rst_w (.clk(ck1_rx), .rst_n(rst_n), .rst_out_n(rst_w_n));

  // ---- comparator synchronizers (clk1)
  logic [1:0] zq_s;
  logic [7:0] qr_s1, qr_s2, qf_s1, qf_s2;
  always_ff @(posedge clk1 or negedge rst1_n) begin
    if (!rst1_n) begin
      zq_s  <= 2'b00;
      qr_s1 <= 8'd0;
      qr_s2 <= 8'd0;
      qf_s1 <= 8'd0;
      qf_s2 <= 8'd0;
    end else begin
      zq_s  <= {zq_s[0], zq_hi};
      qr_s1 <= q_r;
      qr_s2 <= qr_s1;
      qf_s1 <= q_f;
      qf_s2 <= qf_s1;
    end
  end

  // ---- registers
  logic [26:0]  tap_pre, tap_post;
  logic [8:0]   drive_sel, odt_sel;
  logic         start, prbs_load, tx_prbs, tx_train, align;
  logic [1:0]   prbs_mode;
  logic [30:0]  prbs_seed;
  logic         busy, done;
  logic [3:0]   error;
  logic [2:0]   phase, lane;
  logic [6:0]   pd_code;
  logic [7:0]   lock, aligned;
  logic [127:0] errors;
  logic [31:0]  shifts;
  logic [7:0]   align_tmo, lock_tmo;
  // the read training (rtl/seq.sv): the registers' codes, the codes under test, the write port, status
  logic [53:0]  reg_vref, reg_dly;
  logic         rd_train, rd_restart, rd_we;
  logic [7:0]   rd_on;
  logic [47:0]  rd_dly, rd_vref, rd_wid, rv_wid;
  logic [7:0]   rd_open, rv_open, rd_fail;
  logic         stalled;   // u_rx_stat's watchdog: the RX status is stale (rx_slip, the seq's rd_stale)

  regs #(.NCH(9), .LANES(8)) u_regs (
      .clk(clk1), .rst_n(rst1_n), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
      .vref_code(reg_vref), .dly_code(reg_dly), .tap_pre(tap_pre), .tap_post(tap_post),
      .drive_sel(drive_sel), .odt_sel(odt_sel),
      .start(start), .prbs_load(prbs_load), .prbs_mode(prbs_mode), .tx_prbs(tx_prbs), .tx_train(tx_train),
      .align(align), .prbs_seed(prbs_seed),
      .busy(busy), .done(done), .error(error), .phase(phase), .lane(lane), .pu_code(pu_code),
      .pd_code(pd_code), .trim_r(trim_r), .trim_f(trim_f), .lock(lock), .aligned(aligned), .errors(errors),
      .shifts(shifts), .align_tmo(align_tmo), .lock_tmo(lock_tmo), .rx_slip(rx_slip),
      .rd_train(rd_train), .rd_we(rd_we), .rd_dly(rd_dly), .rd_vref(rd_vref), .rd_open(rd_open),
      .rv_open(rv_open), .rd_fail(rd_fail), .rd_wid(rd_wid), .rv_wid(rv_wid)
  );

  // ---- training sequencer
  seq #(.NCH(9), .LANES(8)) u_seq (
      .clk(clk1), .rst_n(rst1_n), .start(start),
      .zq_hi(zq_s[1]), .zq_sel(zq_sel), .zq_swap(zq_swap), .zq_code(zq_code), .pu_code(pu_code), .pd_code(pd_code),
      .drive_sel(drive_sel), .odt_sel(odt_sel), .tap_pre(tap_pre), .tap_post(tap_post),
      .pu_en(pu_en), .pd_en(pd_en), .sel_pre(sel_pre), .sel_post(sel_post), .odt_en(odt_en),
      .q_r(qr_s2), .q_f(qf_s2), .trim_cal(trim_cal), .trim_r(trim_r), .trim_f(trim_f),
      .busy(busy), .done(done), .error(error), .phase(phase), .lane(lane),
      .rd_en(rd_train), .rd_lock(lock), .rd_errs(errors), .rd_stale(stalled), .vref_in(reg_vref[47:0]),
      .rd_on(rd_on), .rd_restart(rd_restart), .rd_we(rd_we), .rd_dly(rd_dly), .rd_vref(rd_vref),
      .rd_open(rd_open), .rv_open(rv_open), .rd_fail(rd_fail), .rd_wid(rd_wid), .rv_wid(rv_wid)
  );

  // the DQ lanes' codes: the read training's codes under test while the lane's rd_on, the registers'
  // otherwise; DQS (channel 8) always the registers'
  for (genvar l = 0; l < 8; l++) begin : g_rd_code
    assign vref_code[6*l+:6] = rd_on[l] ? rd_vref[6*l+:6] : reg_vref[6*l+:6];
    assign dly_code[6*l+:6]  = rd_on[l] ? rd_dly[6*l+:6] : reg_dly[6*l+:6];
  end
  assign vref_code[53:48] = reg_vref[53:48];
  assign dly_code[53:48]  = reg_dly[53:48];

  // ---- control into the RX word domain (ck1_rx): align and prbs_mode through two flip-flops each, and
  // prbs_load as a toggle (load_t, clk1) through two flip-flops and an edge detector (one ck1_rx pulse)
  logic       load_t, chk_load;
  logic [1:0] align_s, mode_s1, mode_s2;
  logic [2:0] load_s;
  always_ff @(posedge clk1 or negedge rst1_n) begin
    if (!rst1_n) load_t <= 1'b0;
    else if (prbs_load || rd_restart) load_t <= ~load_t;
  end
  always_ff @(posedge ck1_rx or negedge rst_w_n) begin
    if (!rst_w_n) begin
      align_s <= 2'b00;
      mode_s1 <= 2'd0;
      mode_s2 <= 2'd0;
      load_s  <= 3'b000;
    end else begin
      align_s <= {align_s[0], align};
      mode_s1 <= prbs_mode;
      mode_s2 <= mode_s1;
      load_s  <= {load_s[1:0], load_t};
    end
  end
  assign chk_load = load_s[2] ^ load_s[1];

  // ---- the PRBS: one generator for the eight lanes (clk1; lane l its sequence l bits late), a checker a
  // lane on the RX word clock
  logic [127:0] gen_word, errors_rx;
  logic [7:0]   lock_rx, aligned_rx, align_tmo_rx, lock_tmo_rx;
  logic [31:0]  shifts_rx;
  prbs #(.LANES(8)) u_prbs (
      .clk(clk1), .rst_n(rst1_n), .mode(prbs_mode), .seed(prbs_seed), .load(prbs_load), .out(gen_word),
      .ck_chk(ck1_rx), .rst_chk_n(rst_w_n), .chk_mode(mode_s2), .chk_load(chk_load), .in(rx_word),
      .lock(lock_rx), .errors(errors_rx), .lock_timeout(lock_tmo_rx)
  );

  // ---- the TX words: the lane's word (the tx_word port's, the generator's or the training word) chosen
  // into a clk1 register (tx_q, a lane's 16 bits in its g_lane), so that the two-clk2-period path into
  // ser16to8 starts at a clk1 register, not at the port's half-clock budget. tx_q is reset (0, by u_rst1
  // with the word clock's control state): ser16to8 takes its first word on the clk2 edge where clk1 first
  // rises, before tx_q's first load, and reads 0 there, not an unknown word. The port's words reach d
  // one word clock later than through ser16to8 alone.

  // ---- the eight DQ lanes, each with its own last stage of the clk2 and the ck2_rx resets
  for (genvar l = 0; l < 8; l++) begin : g_lane
    logic [15:0] tx_sel, tx_q;
    logic        rst2_lane_n, rst_rx_lane_n;
    (* keep *) logic ph_d, rph_d;   // the lane's copies of the dividers' state (kept apart in synthesis)
    rst_stage u_rst2 (.clk(clk2), .rst_n(rst_n), .rel_n(rel2_n), .rst_out_n(rst2_lane_n));
    rst_stage u_rst_rx (.clk(ck2_rx), .rst_n(rst_n), .rel_n(rel_rx_n), .rst_out_n(rst_rx_lane_n));
    always_ff @(posedge clk2 or negedge rst2_lane_n) begin
      if (!rst2_lane_n) ph_d <= 1'b0;
      else ph_d <= ~ph;
    end
    always_ff @(posedge ck2_rx or negedge rst_rx_lane_n) begin
      if (!rst_rx_lane_n) rph_d <= 1'b0;
      else rph_d <= ~rph;
    end
    // the lane's word chosen on clk1 into tx_q (a whole word clock for the choice and its selects'
    // trees), so that the two-clk2-period path into ser16to8 is tx_q's alone: clk1 is divided from clk2
    // inside the block and its leaves lag clk2's by its divider and its own tree, and logic in that path
    // missed setup at the slow corner after the clock tree in the flow's runs: the choice with tx_train's
    // tree by 64 ps on 8faf405, with a copy of the selects a lane by 34 ps on 757e087, an AND with a
    // lane's copy of a "live" flag (in place of tx_q's reset) by 14 ps on 290689a. The generator's and
    // the training words reach d one word clock later than before; the port's latency is unchanged
    // (tx_q was its register).
    always_ff @(posedge clk1 or negedge rst1_n) begin
      if (!rst1_n) tx_q <= 16'd0;
      else tx_q <= tx_train ? TRAIN : (tx_prbs ? gen_word[16*l+:16] : tx_word[16*l+:16]);
    end
    assign tx_sel = tx_q;
    ser16to8 u_ser (.clk2(clk2), .rst_n(rst2_lane_n), .ph(ph_d), .tx_word(tx_sel), .d(d[8*l+:8]));
    des8to16 #(.TRAIN(TRAIN)) u_des (
        .ck2_rx(ck2_rx), .rst2_n(rst_rx_lane_n), .ph(rph_d), .ck1_rx(ck1_rx), .rst1_n(rst_w_n),
        .b(b[8*l+:8]), .align(align_s[1]), .rx_word(rx_word[16*l+:16]), .aligned(aligned_rx[l]),
        .shift(shifts_rx[4*l+:4]), .align_timeout(align_tmo_rx[l])
    );
  end

  // ---- the RX word domain's status into clk1, whole words at a time; its stall is rx_slip
  logic align_c;
  snap_cdc #(.W(192), .STALL(RX_STALL)) u_rx_stat (
      .ck_s(ck1_rx), .rst_s_n(rst_w_n),
      .din({lock_tmo_rx, align_tmo_rx, shifts_rx, errors_rx, aligned_rx, lock_rx}),
      .ck_d(clk1), .rst_d_n(rst1_n),
      .dout({lock_tmo, align_tmo, shifts, errors, aligned, lock}), .stalled(stalled)
  );
  always_ff @(posedge clk1 or negedge rst1_n) begin
    if (!rst1_n) begin
      align_c <= 1'b0;
      rx_slip <= 1'b0;
    end else begin
      align_c <= align;
      if (align && !align_c) rx_slip <= 1'b0;
      else if (stalled) rx_slip <= 1'b1;
    end
  end
endmodule
