// regs: the byte's register block. A write takes effect on the clock edge with `we` high; rdata is the
// register at `addr`, combinational (the bus samples it on the next edge). Unmapped addresses read 0 and
// ignore writes. Channel c is DQ c for c = 0..7 and DQS for c = 8; lane l is DQ l (0..7).
//
// Register map (address, field, width, access, reset):
//   0x00 CTRL     [0]     start       1  W   0      write 1: starts the training (a one-clock pulse; reads 0)
//                 [1]     prbs_load   1  W   0      write 1: loads the PRBS seed, restarts the checkers' hunt (pulse)
//                 [3:2]   prbs_mode   2  RW  0      0 PRBS7, 1 PRBS15, 2 (and 3) PRBS31
//                 [4]     tx_prbs     1  RW  0      1: the TX words come from the PRBS generators
//                 [5]     tx_train    1  RW  0      1: the TX words are the training word (for the far end's alignment)
//                 [6]     align       1  RW  0      1: the deserializers search the training word (a new search at each rise)
//   0x01 STATUS   [0]     busy        1  R   0      training running
//                 [1]     done        1  R   0      the last training ended without error
//                 [7:4]   error       4  R   0      error code of the last training (rtl/seq.sv lists them)
//                 [10:8]  phase       3  R   0      phase of the training (rtl/seq.sv)
//                 [14:12] lane        3  R   0      the lane being trimmed, or the lane that failed
//   0x02 ZQ       [6:0]   pu_code     7  R   80     trained pull-up ZQ code (the safe 40 ohm code before training)
//                 [14:8]  pd_code     7  R   80     trained pull-down ZQ code
//   0x03 LINK     [7:0]   lock        8  R   0      PRBS checker locked, a bit a lane
//                 [15:8]  aligned     8  R   0      deserializer aligned, a bit a lane
//   0x04+l TRIM l [5:0]   trim_r      6  R   0      trained trim of lane l's rising-edge slicer ([4:0] |t|, [5] t < 0)
//                 [13:8]  trim_f      6  R   0      trained trim of lane l's falling-edge slicer
//   0x10+c CHAN c [5:0]   vref_code   6  RW  32     Vref DAC code (mid code: VDDQ (80 + 32) / 160 = 0.7 VDDQ)
//                 [13:8]  dly_code    6  RW  0      DQS delay code
//                 [18:16] tap_pre     3  RW  0      pre-cursor de-emphasis, dB (0..6; 7 is taken as 6 by the alu)
//                 [22:20] tap_post    3  RW  0      post-cursor de-emphasis, dB
//                 [24]    drive_sel   1  RW  0      0: 40 ohm driver, 1: 60 ohm
//                 [25]    odt_sel     1  RW  0      0: 60 ohm ODT, 1: 40 ohm
//   0x20+l ERR l  [15:0]  errors      16 R   0      PRBS bit errors of lane l since lock (saturating)
//   0x28 SEED     [30:0]  prbs_seed   31 RW  0x7F   seed of the PRBS generators (lane l uses seed + l)
//   0x29 SHIFT    [4l+3:4l] shift     4  R   0      word alignment of lane l's deserializer (rtl/des8to16.sv)
// Reset values are safe: Vref at its mid code, delay 0, no taps, 40 ohm, 60 ohm ODT, no pattern.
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
    input  logic [4*LANES-1:0]   shifts
);
  localparam logic [5:0] VREF_MID = 6'd32;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start     <= 1'b0;
      prbs_load <= 1'b0;
      prbs_mode <= 2'd0;
      tx_prbs   <= 1'b0;
      tx_train  <= 1'b0;
      align     <= 1'b0;
      prbs_seed <= 31'h7F;
      for (int c = 0; c < int'(NCH); c++) begin
        vref_code[6*c+:6] <= VREF_MID;
        dly_code[6*c+:6]  <= 6'd0;
        tap_pre[3*c+:3]   <= 3'd0;
        tap_post[3*c+:3]  <= 3'd0;
        drive_sel[c]      <= 1'b0;
        odt_sel[c]        <= 1'b0;
      end
    end else begin
      start     <= we && addr == 8'h00 && wdata[0];
      prbs_load <= we && addr == 8'h00 && wdata[1];
      if (we && addr == 8'h00) begin
        prbs_mode <= wdata[3:2];
        tx_prbs   <= wdata[4];
        tx_train  <= wdata[5];
        align     <= wdata[6];
      end
      if (we && addr == 8'h28) prbs_seed <= wdata[30:0];
      for (int c = 0; c < int'(NCH); c++) begin
        if (we && addr == 8'h10 + 8'(c)) begin
          vref_code[6*c+:6] <= wdata[5:0];
          dly_code[6*c+:6]  <= wdata[13:8];
          tap_pre[3*c+:3]   <= wdata[18:16];
          tap_post[3*c+:3]  <= wdata[22:20];
          drive_sel[c]      <= wdata[24];
          odt_sel[c]        <= wdata[25];
        end
      end
    end
  end

  always_comb begin
    rdata = 32'd0;
    case (addr)
      8'h00:   rdata = {25'd0, align, tx_train, tx_prbs, prbs_mode, 2'd0};
      8'h01:   rdata = {17'd0, lane, 1'b0, phase, error, 2'd0, done, busy};
      8'h02:   rdata = {17'd0, pd_code, 1'b0, pu_code};
      8'h03:   rdata = {16'd0, 8'(aligned), 8'(lock)};
      8'h28:   rdata = {1'b0, prbs_seed};
      8'h29:   rdata = 32'(shifts);
      default: begin
        for (int l = 0; l < int'(LANES); l++) begin
          if (addr == 8'h04 + 8'(l)) rdata = {18'd0, trim_f[6*l+:6], 2'd0, trim_r[6*l+:6]};
          if (addr == 8'h20 + 8'(l)) rdata = {16'd0, errors[16*l+:16]};
        end
        for (int c = 0; c < int'(NCH); c++) begin
          if (addr == 8'h10 + 8'(c))
            rdata = {6'd0, odt_sel[c], drive_sel[c], 1'b0, tap_post[3*c+:3], 1'b0, tap_pre[3*c+:3],
                     2'd0, dly_code[6*c+:6], 2'd0, vref_code[6*c+:6]};
        end
      end
    endcase
  end
endmodule
