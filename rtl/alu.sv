// alu: ZQ codes and tap settings to the driver's and the ODT's slice enables, one result at a time
// (clocked; the sequencer shares one alu over its channels, rtl/seq.sv).
//
// Ports. start: on a clock with start = 1 the inputs are taken into the input registers and a run
// begins (a run in progress is dropped). pu_code, pd_code: the 7-bit ZQ codes (units = code / 4 full
// slices; the ZQ replica is calibrated so that the code as it is gives 40 ohm). drive_sel: 0 = 40 ohm,
// 1 = 60 ohm (two thirds of each code, rounded to the nearest code: (2 C + 1) / 3, so 80 -> 53).
// tap_pre, tap_post: the pre- and post-cursor de-emphasis setting in dB, 0..6 (7 maps to 6). odt_sel:
// 0 = 60 ohm ODT, 1 = 40 ohm ODT; the ODT code is the pull-up code scaled as the drive setting is (two
// thirds of it for 60 ohm), put on the plain hybrid code. Outputs, registered and held from one run's
// end to the next's: the 18-bit side codes pu_en, pd_en (slice group k on the pull-up / pull-down
// side), sel_pre, sel_post (group k takes the inverted pre / post cursor; one select a group serves
// both sides) and odt_en; done is 1 for the one clock after the outputs took a run's result, busy is 1
// from start to that clock; taken shows the input registers (the inputs of the run in progress or of
// the last one), against which the sequencer tells whether a result is still that of its settings.
//
// Slice groups (the hybrid code of the driver): group 0, 1, 2 are a quarter, a half and one full
// slice (1, 2, 4 quarter units), groups 3..17 two full slices each (8 quarter units). The plain
// hybrid code of a 7-bit code C enables groups 0..2 on the bits of C mod 8 and the first C >> 3 of
// groups 3..17; with both taps at 0 the ALU gives exactly that on both sides.
//
// The tap rule (logic/alu_model.py states it in Python; tests/test_alu.py checks this RTL bit for bit
// against it). With a share f of a side's enabled units on the inverted post cursor the driver's taps
// are (1 - f) : -f and the peak-to-peak de-emphasis is 20 log10(1 / (1 - 2 f)) (spice/tx_drv.sp), so
// the setting N dB asks for f_N = (1 - 10^(-N/20)) / 2 of each side: 0, 5.4, 10.3, 14.6, 18.5, 21.9,
// 24.9 % for N = 0..6 (F10 below: f_N in 1/1024); the pre tap the same with its own setting. Whole
// two-slice groups alone give f in steps of 10 % of the 20 units at code 80 (1.9, 4.3, 7.8 dB
// measured), and the pull-up and pull-down codes differ after ZQ while one select a group serves both
// sides. The binary groups fill the post tap's steps:
//   1. Pre tap, per side (C = Cp or Cd, the side's code at the drive setting): g whole groups, of
//      g0 = floor(f_pre C / 8) and g0 + 1 the one whose de-emphasis 20 log10(1 / (1 - 16 g / C)) is
//      nearer the setting in dB (g0 + 1 where 1024 (C - 16 g0) (C - 16 g0 - 16) > T2 C^2, T2 = 1024
//      10^(-N/10); a table of thresholds on C below), capped so that the pre and post targets stay 2 quarter units below half the side's
//      units (8 g + f_post C <= C / 2 - 2; g = 0 where that is negative). Each side's pre share follows
//      its own code; the pre tap is not filled finer (the long channel's pre cursor is small), so its
//      share is within a group of f_pre C.
//   2. Per side: the post target p = f_post C and the main target q = C - p - 8 g (clamped at 0), in
//      quarter units. A post group set is P = 8 k + x, a main set M = 8 j + y, with x the binary groups
//      on the post cursor and y the binary groups on the main cursor. The binary groups' selects m
//      (3 bits, shared by both sides) split them: x is a subset of m and y of not m. For a given m the
//      candidates are the nearest P of that form at or below p and above it, and the same for M: four
//      (P, M) a side.
//   3. Each candidate's errors eP = P - p and eM = M - q (in 1/16 quarter units, floored) give the
//      de-emphasis error P - f (P + M) = (1 - f) eP - f eM and the impedance error (P + M) - C =
//      eP + eM (quarter units). Its cost is max(|A_N eP - B_N eM|, 4 |eP + eM|), A_N / 4 and B_N / 4
//      being (1 - f_N) w_N and f_N w_N with w_N = 3.474 / (1 - 2 f_N): the de-emphasis slope
//      (20 / ln 10) 2 / (1 - 2 f) dB per unit of f, over a 0.5 dB aim, against a 10 % aim on the
//      impedance; both errors are then in the same measure, a share of their aim times C.
//   4. For each m, each side takes its pair with the least cost among those that fit (k + g + j <= 15)
//      and keep the taps below half the side (P + 8 g < M, unless P + 8 g = 0), the first in the order
//      P low/high, M low/high on a tie. The sides' costs are then weighted by the other side's code
//      (w_pu = cost_pu Cd, w_pd = cost_pd Cp: each side's cost over its own C, times Cp Cd), and the m
//      taken is the one with the least max(w_pu, w_pd), the lower m on a tie, among those whose two
//      pairs fit together in the 15 full groups: max(k_pu, k_pd) + max(g_pu, g_pd) + max(j_pu, j_pd)
//      <= 15. If no m fits, the plain hybrid code of each side is given with no tap (not met for any
//      code pair 0..127 at any setting 0..6 of either tap: a scratch loop over logic/alu_model.py at
//      commit 10fe602, whose rule this is; tests/test_alu.py checks it at six pairs of settings).
//   5. Layout of groups 3..17: first max(k_pu, k_pd) post groups (sel_post; pu_en on the first k_pu,
//      pd_en on the first k_pd), then max(g_pu, g_pd) pre groups (sel_pre; pu_en on the first g_pu,
//      pd_en on the first g_pd), then max(j_pu, j_pd) main groups (pu_en on the first j_pu, pd_en on
//      the first j_pd); a group enabled on one side only is a leg of that side alone. Groups 0..2:
//      pu_en / pd_en on the bits of x | y of each side, sel_post on the bits of m that some side
//      enables.
// With tap_pre = 0 (g = 0 on both sides; the half rule of step 4 then changes no result) the enables
// are those of the rule before each side took its own pre share, for every code pair 0..127
// (tests/test_alu.py keeps that rule as its reference: every post setting at 40 ohm, post 0, 3 and 6
// at 60 ohm, where the drive setting changes only the codes the rule is given). Bounds, from
// tests/test_alu.py over every code pair 40..127 with the other side within 5 codes, every pre and
// post setting, the 40 ohm drive setting: the post de-emphasis within 0.5 dB of its setting and the
// enabled units within 10 % of the code on each side (0.43 dB and 8.5 % at pull-down 47, pull-up 42);
// where the cap does not bind, the pre tap's units within 5 quarter units of f_pre C (4.5 at 5 dB,
// pull-down 57) and its de-emphasis within 4.0 dB of its setting (3.9 dB at 6 dB pre, 3 dB post,
// pull-up 46, pull-down 51: 2 groups, 16 of the side's 47 units, where 12.7 of 51 are asked for);
// the pre and post shares together stay below half
// of each side's units (tests/test_alu.py on every code pair 0..127 at six pairs of settings; every
// setting pair in the scratch loop above).
//
// Sequence of a run, one step every N clocks (tick = the last clock of a step):
//   S_PRE      from the input registers: the pull-up side's Cp, g and targets p, q, the ODT code and
//              the post setting into the run registers;
//   S_SIDE     for m = 0..7, three steps each: the pull-up side's least pair for m into the side
//              registers (ph 0; at m = 0 the pull-down side's Cd, g, p and q into the run registers
//              as well), the pull-down side's least pair and the pull-up side's weighted cost
//              cost_pu Cd (ph 1), then the joint key against the best so far (ph 2; the first m is
//              taken as it is);
//   S_LAY      the layout of the best m (or the plain code) into the output registers; done follows.
// A run is 1 + 26 N clocks from start to done. Every register here but the step's clock counter cc and
// done loads only on a tick (the input registers, m and ph on start), and a step lasts N clocks, so every
// path from one of them to another has N clocks: set_multicycle_path -setup N / -hold N - 1 from the alu's
// registers i_*, r_*, s_*, b_*, stage, m, ph, pu_en, pd_en, sel_pre, sel_post, odt_en to the same set
// (rtl/seq.sv's header gives the instance names). The paths from cc (the tick) and into the input
// registers from the ports are one clock. N = 5 (parameter MC; rtl/seq.sv's header says why).
//
// Structure, for size at the same steps: each unit serves every step that needs it, and no path is
// made deeper for it.
//   - One pre datapath (a two-thirds scaler, the pre-group count and cap, the main target), used for
//     the pull-up side in S_PRE and for the pull-down side in the first S_SIDE step, which reads only
//     the pull-up side's run registers.
//   - One 12 x 7-bit multiplier: f_post C for the pre datapath (S_PRE and m = 0's ph 0, where it is
//     otherwise idle), cost_pu Cd in ph 1 (into s_cost_pu) and cost_pd Cp in ph 2; its operands are
//     chosen by ph alone (ph is 0 from the start clock on). A cost is at most 3584 (below): 12 bits.
//   - One side evaluator for both sides (as before), in unsigned magnitudes: the lattice values'
//     errors from the targets' floors and fractions (no wide subtraction), one product of the
//     fraction a target shared by its two lattice values, and each pair's sign known for all but one
//     term (four absolute values in place of eight); the least of the four keys from six comparisons
//     side by side, so that no comparison waits for another's choice.
//   - The joint key compared with the best's as max(a, b) < c = (a < c) and (b < c), the two
//     comparisons beside the max; the layout as thermometer codes.
// Depth (OpenSTA, SS RVT NLDM libraries, ideal 1 GHz clock, 5 % derate, the alu alone after yosys
// read_slang, synth -flatten, dfflibmap and abc -D 1000 on the ASAP7 RVT SS libraries, unbuffered, the
// multicycle above): the longest multicycle path is the pull-up side's pre datapath into r_tq_pu,
// 3.17 ns, where the same run on this file before these changes (commit 9de4558) read 3.38 ns, ph to the
// side registers through the side evaluator (48 gates); the side evaluator's own longest path is now
// shorter than that. The longest one-clock path, from cc (the tick) into a load enable, is 7 gates as
// before, its delay that of the tick's unbuffered fan-out, which the flow's buffering mends. The runs
// (clean clones of commits 802cf07 and 9de4558) and the cell counts: docs/design.md, "ZQ calibration,
// the ALU and the driver after ZQ".
module alu #(
    parameter int unsigned MC = 5     // clocks a step (the multicycle factor N)
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [6:0]  pu_code,
    input  logic [6:0]  pd_code,
    input  logic        drive_sel,
    input  logic [2:0]  tap_pre,
    input  logic [2:0]  tap_post,
    input  logic        odt_sel,
    output logic        busy,
    output logic        done,
    output logic [21:0] taken,      // the run's inputs: {pu_code, pd_code, drive_sel, odt_sel, tap_pre, tap_post}
    output logic [17:0] pu_en,
    output logic [17:0] pd_en,
    output logic [17:0] sel_pre,
    output logic [17:0] sel_post,
    output logic [17:0] odt_en
);

  // f_N in 1/1024 for N = 0..6: round(1024 (1 - 10^(-N/20)) / 2).
  function automatic logic [7:0] f10(input logic [2:0] n);
    case (n)
      3'd0:    f10 = 8'd0;
      3'd1:    f10 = 8'd56;
      3'd2:    f10 = 8'd105;
      3'd3:    f10 = 8'd150;
      3'd4:    f10 = 8'd189;
      3'd5:    f10 = 8'd224;
      default: f10 = 8'd255;
    endcase
  endfunction

  // Cost weights A_N = round(4 w_N (1 - f_N)), B_N = round(4 w_N f_N), w_N = 3.474 / (1 - 2 f_N).
  function automatic logic [4:0] wa(input logic [2:0] n);
    case (n)
      3'd0:    wa = 5'd14;
      3'd1:    wa = 5'd15;
      3'd2:    wa = 5'd16;
      3'd3:    wa = 5'd17;
      3'd4:    wa = 5'd18;
      3'd5:    wa = 5'd19;
      default: wa = 5'd21;
    endcase
  endfunction

  function automatic logic [2:0] wb(input logic [2:0] n);   // B_N <= 7: three bits
    case (n)
      3'd0:    wb = 3'd0;
      3'd1:    wb = 3'd1;
      3'd2:    wb = 3'd2;
      3'd3:    wb = 3'd3;
      3'd4:    wb = 3'd4;
      3'd5:    wb = 3'd5;
      default: wb = 3'd7;
    endcase
  endfunction

  // Two thirds of a code, rounded to the nearest: (2 c + 1) / 3, as (x * 171) >> 9 (exact for x < 256).
  /* verilator lint_off UNUSEDSIGNAL */  // the low bits of the product
  function automatic logic [6:0] two_thirds(input logic [6:0] c);
    logic [7:0]  x;
    logic [15:0] y;
    x = {c, 1'b0} + 8'd1;
    y = {8'b0, x} * 16'd171;
    two_thirds = y[15:9];
  endfunction
  /* verilator lint_on UNUSEDSIGNAL */

  // The plain hybrid side code of a 7-bit code.
  function automatic logic [17:0] hybrid(input logic [6:0] c);
    logic [17:0] v;
    v = '0;
    v[2:0] = c[2:0];
    for (int i = 0; i < 15; i++) v[3+i] = (4'(i) < c[6:3]);
    hybrid = v;
  endfunction

  // Lattice of values 8 k + s with s a subset of mask, against a target t with floor(t / 1024) = 8 b + r:
  // the greatest at or below t is 8 b + s_lo, s_lo the greatest subset s <= r (0 is one), and the least
  // above it 8 b + s_hi, s_hi the least subset s > r, or 8 (the next eight's 0) where there is none.
  function automatic logic [2:0] sub_lo(input logic [2:0] r, input logic [2:0] mask);
    sub_lo = 3'd0;
    for (int s = 0; s < 8; s++)
      if (((3'(s) & ~mask) == 3'd0) && (3'(s) <= r)) sub_lo = 3'(s);
  endfunction

  function automatic logic [3:0] sub_hi(input logic [2:0] r, input logic [2:0] mask);
    sub_hi = 4'd8;
    for (int s = 7; s >= 0; s--)
      if (((3'(s) & ~mask) == 3'd0) && (3'(s) > r)) sub_hi = 4'(s);
  endfunction

  localparam int unsigned CCW = (MC > 1) ? $clog2(MC) : 1;
  typedef enum logic [1:0] {S_IDLE, S_PRE, S_SIDE, S_LAY} stage_t;

  stage_t          stage;
  logic [CCW-1:0]  cc;        // clock of the step
  logic            tick;      // the step's last clock
  logic [2:0]      m;         // binary-group select under test
  logic [1:0]      ph;        // 0 pull-up side, 1 pull-down side, 2 joint key

  // input registers
  logic [6:0]  i_pu, i_pd;
  logic        i_ds, i_os;
  logic [2:0]  i_pre, i_post;
  // run registers: the pull-up side's and the ODT's (S_PRE), the pull-down side's (m = 0, ph 0)
  logic [6:0]  r_cp, r_cd, r_codt;
  logic [2:0]  r_npost;
  logic [3:0]  r_g_pu, r_g_pd;
  // The targets as the side evaluator reads them: {floor(t / 1024), ceil((t mod 1024) / 64)}, t the
  // target in 1/1024 quarter units; the post target f_post C < 32 quarter units (255 x 127 < 2^15), the
  // main target < 128 (1024 x 127 < 2^17).
  logic [9:0]  r_tp_pu, r_tp_pd;
  logic [11:0] r_tq_pu, r_tq_pd;
  // side registers: the least pair of each side for the m under test; s_cost_pu holds the pull-up
  // side's cost from ph 0 and its weighted cost cost_pu Cd from ph 1. A cost is at most
  // 21 x 128 + 7 x 128 = 3584 (|eP|, |eM| <= 128 sixteenths, A_N <= 21, B_N <= 7; 4 |eP + eM| <= 1024):
  // 12 bits, and a weighted cost at most 3584 x 127 < 2^19.
  logic        s_bad_pu, s_bad_pd;
  logic [18:0] s_cost_pu;
  logic [11:0] s_cost_pd;
  logic [7:0]  s_p_pu, s_m_pu, s_p_pd, s_m_pd;
  // best so far over m
  logic [19:0] b_key;
  logic [2:0]  b_m;
  logic [7:0]  b_p_pu, b_m_pu, b_p_pd, b_m_pd;

  assign tick = (stage != S_IDLE) && (32'(cc) + 1 >= MC);

  // One side's run values from its code, for one side at a time (the pull-up side, with the ODT code,
  // in S_PRE; the pull-down side in the first S_SIDE step, m = 0 and ph 0, which reads only the pull-up
  // side's run registers): one two-thirds scaler and one f_post C multiplier in place of one a side.
  // Pre groups (step 1): the count nearest the setting in dB, g0 + 1 where 1024 (C - 16 g0) (C - 16 g0 - 16)
  // > T2 C^2, is a step function of C for each setting N: the number of the thresholds below at or under C.
  // The thresholds are the least codes at which that count steps up (from the formula over every code 0..127;
  // logic/alu_model.py pre_nearest states it, tests/test_alu.py checks these outputs against it), and within
  // each range of g0 the choice of g0 + 1 holds from its threshold to the range's end.
  function automatic logic [3:0] pre_near(input logic [6:0] c, input logic [2:0] n);
    case (n)
      3'd0:    pre_near = 4'd0;
      3'd1:    pre_near = 4'(c >= 7'd78);
      3'd2:    pre_near = 4'(c >= 7'd44) + 4'(c >= 7'd119);
      3'd3:    pre_near = 4'(c >= 7'd33) + 4'(c >= 7'd84);
      3'd4:    pre_near = 4'(c >= 7'd27) + 4'(c >= 7'd68) + 4'(c >= 7'd110);
      3'd5:    pre_near = 4'(c >= 7'd24) + 4'(c >= 7'd58) + 4'(c >= 7'd93);
      default: pre_near = 4'(c >= 7'd22) + 4'(c >= 7'd51) + 4'(c >= 7'd82) + 4'(c >= 7'd114);
    endcase
  endfunction

  // the ceiling of a target's fraction in 1/64: 0..16
  function automatic logic [4:0] cfrac(input logic [9:0] f);
    cfrac = {1'b0, f[9:6]} + 5'(f[5:0] != 6'd0);
  endfunction

  // The one multiplier, 12 x 7 bits: f_post C of the side being made in S_PRE and in the first S_SIDE
  // step (where it is idle otherwise), cost_pu Cd in ph 1 and cost_pd Cp in ph 2.
  logic        x_pd;            // the pull-down side's values are being made
  logic [2:0]  n_post, n_pre;
  logic [6:0]  n_c, n_codt;
  logic [3:0]  n_g;
  logic [9:0]  n_tp;
  logic [11:0] n_tq;
  logic [18:0] mul;
  always_comb begin
    logic [11:0] ma;
    logic [6:0]  mb;
    if (ph[0]) begin                    // ph 1 (ph is 0 from the start clock to the first ph 1)
      ma = s_cost_pu[11:0];
      mb = r_cd;
    end else if (ph[1]) begin           // ph 2
      ma = s_cost_pd;
      mb = r_cp;
    end else begin
      ma = {4'b0, f10(n_post)};
      mb = n_c;
    end
    mul = {7'b0, ma} * {12'b0, mb};
  end

  always_comb begin
    logic [6:0] x, x23;
    x_pd   = (stage == S_SIDE);
    n_post = (i_post == 3'd7) ? 3'd6 : i_post;
    n_pre  = (i_pre == 3'd7) ? 3'd6 : i_pre;
    x      = x_pd ? i_pd : i_pu;
    x23    = two_thirds(x);
    n_c    = i_ds ? x23 : x;
    n_codt = i_os ? i_pu : x23;         // taken in S_PRE only, where x is the pull-up code
  end

  always_comb begin
    logic [3:0]         g, cap;
    logic signed [17:0] room;
    logic [17:0]        used;
    logic [14:0]        tp;
    logic [16:0]        tq;
    tp     = mul[14:0];                 // f_post C (the multiplier's inputs outside ph 1 and 2)
    // the cap: 8 g + f_post C <= C / 2 - 2, g = 0 where that is negative
    room   = $signed({2'b0, n_c, 9'b0}) - $signed({3'b0, tp}) - 18'sd2048;
    cap    = (room < 0) ? 4'd0 : 4'(room >>> 13);
    g      = pre_near(n_c, n_pre);
    n_g    = (g < cap) ? g : cap;
    // the main target q = C - p - 8 g, clamped at 0
    used   = {3'b0, tp} + {1'b0, n_g, 13'b0};
    tq     = ({1'b0, n_c, 10'b0} < used) ? 17'd0 : 17'({1'b0, n_c, 10'b0} - used);
    n_tp   = {tp[14:10], cfrac(tp[9:0])};
    n_tq   = {tq[16:10], cfrac(tq[9:0])};
  end

  // S_SIDE, ph 0 and 1: one side's least pair for m, by the key {misfit, cost}, the lower pair index
  // winning a tie (pair index 2 a + b: P below / above, M below / above).
  // In magnitudes, all unsigned: with t = 1024 (8 b + r) + f (f < 1024) and the lattice values
  // 8 b + s_lo <= t / 1024 < 8 b + s_hi, the floored errors floor((1024 v - t) / 64) are
  // eP_lo = -E0 and eP_hi = E1 with E0 = 16 (r - s_lo) + ceil(f / 64), E1 = 16 (s_hi - r) - ceil(f / 64)
  // (0..128 each, no wide subtraction), the same for M (F0, F1); the weighted errors A E (A0, A1) and
  // B F (B0, B1) share the product of ceil(f / 64). Each pair's sign is then known but for one term:
  //   pair 0 (lo, lo): |A eP - B eM| = |B0 - A0|, 4 |eP + eM| = 4 (E0 + F0)
  //   pair 1 (lo, hi): A0 + B1,                   4 |F1 - E0|
  //   pair 2 (hi, lo): A1 + B0,                   4 |E1 - F0|
  //   pair 3 (hi, hi): |A1 - B1|,                 4 (E1 + F1)
  // (four absolute values in place of eight; every cost <= 21 x 128 + 7 x 128 = 3584: twelve bits).
  function automatic logic [11:0] absd(input logic [11:0] x, input logic [11:0] y);
    logic [12:0] dif;
    dif  = {1'b0, x} - {1'b0, y};
    absd = dif[12] ? 12'(-dif) : dif[11:0];
  endfunction

  function automatic logic [7:0] absd8(input logic [7:0] x, input logic [7:0] y);
    logic [8:0] dif;
    dif   = {1'b0, x} - {1'b0, y};
    absd8 = dif[8] ? 8'(-dif) : dif[7:0];
  endfunction

  function automatic logic [11:0] max12(input logic [11:0] x, input logic [11:0] y);
    max12 = (x > y) ? x : y;
  endfunction

  logic        e_bad;
  logic [11:0] e_cost;
  logic [7:0]  e_p, e_m;
  always_comb begin
    logic [6:0]  tp, tq;             // floor(t / 1024) of the targets
    logic [3:0]  g;
    logic [4:0]  ka;
    logic [2:0]  kb3;
    logic [4:0]  cp_, cq_;
    logic [2:0]  slp, slm;           // s_lo
    logic [3:0]  shp, shm;           // s_hi
    logic [2:0]  dlp, dlm;           // r - s_lo: 0..7
    logic [3:0]  dhp, dhm;           // s_hi - r: 1..8
    logic [7:0]  pv[2], mv[2];
    logic [7:0]  e0, e1, f0, f1;     // E0, E1, F0, F1: 0..128
    logic [11:0] a0, a1, b0, b1;     // A0, A1 <= 2688; B0, B1 <= 896
    logic [9:0]  fa;                 // ceil(f_P / 64) A: 0..336
    logic [6:0]  fb;                 // ceil(f_M / 64) B: 0..112
    logic [11:0] cst[4];
    logic [8:0]  taps;
    logic [12:0] kx[4];
    logic        lt10, lt20, lt30, lt21, lt31, lt32;
    logic [1:0]  w;
    tp  = ph[0] ? {2'b0, r_tp_pd[9:5]} : {2'b0, r_tp_pu[9:5]};
    tq  = ph[0] ? r_tq_pd[11:5] : r_tq_pu[11:5];
    g   = ph[0] ? r_g_pd : r_g_pu;
    cp_ = ph[0] ? r_tp_pd[4:0] : r_tp_pu[4:0];
    cq_ = ph[0] ? r_tq_pd[4:0] : r_tq_pu[4:0];
    ka  = wa(r_npost);
    kb3 = wb(r_npost);
    slp = sub_lo(tp[2:0], m);
    shp = sub_hi(tp[2:0], m);
    slm = sub_lo(tq[2:0], ~m);
    shm = sub_hi(tq[2:0], ~m);
    pv[0] = {1'b0, tp[6:3], slp};
    pv[1] = {1'b0, tp[6:3], 3'b000} + {4'b0, shp};
    mv[0] = {1'b0, tq[6:3], slm};
    mv[1] = {1'b0, tq[6:3], 3'b000} + {4'b0, shm};
    dlp = tp[2:0] - slp;
    dhp = shp - {1'b0, tp[2:0]};
    dlm = tq[2:0] - slm;
    dhm = shm - {1'b0, tq[2:0]};
    e0  = {1'b0, dlp, 4'b0000} + {3'b0, cp_};
    e1  = {dhp, 4'b0000} - {3'b0, cp_};
    f0  = {1'b0, dlm, 4'b0000} + {3'b0, cq_};
    f1  = {dhm, 4'b0000} - {3'b0, cq_};
    fa  = 10'(cp_ * ka);
    fb  = 7'(cq_ * kb3);
    a0  = {8'(dlp * ka), 4'b0000} + {2'b0, fa};
    a1  = {8'(dhp * ka), 4'b0000} - {2'b0, fa};
    b0  = {1'b0, 7'(dlm * kb3), 4'b0000} + {5'b0, fb};
    b1  = {1'b0, 7'(dhm * kb3), 4'b0000} - {5'b0, fb};
    cst[0] = max12(absd(b0, a0), {1'b0, 9'({1'b0, e0} + {1'b0, f0}), 2'b00});
    cst[1] = max12(a0 + b1, {2'b0, absd8(f1, e0), 2'b00});
    cst[2] = max12(a1 + b0, {2'b0, absd8(e1, f0), 2'b00});
    cst[3] = max12(absd(a1, b1), {1'b0, 9'({1'b0, e1} + {1'b0, f1}), 2'b00});
    for (int x = 0; x < 4; x++) begin
      taps = {1'b0, pv[x >> 1]} + {2'b0, g, 3'b000};
      kx[x] = {(5'(pv[x >> 1] >> 3) + 5'(g) + 5'(mv[x & 1] >> 3) > 5'd15)
               || ((taps >= {1'b0, mv[x & 1]}) && (taps != 9'd0)), cst[x]};
    end
    // the least key, the lower index on a tie, from the six comparisons side by side (no comparison
    // waits for another's choice): pair i wins where it is below every earlier pair and not above any
    // later one
    lt10 = kx[1] < kx[0];
    lt20 = kx[2] < kx[0];
    lt30 = kx[3] < kx[0];
    lt21 = kx[2] < kx[1];
    lt31 = kx[3] < kx[1];
    lt32 = kx[3] < kx[2];
    if (!lt10 && !lt20 && !lt30)      w = 2'd0;
    else if (lt10 && !lt21 && !lt31)  w = 2'd1;
    else if (lt20 && lt21 && !lt32)   w = 2'd2;
    else                              w = 2'd3;
    e_p    = pv[w[1]];
    e_m    = mv[w[0]];
    e_bad  = kx[w][12];
    e_cost = kx[w][11:0];
  end

  // S_SIDE, ph 1 and 2: one multiplier weights the sides' costs, cost_pu Cd in ph 1 (into s_cost_pu)
  // and cost_pd Cp in ph 2; ph 2's joint key is {the sides' pairs do not fit together,
  // max(cost_pu Cd, cost_pd Cp)}.
  logic [19:0] j_key;
  logic        j_less;      // j_key < b_key
  always_comb begin
    logic [4:0]  kmax, gmax, jmax;
    logic [18:0] wu, wd;
    logic        mis;
    wu   = s_cost_pu;
    wd   = mul;
    kmax = (s_p_pu > s_p_pd) ? 5'(s_p_pu >> 3) : 5'(s_p_pd >> 3);
    jmax = (s_m_pu > s_m_pd) ? 5'(s_m_pu >> 3) : 5'(s_m_pd >> 3);
    gmax = (r_g_pu > r_g_pd) ? 5'(r_g_pu) : 5'(r_g_pd);
    mis   = s_bad_pu | s_bad_pd | (kmax + gmax + jmax > 5'd15);
    j_key = {mis, ((wu > wd) ? wu : wd)};
    // max(wu, wd) < b below both compared with the best's cost at once, not after the max
    j_less = (mis == b_key[19]) ? ((wu < b_key[18:0]) && (wd < b_key[18:0])) : b_key[19];
  end
  // S_LAY: the layout (step 5) of the best m, or the plain code where no m fits. Groups 3..17 as
  // thermometer codes (bit i of th(n) is i < n): the post groups th(kmax), the pre groups th(kmax + gmax)
  // past them, and a side's legs th(k) among the post groups, th(kmax + g) past th(kmax), and
  // th(kmax + gmax + j) past th(kmax + gmax) (at most 4 + 7 + 16 = 27 groups: five bits).
  function automatic logic [14:0] th(input logic [4:0] n);
    for (int i = 0; i < 15; i++) th[i] = (5'(i) < n);
  endfunction

  logic [17:0] l_pu, l_pd, l_pre, l_post;
  always_comb begin
    logic [4:0]  kmax, gmax, k_pu, k_pd, g_pu, g_pd, j_pu, j_pd;
    logic [14:0] t_post, t_tap;
    k_pu = 5'(b_p_pu >> 3);
    j_pu = 5'(b_m_pu >> 3);
    k_pd = 5'(b_p_pd >> 3);
    j_pd = 5'(b_m_pd >> 3);
    g_pu = 5'(r_g_pu);
    g_pd = 5'(r_g_pd);
    kmax = (k_pu > k_pd) ? k_pu : k_pd;
    gmax = (g_pu > g_pd) ? g_pu : g_pd;
    t_post = th(kmax);
    t_tap  = th(kmax + gmax);
    if (!b_key[19]) begin
      l_pu[2:0]   = b_p_pu[2:0] | b_m_pu[2:0];
      l_pd[2:0]   = b_p_pd[2:0] | b_m_pd[2:0];
      l_post[2:0] = b_m & (l_pu[2:0] | l_pd[2:0]);
      l_pre[2:0]  = 3'b000;
      l_post[17:3] = t_post;
      l_pre[17:3]  = t_tap & ~t_post;
      l_pu[17:3]   = th(k_pu) | (th(kmax + g_pu) & ~t_post) | (th(kmax + gmax + j_pu) & ~t_tap);
      l_pd[17:3]   = th(k_pd) | (th(kmax + g_pd) & ~t_post) | (th(kmax + gmax + j_pd) & ~t_tap);
    end else begin
      l_pu   = hybrid(r_cp);
      l_pd   = hybrid(r_cd);
      l_pre  = '0;
      l_post = '0;
    end
  end

  assign busy  = (stage != S_IDLE);
  assign taken = {i_pu, i_pd, i_ds, i_os, i_pre, i_post};

  // Control state (the stage, the step's clock, m, ph and done) takes the asynchronous reset; the data
  // registers (the input, run, side and best registers and the outputs) take none: each is loaded
  // before it is read (the input registers on start, the run registers at S_PRE's tick before S_SIDE,
  // the side registers at ph 0 and 1 before ph 2 reads them, the best ones at m = 0's ph 2 before any
  // comparison with them and before S_LAY, the outputs at S_LAY before done), and the sequencer takes
  // the outputs and `taken` only on a done (rtl/seq.sv: the mission registers load on a_load, which
  // follows a done).
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stage <= S_IDLE;
      cc    <= '0;
      m     <= 3'd0;
      ph    <= 2'd0;
      done  <= 1'b0;
    end else begin
      done <= 1'b0;
      cc   <= tick ? '0 : ((stage != S_IDLE) ? cc + 1'b1 : '0);
      if (start) begin
        stage  <= S_PRE;
        cc     <= '0;
        m      <= 3'd0;
        ph     <= 2'd0;
      end else if (tick) begin
        case (stage)
          S_PRE:   stage <= S_SIDE;
          S_SIDE: begin
            if (ph == 2'd0) begin
              ph <= 2'd1;
            end else if (ph == 2'd1) begin
              ph <= 2'd2;
            end else begin
              ph <= 2'd0;
              m  <= m + 3'd1;
              if (m == 3'd7) stage <= S_LAY;
            end
          end
          S_LAY: begin
            done     <= 1'b1;
            stage    <= S_IDLE;
          end
          default: stage <= S_IDLE;
        endcase
      end
    end
  end

  always_ff @(posedge clk) begin
    if (start) begin
      i_pu   <= pu_code;
      i_pd   <= pd_code;
      i_ds   <= drive_sel;
      i_os   <= odt_sel;
      i_pre  <= tap_pre;
      i_post <= tap_post;
    end else if (tick) begin
      case (stage)
        S_PRE: begin
          r_cp    <= n_c;
          r_codt  <= n_codt;
          r_npost <= n_post;
          r_g_pu  <= n_g;
          r_tp_pu <= n_tp;
          r_tq_pu <= n_tq;
        end
        S_SIDE: begin
          if (ph == 2'd0) begin
            {s_bad_pu, s_cost_pu, s_p_pu, s_m_pu} <= {e_bad, 7'b0, e_cost, e_p, e_m};
            if (m == 3'd0) begin
              r_cd    <= n_c;
              r_g_pd  <= n_g;
              r_tp_pd <= n_tp;
              r_tq_pd <= n_tq;
            end
          end else if (ph == 2'd1) begin
            {s_bad_pd, s_cost_pd, s_p_pd, s_m_pd} <= {e_bad, e_cost, e_p, e_m};
            s_cost_pu <= mul;
          end else if (m == 3'd0 || j_less) begin
            b_key  <= j_key;
            b_m    <= m;
            b_p_pu <= s_p_pu;
            b_m_pu <= s_m_pu;
            b_p_pd <= s_p_pd;
            b_m_pd <= s_m_pd;
          end
        end
        S_LAY: begin
          pu_en    <= l_pu;
          pd_en    <= l_pd;
          sel_pre  <= l_pre;
          sel_post <= l_post;
          odt_en   <= hybrid(r_codt);
        end
        default: ;
      endcase
    end
  end

endmodule
