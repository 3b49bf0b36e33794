// regs: the byte's register block. Every input of the bus is registered at the boundary: each clock
// edge takes `addr` into addr_q, `we` into we_q and `wdata` into wdata_q. A write takes two clock edges:
// the edge with `we` high registers it, and the edge after it writes the register at addr_q (a write can
// start at every clock, the writes pipelined). A read takes two clock edges: the edge that registers
// `addr`, then the edge that takes the register at addr_q into rdata, so a read sets `addr` before an
// edge and samples rdata after the edge that follows it (addr is needed at the first edge only, so a
// read can start at every clock, the reads pipelined); a read that starts on the edge after a write's
// `we` edge reads the written word. Unmapped addresses read 0 and ignore writes. The registers are
// there for timing: each port drives one flip-flop and nothing else, so the port's input budget (the
// host's launch against clk1 at its port, flow/byte_top.sdc) and the hold repair's buffers on it spend
// no logic's time; the write's decode into every register and the read's decode and 32-bit AND-OR of
// every mapped register start at these registers, with a whole clock each, and rdata gives the port a
// whole clock to the reader (the bus has no read strobe, so the read path is a true one-cycle path).
// Channel c is DQ c for c = 0..7 and DQS for c = 8; lane l is DQ l (0..7).
//
// Channel modes: one design serves a long and a short channel, so the per-channel settings are held in
// two banks, CHAN_LONG[c] (bank 0) and CHAN_SHORT[c] (bank 1), each with every field of every channel,
// and MODE selects the bank that drives the outputs vref_code, dly_code, tap_pre, tap_post, drive_sel and
// odt_sel. Each output bit is a 2:1 multiplexer of the two banks' flip-flops steered by its channel's
// copy of the MODE flip-flop (every copy loads from the one MODE write on its edge), and depends on
// nothing else (not on the bus), so a MODE write moves every output of every channel on that one clock
// edge, with no clock at which some channels show one bank and some the other.
// Both banks are always readable and writable; a write to the selected bank reaches the outputs on its
// edge, a write to the other bank waits for the MODE write. Bank 0 keeps the single bank's addresses
// (0x10 + c) and the reset MODE selects it, so software that knows one bank runs unchanged. Bank 1 sits at
// 0x40 + c, away from ERR, SEED, SHIFT and RXSTAT (0x20..0x2A); MODE at 0x0F, the free address just below bank 0.
// Cost: a second bank of 20 flip-flops a channel (180), the MODE flip-flop and a copy a channel (9), and
// 180 multiplexers; the outputs of the single bank were its flip-flops, these are one multiplexer
// after them.
//
// Register map (address, name, bits, field, width, access, reset, what it sets); the table is read by
// scripts/regmap.py, which writes the README's map from it and checks its addresses against the
// localparams A_* below. Access: RW read and write, R read only, W write only (reads 0).
//   0x00   CTRL           [0]        start      1   W   0     write 1: starts the training (a one-clock pulse; reads 0)
//                         [1]        prbs_load  1   W   0     write 1: loads the PRBS seed, restarts the checkers' hunt (pulse)
//                         [3:2]      prbs_mode  2   RW  0     0 PRBS7, 1 PRBS15, 2 (and 3) PRBS31
//                         [4]        tx_prbs    1   RW  0     1: the TX words come from the PRBS generators
//                         [5]        tx_train   1   RW  0     1: the TX words are the training word (for the far end's alignment)
//                         [6]        align      1   RW  0     1: the deserializers search the training word (a new search at each rise)
//                         [7]        rd_train   1   RW  1     1: a training started includes the read training (rtl/seq.sv); a CTRL write sets it from bit 7
//   0x01   STATUS         [0]        busy       1   R   0     training running
//                         [1]        done       1   R   0     the last training ended without error
//                         [7:4]      error      4   R   0     error code of the last training (rtl/seq.sv lists them)
//                         [10:8]     phase      3   R   0     phase of the training (rtl/seq.sv)
//                         [14:12]    lane       3   R   0     the lane being trimmed, or the lane that failed
//   0x02   ZQ             [6:0]      pu_code    7   R   80    trained pull-up ZQ code (the safe 40 ohm code before training)
//                         [14:8]     pd_code    7   R   80    trained pull-down ZQ code
//   0x03   LINK           [7:0]      lock       8   R   0     PRBS checker locked, a bit a lane
//                         [15:8]     aligned    8   R   0     deserializer aligned, a bit a lane
//   0x04+l TRIM[l]        [5:0]      trim_r     6   R   0     trained trim of lane l's rising-edge slicer ([4:0] |t|, [5] t < 0)
//                         [13:8]     trim_f     6   R   0     trained trim of lane l's falling-edge slicer
//   0x0F   MODE           [0]        chan_mode  1   RW  0     channel mode: 0 long (CHAN_LONG drives the outputs), 1 short (CHAN_SHORT)
//   0x10+c CHAN_LONG[c]   [5:0]      vref_code  6   RW  32    long channel: channel c's Vref DAC code (mid code: VDDQ (80 + 32) / 160 = 0.7 VDDQ)
//                         [13:8]     dly_code   6   RW  0     long channel: channel c's DQS delay code
//                         [18:16]    tap_pre    3   RW  0     long channel: pre-cursor de-emphasis, dB (0..6; 7 is taken as 6 by the alu)
//                         [22:20]    tap_post   3   RW  0     long channel: post-cursor de-emphasis, dB (0..6; 7 is taken as 6)
//                         [24]       drive_sel  1   RW  0     long channel: 0 40 ohm driver, 1 60 ohm
//                         [25]       odt_sel    1   RW  0     long channel: 0 60 ohm ODT, 1 40 ohm
//   0x20+l ERR[l]         [15:0]     errors     16  R   0     PRBS bit errors of lane l since lock (saturating)
//   0x28   SEED           [30:0]     prbs_seed  31  RW  0x7F  seed of the shared PRBS generator (lane l sends its sequence l bits late)
//   0x29   SHIFT          [4l+3:4l]  shift      4   R   0     word alignment of lane l's deserializer (rtl/des8to16.sv)
//   0x2A   RXSTAT         [7:0]      align_tmo  8   R   0     the alignment search found no training word in its time-out, a bit a lane
//                         [15:8]     lock_tmo   8   R   0     the PRBS checker did not lock in its time-out after a load, a bit a lane
//                         [16]       rx_slip    1   R   0     the RX word clock stopped or never ran (sticky; cleared by a rising edge of align)
//   0x2C   RDSTAT         [7:0]      rd_open    8   R   0     read training: the lane's delay window touches code 0 or 63 (its true edge lies outside), a bit a lane
//                         [15:8]     rd_fail    8   R   0     read training: the lane had no window (error 12 delay, 13 Vref), a bit a lane
//                         [23:16]    rv_open    8   R   0     read training: the lane's Vref window touches code 0 or 63, a bit a lane
//   0x38+l RDWID[l]       [5:0]      rd_wid     6   R   0     read training: lane l's delay window, last - first passing code
//                         [13:8]     rv_wid     6   R   0     read training: lane l's Vref window, last - first passing code
//   0x40+c CHAN_SHORT[c]  [5:0]      vref_code  6   RW  32    short channel: channel c's Vref DAC code
//                         [13:8]     dly_code   6   RW  0     short channel: channel c's DQS delay code
//                         [18:16]    tap_pre    3   RW  0     short channel: pre-cursor de-emphasis, dB
//                         [22:20]    tap_post   3   RW  0     short channel: post-cursor de-emphasis, dB
//                         [24]       drive_sel  1   RW  0     short channel: 0 40 ohm driver, 1 60 ohm
//                         [25]       odt_sel    1   RW  0     short channel: 0 60 ohm ODT, 1 40 ohm
// End of the register map. The R fields' reset values are those of the blocks that drive them (ZQ 80 is
// rtl/seq.sv's safe code). Reset values are safe: the long bank selected, Vref at its mid code in both
// banks, delay 0, no taps, 40 ohm, 60 ohm ODT, no pattern. rd_train resets to 1 so that a CTRL word that
// keeps the reset's value of bit 7 (a read-modify-write, or the word 0x81) trains the receiver too;
// every CTRL write sets each RW field, so a start written as 0x01 runs the training without it (the
// sequence before read training).
//
// The read training's write port (rd_we, rd_dly, rd_vref; rtl/seq.sv): on a clock with rd_we high the
// trained Vref and delay codes of lane l go into channel l's vref_code and dly_code (l = 0..LANES-1) of
// the bank that its copy of MODE selects at that clock, and every other field of those entries stays.
// A bus write to the same entry on the same clock is taken for its other fields, and the training's
// codes take precedence on these two: the codes the training reports done for are the ones that stay.
// RDSTAT at 0x2C and RDWID at 0x38 + l sit on free addresses away from the ones the bench reads as
// unmapped (0x2B, 0x30).
module regs #(
    parameter int unsigned NCH   = 9,
    parameter int unsigned LANES = 8
) (
    input  logic                 clk,
    input  logic                 rst_n,
    // register bus
    input  logic [7:0]           addr,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [31:0]          wdata,  // no field uses bit 31
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic                 we,
    output logic [31:0]          rdata,
    // per channel
    output logic [6*NCH-1:0]     vref_code,
    output logic [6*NCH-1:0]     dly_code,
    output logic [3*NCH-1:0]     tap_pre,
    output logic [3*NCH-1:0]     tap_post,
    output logic [NCH-1:0]       drive_sel,
    output logic [NCH-1:0]       odt_sel,
    // control
    output logic                 start,
    output logic                 prbs_load,
    output logic [1:0]           prbs_mode,
    output logic                 tx_prbs,
    output logic                 tx_train,
    output logic                 align,
    output logic [30:0]          prbs_seed,
    output logic                 rd_train,
    // the read training's write port and status (rtl/seq.sv), lane l at [6l+5:6l] and [l]
    input  logic                 rd_we,
    input  logic [6*LANES-1:0]   rd_dly,
    input  logic [6*LANES-1:0]   rd_vref,
    input  logic [LANES-1:0]     rd_open,
    input  logic [LANES-1:0]     rv_open,
    input  logic [LANES-1:0]     rd_fail,
    input  logic [6*LANES-1:0]   rd_wid,
    input  logic [6*LANES-1:0]   rv_wid,
    // status read-back
    input  logic                 busy,
    input  logic                 done,
    input  logic [3:0]           error,
    input  logic [2:0]           phase,
    input  logic [2:0]           lane,
    input  logic [6:0]           pu_code,
    input  logic [6:0]           pd_code,
    input  logic [6*LANES-1:0]   trim_r,
    input  logic [6*LANES-1:0]   trim_f,
    input  logic [LANES-1:0]     lock,
    input  logic [LANES-1:0]     aligned,
    input  logic [16*LANES-1:0]  errors,
    input  logic [4*LANES-1:0]   shifts,
    input  logic [LANES-1:0]     align_tmo,
    input  logic [LANES-1:0]     lock_tmo,
    input  logic                 rx_slip
);
  // addresses (the map above); an indexed register's is the base plus its lane or channel
  localparam logic [7:0] A_CTRL       = 8'h00;
  localparam logic [7:0] A_STATUS     = 8'h01;
  localparam logic [7:0] A_ZQ         = 8'h02;
  localparam logic [7:0] A_LINK       = 8'h03;
  localparam logic [7:0] A_TRIM       = 8'h04;
  localparam logic [7:0] A_MODE       = 8'h0F;
  localparam logic [7:0] A_CHAN_LONG  = 8'h10;
  localparam logic [7:0] A_ERR        = 8'h20;
  localparam logic [7:0] A_SEED       = 8'h28;
  localparam logic [7:0] A_SHIFT      = 8'h29;
  localparam logic [7:0] A_RXSTAT     = 8'h2A;
  localparam logic [7:0] A_RDSTAT     = 8'h2C;
  localparam logic [7:0] A_RDWID      = 8'h38;
  localparam logic [7:0] A_CHAN_SHORT = 8'h40;
  localparam logic [5:0] VREF_MID = 6'd32;
  // a bank entry, channel c at bits [20c+19:20c]: {odt_sel, drive_sel, tap_post, tap_pre, dly_code, vref_code}
  localparam int unsigned EW = 20;
  localparam logic [EW-1:0] ENTRY_RESET = {1'b0, 1'b0, 3'd0, 3'd0, 6'd0, VREF_MID};

  logic [EW*NCH-1:0] bank_long, bank_short, active;
  logic              chan_mode;
  logic [NCH-1:0]    mode_c;     // channel c's copy of MODE (below)

  // the bus's inputs, registered at the boundary (the header). we_q is reset (no write is taken in reset
  // or on the first edge after it); addr_q and wdata_q take none: they load on every edge, so they are
  // known before any we_q or rdata reads them (rdata is held in reset until the second clock edge after
  // the release of rst_n, rtl/rst_sync.sv), and a flip-flop with no reset drives the decodes harder.
  logic        we_q;
  logic [7:0]  addr_q;
  logic [31:0] wdata_q;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) we_q <= 1'b0;
    else we_q <= we;
  end
  always_ff @(posedge clk) begin
    addr_q  <= addr;
    wdata_q <= wdata;
  end

  // the fields of a CHAN write word as a bank entry, and an entry as the word it reads back
  /* verilator lint_off UNUSEDSIGNAL */
  function automatic logic [EW-1:0] entry_of(input logic [31:0] w);  // the word's gaps are unused
  /* verilator lint_on UNUSEDSIGNAL */
    return {w[25], w[24], w[22:20], w[18:16], w[13:8], w[5:0]};
  endfunction
  function automatic logic [31:0] word_of(input logic [EW-1:0] e);
    return {6'd0, e[19], e[18], 1'b0, e[17:15], 1'b0, e[14:12], 2'd0, e[11:6], 2'd0, e[5:0]};
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start      <= 1'b0;
      prbs_load  <= 1'b0;
      prbs_mode  <= 2'd0;
      tx_prbs    <= 1'b0;
      tx_train   <= 1'b0;
      align      <= 1'b0;
      rd_train   <= 1'b1;
      prbs_seed  <= 31'h7F;
      chan_mode  <= 1'b0;
      bank_long  <= {NCH{ENTRY_RESET}};
      bank_short <= {NCH{ENTRY_RESET}};
    end else begin
      start     <= we_q && addr_q == A_CTRL && wdata_q[0];
      prbs_load <= we_q && addr_q == A_CTRL && wdata_q[1];
      if (we_q && addr_q == A_CTRL) begin
        prbs_mode <= wdata_q[3:2];
        tx_prbs   <= wdata_q[4];
        tx_train  <= wdata_q[5];
        align     <= wdata_q[6];
        rd_train  <= wdata_q[7];
      end
      if (we_q && addr_q == A_SEED) prbs_seed <= wdata_q[30:0];
      if (we_q && addr_q == A_MODE) chan_mode <= wdata_q[0];
      for (int c = 0; c < int'(NCH); c++) begin
        if (we_q && addr_q == A_CHAN_LONG + 8'(c))  bank_long[EW*c+:EW]  <= entry_of(wdata_q);
        if (we_q && addr_q == A_CHAN_SHORT + 8'(c)) bank_short[EW*c+:EW] <= entry_of(wdata_q);
      end
      // the read training's write (after the bus's: its two fields take precedence on the same clock)
      for (int l = 0; l < int'(LANES); l++) begin
        if (rd_we && !mode_c[l]) begin
          bank_long[EW*l+:6]    <= rd_vref[6*l+:6];
          bank_long[EW*l+6+:6]  <= rd_dly[6*l+:6];
        end
        if (rd_we && mode_c[l]) begin
          bank_short[EW*l+:6]   <= rd_vref[6*l+:6];
          bank_short[EW*l+6+:6] <= rd_dly[6*l+:6];
        end
      end
    end
  end

  // the selected bank drives every channel's outputs (one multiplexer a bit), each channel's 20 steered
  // by a copy of MODE of its own (mode_c[c], a keep_reg each: synthesis would merge copies with one
  // input), loaded on the same edge as chan_mode from the same write, so that no one flip-flop drives
  // all 180 selects through a chain of buffers
  logic           wr_mode;
  assign wr_mode = we_q && addr_q == A_MODE;
  for (genvar c = 0; c < int'(NCH); c++) begin : g_mode
    keep_reg #(.W(1)) u_mode (.clk(clk), .rst_n(rst_n), .d(wr_mode ? wdata_q[0] : mode_c[c]), .q(mode_c[c]));
    assign active[EW*c+:EW] = mode_c[c] ? bank_short[EW*c+:EW] : bank_long[EW*c+:EW];
  end
  always_comb begin
    for (int c = 0; c < int'(NCH); c++) begin
      vref_code[6*c+:6] = active[EW*c+:6];
      dly_code[6*c+:6]  = active[EW*c+6+:6];
      tap_pre[3*c+:3]   = active[EW*c+12+:3];
      tap_post[3*c+:3]  = active[EW*c+15+:3];
      drive_sel[c]      = active[EW*c+18];
      odt_sel[c]        = active[EW*c+19];
    end
  end

  logic [31:0] rd;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rdata <= 32'd0;
    else rdata <= rd;
  end

  // The read: every mapped register's word ANDed with its address's decode, all ORed (the addresses are
  // distinct, so at most one term is nonzero): a flat AND-OR from addr_q, not a chain of choices.
  function automatic logic [31:0] at(input logic [7:0] a, input logic [7:0] here, input logic [31:0] w);
    return (a == here) ? w : 32'd0;
  endfunction
  always_comb begin
    rd = at(addr_q, A_CTRL, {24'd0, rd_train, align, tx_train, tx_prbs, prbs_mode, 2'd0})
       | at(addr_q, A_STATUS, {17'd0, lane, 1'b0, phase, error, 2'd0, done, busy})
       | at(addr_q, A_ZQ, {17'd0, pd_code, 1'b0, pu_code})
       | at(addr_q, A_LINK, {16'd0, 8'(aligned), 8'(lock)})
       | at(addr_q, A_MODE, {31'd0, chan_mode})
       | at(addr_q, A_SEED, {1'b0, prbs_seed})
       | at(addr_q, A_SHIFT, 32'(shifts))
       | at(addr_q, A_RXSTAT, {15'd0, rx_slip, 8'(lock_tmo), 8'(align_tmo)})
       | at(addr_q, A_RDSTAT, {8'd0, 8'(rv_open), 8'(rd_fail), 8'(rd_open)});
    for (int l = 0; l < int'(LANES); l++) begin
      rd = rd | at(addr_q, A_TRIM + 8'(l), {18'd0, trim_f[6*l+:6], 2'd0, trim_r[6*l+:6]})
              | at(addr_q, A_ERR + 8'(l), {16'd0, errors[16*l+:16]})
              | at(addr_q, A_RDWID + 8'(l), {18'd0, rv_wid[6*l+:6], 2'd0, rd_wid[6*l+:6]});
    end
    for (int c = 0; c < int'(NCH); c++) begin
      rd = rd | at(addr_q, A_CHAN_LONG + 8'(c), word_of(bank_long[EW*c+:EW]))
              | at(addr_q, A_CHAN_SHORT + 8'(c), word_of(bank_short[EW*c+:EW]));
    end
  end
endmodule
