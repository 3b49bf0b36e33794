// byte_top: the logic of one byte, 8 DQ lanes and DQS, around the analog blocks (which are models in the
// benches, not in rtl/).
//
//   clk2 (2 GHz) ── divider ph ── u_clk1_buf (clk_buf) ── clk1, the 1 GHz word clock
//                   divider copy ph_d (the same state, its own register) ── ser16to8 / des8to16 `ph`
//   regs ── per-channel settings (vref_code, dly_code, taps, drive, ODT) and control, status read-back
//   seq (NCH = 9, LANES = 8, one alu for the channels in turn) ── ZQ searches, ALU step, trims of the 16 slicers
//   prbs: one generator for the eight lanes (lane l its sequence l bits late), a checker a lane
//   lane l (0..7):  TX  tx_word[l] | the generator's lane l | training word ── ser16to8 ── d[l] (to the 8:1 tree)
//                   RX  b[l] (from the 1:8 demultiplexer, on ck2_rx) ── rx_cdc (ck2_rx to clk2, all lanes)
//                       ── des8to16 ── rx_word[l] ── lane l's checker
//   DQS (channel 8): its driver copy's slice enables and its delay code (the strobe pattern is the tree's).
//
// Clocks. clk1 is clk2 halved: the divider register ph toggles on clk2 and drives clk1 through the kept
// buffer u_clk1_buf only (the generated clock's source is that buffer's output, not the register's).
// The data loads that need the word clock's phase in the clk2 domain (ser16to8, des8to16) take ph_d,
// a second register that toggles with ph from the same reset. ck2_rx is the RX demultiplexers' 2 GHz
// clock, derived from DQS: the same frequency as clk2 at a phase that moves with the channel, the
// corner and the temperature. b[63:0] is launched on ck2_rx and crosses into clk2 in rx_cdc (a ring
// written on ck2_rx, read on clk2 at a trained read point; rtl/rx_cdc.sv gives its margin). A rising
// edge of `align` trains the read point again (and clears rx_slip) before the deserializers' search.
//
// Timing for the flow: clk2 and ck2_rx are primary clocks (2 GHz each, no fixed phase between them);
// clk1 is a generated clock, clk2 divided by 2, on the output pin of the one buffer cell inside
// u_clk1_buf. The TX words (the word clock's registers and the tx_word port) into g_lane[*].u_ser's d and
// high: two clk2 periods (rtl/ser16to8.sv: loaded only on the clk2 edges with ph_d = 0, where clk1
// rises), the hold on the launch's own edge. Between ck2_rx and clk2 only u_rx_cdc crosses: its Gray write pointer into its first
// synchroniser stage, and its ring's entries into the clk2 registers of des8to16 (a maximum delay of one
// clk2 period, no hold check; rtl/rx_cdc.sv). rst_n reaches only the reset synchronisers' asynchronous
// pins; the synchronised resets are timed in their own domains.
//
// Resets. rst_n is asynchronous; each domain takes it through its own rst_sync (asserted at once,
// released on the domain's second clock edge after rst_n rises): u_rst2 for clk2, u_rst1 for clk1
// (regs, seq, prbs, the comparator synchronizers) and u_rst_rx for ck2_rx (the crossing's write side).
// In the clk2 domain u_rst2's release rel2_n drives no register itself: one more stage a region
// (rtl/rst_stage.sv, asserted with rst_n, released one clk2 edge after rel2_n, on the same edge in every
// copy) resets the divider (u_rst2_div), the crossing's read side (u_rst2_cdc) and each lane's ser16to8
// and des8to16 (g_lane[l].u_rst). clk1 stands still while the clk2 domain
// is in reset, and u_rst1 releases on its second edge after that. Only control state is reset: the
// data-path registers (the PRBS state and words, ser16to8's held half, des8to16's window, comparisons and
// candidate shift, the crossing's ring) take no reset and are loaded or flushed before use.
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
// Ports added to the Logic table of "bytepodslice: blocks and ports", and why: ck2_rx (the clock that
// b comes on) and rx_slip (sticky: the crossing's read point came within one period of its write point,
// or the strobe stopped; cleared by reset or a rising edge of align).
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
    // RX: the demultiplexers' clock and outputs (ck2_rx) and the received words (read on clk1)
    input  logic           ck2_rx,
    input  logic [63:0]    b,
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

  // ---- resets of the clk2 and ck2_rx domains: clk2's synchroniser releases rel2_n, and one more stage
  // a region (rst_stage) releases the divider, the crossing's read side and each lane on one edge
  logic rel2_n, rst2_div_n, rst2_cdc_n, rst1_n, rst_rx_n;
  rst_sync u_rst2 (.clk(clk2), .rst_n(rst_n), .rst_out_n(rel2_n));
  rst_stage u_rst2_div (.clk(clk2), .rst_n(rst_n), .rel_n(rel2_n), .rst_out_n(rst2_div_n));
  rst_stage u_rst2_cdc (.clk(clk2), .rst_n(rst_n), .rel_n(rel2_n), .rst_out_n(rst2_cdc_n));
  rst_sync u_rst_rx (.clk(ck2_rx), .rst_n(rst_n), .rst_out_n(rst_rx_n));

  // ---- clocks: the word clock is clk2 halved, through a kept buffer; the data take their own copy.
  logic ph, ph_d;
  always_ff @(posedge clk2 or negedge rst2_div_n) begin
    if (!rst2_div_n) begin
      ph   <= 1'b0;
      ph_d <= 1'b0;
    end else begin
      ph   <= ~ph;
      ph_d <= ~ph_d;
    end
  end
  clk_buf u_clk1_buf (.a(ph), .z(clk1));

  // ---- reset of the clk1 domain
  rst_sync u_rst1 (.clk(clk1), .rst_n(rst_n), .rst_out_n(rst1_n));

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

  regs #(.NCH(9), .LANES(8)) u_regs (
      .clk(clk1), .rst_n(rst1_n), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
      .vref_code(vref_code), .dly_code(dly_code), .tap_pre(tap_pre), .tap_post(tap_post),
      .drive_sel(drive_sel), .odt_sel(odt_sel),
      .start(start), .prbs_load(prbs_load), .prbs_mode(prbs_mode), .tx_prbs(tx_prbs), .tx_train(tx_train),
      .align(align), .prbs_seed(prbs_seed),
      .busy(busy), .done(done), .error(error), .phase(phase), .lane(lane), .pu_code(pu_code),
      .pd_code(pd_code), .trim_r(trim_r), .trim_f(trim_f), .lock(lock), .aligned(aligned), .errors(errors),
      .shifts(shifts)
  );

  // ---- training sequencer
  seq #(.NCH(9), .LANES(8)) u_seq (
      .clk(clk1), .rst_n(rst1_n), .start(start),
      .zq_hi(zq_s[1]), .zq_sel(zq_sel), .zq_swap(zq_swap), .zq_code(zq_code), .pu_code(pu_code), .pd_code(pd_code),
      .drive_sel(drive_sel), .odt_sel(odt_sel), .tap_pre(tap_pre), .tap_post(tap_post),
      .pu_en(pu_en), .pd_en(pd_en), .sel_pre(sel_pre), .sel_post(sel_post), .odt_en(odt_en),
      .q_r(qr_s2), .q_f(qf_s2), .trim_cal(trim_cal), .trim_r(trim_r), .trim_f(trim_f),
      .busy(busy), .done(done), .error(error), .phase(phase), .lane(lane)
  );

  // ---- the RX crossing, all eight lanes in one ring; retrained at each rising edge of align
  logic [63:0] b_x;
  logic        align_q;
  /* verilator lint_off UNUSEDSIGNAL */
  logic        rx_valid;  // the read point is trained: the benches read it, no register holds it
  /* verilator lint_on UNUSEDSIGNAL */
  always_ff @(posedge clk2 or negedge rst2_cdc_n) begin
    if (!rst2_cdc_n) align_q <= 1'b0;
    else align_q <= align;
  end
  rx_cdc #(.W(64), .AW(3)) u_rx_cdc (
      .ck_w(ck2_rx), .rst_w_n(rst_rx_n), .din(b), .ck_r(clk2), .rst_r_n(rst2_cdc_n),
      .retrain(align && !align_q), .dout(b_x), .valid(rx_valid), .slip(rx_slip)
  );

  // ---- the PRBS: one generator for the eight lanes (lane l its sequence l bits late), a checker a lane
  logic [127:0] gen_word;
  prbs #(.LANES(8)) u_prbs (
      .clk(clk1), .rst_n(rst1_n), .mode(prbs_mode), .seed(prbs_seed), .load(prbs_load), .out(gen_word),
      .ck_chk(clk1), .rst_chk_n(rst1_n), .chk_mode(prbs_mode), .chk_load(prbs_load), .in(rx_word),
      .lock(lock), .errors(errors)
  );

  // ---- the eight DQ lanes, each with its own last stage of the clk2 reset
  for (genvar l = 0; l < 8; l++) begin : g_lane
    logic [15:0] tx_sel;
    logic        rst_lane_n;
    rst_stage u_rst (.clk(clk2), .rst_n(rst_n), .rel_n(rel2_n), .rst_out_n(rst_lane_n));
    assign tx_sel = tx_train ? TRAIN : (tx_prbs ? gen_word[16*l+:16] : tx_word[16*l+:16]);
    ser16to8 u_ser (.clk2(clk2), .rst_n(rst_lane_n), .ph(ph_d), .tx_word(tx_sel), .d(d[8*l+:8]));
    des8to16 #(.TRAIN(TRAIN)) u_des (
        .clk2(clk2), .rst_n(rst_lane_n), .ph(ph_d), .b(b_x[8*l+:8]), .align(align),
        .rx_word(rx_word[16*l+:16]), .aligned(aligned[l]), .shift(shifts[4*l+:4])
    );
  end
endmodule
