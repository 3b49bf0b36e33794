// alu: ZQ codes and tap settings to the driver's and the ODT's slice enables (combinational).
//
// Ports. pu_code, pd_code: the 7-bit ZQ codes (units = code / 4 full slices; the ZQ replica is
// calibrated so that the code as it is gives 40 ohm). drive_sel: 0 = 40 ohm, 1 = 60 ohm (two thirds
// of each code, rounded to the nearest code: (2 C + 1) / 3, so 80 -> 53). tap_pre, tap_post: the
// pre- and post-cursor de-emphasis setting in dB, 0..6 (7 maps to 6). odt_sel: 0 = 60 ohm ODT,
// 1 = 40 ohm ODT; the ODT code is the pull-up code scaled as the drive setting is (two thirds of it
// for 60 ohm), put on the plain hybrid code. Outputs: the 18-bit side codes pu_en, pd_en (slice group
// k on the pull-up / pull-down side), sel_pre, sel_post (group k takes the inverted pre / post
// cursor; one select a group serves both sides) and odt_en.
//
// Slice groups (the hybrid code of the driver): group 0, 1, 2 are a quarter, a half and one full
// slice (1, 2, 4 quarter units), groups 3..17 two full slices each (8 quarter units). The plain
// hybrid code of a 7-bit code C enables groups 0..2 on the bits of C mod 8 and the first C >> 3 of
// groups 3..17; with both taps at 0 the ALU gives exactly that on both sides.
//
// The tap rule. With a share f of a side's enabled units on the inverted post cursor the driver's
// taps are (1 - f) : -f and the peak-to-peak de-emphasis is 20 log10(1 / (1 - 2 f)) (spice/tx_drv.sp),
// so the setting N dB asks for f_N = (1 - 10^(-N/20)) / 2 on each side: 0, 5.4, 10.3, 14.6, 18.5,
// 21.9, 24.9 % for N = 0..6 (F10 below: f_N in 1/1024). Whole two-slice groups alone give f in steps
// of 10 % of the 20 units at code 80 (1.9, 4.3, 7.8 dB measured), and the pull-up and pull-down codes
// differ after ZQ while one sel_post a group serves both sides. The binary groups fill the steps:
//   1. Pre tap: g whole groups, g = round(f_pre * Cp / 8) (from the pull-up code), enabled on both
//      sides with sel_pre (the pre tap is not filled finer: the long channel's pre cursor is small).
//   2. Per side (C = Cp or Cd at the drive setting): the post target p = f_N C and the main target
//      q = C - p - 8 g, in quarter units. A post group set is P = 8 k + x, a main set M = 8 j + y,
//      with x the binary groups on the post cursor and y the binary groups on the main cursor. The
//      binary groups' selects m (3 bits, shared by both sides) split them: x is a subset of m and y
//      of not m. For a given m the candidates are the nearest P of that form at or below p and above
//      it, and the same for M: four (P, M) a side.
//   3. Each candidate's errors eP = P - p and eM = M - q (in 1/16 quarter units, floored) give the
//      de-emphasis error P - f (P + M) = (1 - f) eP - f eM and the impedance error (P + M) - C =
//      eP + eM (quarter units). Its cost is max(|A_N eP - B_N eM|, 4 |eP + eM|), A_N / 4 and B_N / 4
//      being (1 - f_N) w_N and f_N w_N with w_N = 3.474 / (1 - 2 f_N): the de-emphasis slope
//      (20 / ln 10) 2 / (1 - 2 f) dB per unit of f, over a 0.5 dB aim, against a 10 % aim on the
//      impedance; both errors are then in the same measure, a share of their aim times C.
//   4. For each m, each side takes its pair with the least cost among those whose own groups fit
//      (k + g + j <= 15), the first in the order P low/high, M low/high on a tie. The sides' costs are then
//      weighted by the other side's code (w_pu = cost_pu Cd, w_pd = cost_pd Cp: each side's cost over its
//      own C, times Cp Cd), and the m taken is the one with the least max(w_pu, w_pd), the lower m on a tie,
//      among those whose two pairs fit together in the 15 full groups: max(k_pu, k_pd) + g + max(j_pu, j_pd)
//      <= 15. The two sides' choices are independent but for that fit, so this is the least max over all 16
//      pairs of an m wherever the fit does not bind. If no m fits (not met for any code pair and setting 4 or 6 from 0 to
//      127, tests/test_alu.py and the same rule in Python), the plain hybrid code of each side is given with
//      no tap.
//   5. Layout of groups 3..17: first max(k_pu, k_pd) post groups (sel_post; pu_en on the first k_pu,
//      pd_en on the first k_pd), then the g pre groups (sel_pre, both sides), then max(j_pu, j_pd)
//      main groups (pu_en on the first j_pu, pd_en on the first j_pd); a group enabled on one side
//      only is a leg of that side alone. Groups 0..2: pu_en / pd_en on the bits of x | y of each side,
//      sel_post on the bits of m that some side enables.
// Over every code pair from 40 to 127 on one side with the other within 5 codes, at every post
// setting and the 40 ohm drive setting, the rule's de-emphasis (from its enables) is within 0.43 dB
// of its setting and its enabled units within 8.5 % of the code on each side (worst at pull-down code 47 with
// pull-up 42: 3 dB and 6 dB; a scratch loop over tests/test_alu.py's Python statement of the rule at commit
// 6eb727a). tests/test_alu.py checks the RTL bit for bit against that statement and the bounds 0.5 dB and 10 %.
// Combinational; the sequencer registers its outputs. Each side's cost is computed once for each m and pair (32 a
// side, from 16 products of a tap weight and an error), then a least of four a side, 16 weights and a least of
// eight over m. Size: 23358 generic gates after yosys (read_slang, synth -top alu -flatten; 226 s, 130 of them in
// abc) at commit 6eb727a; the first version, one chain of 128 compare steps over 256 recomputed weights, kept abc
// busy for more than 10 minutes and was not finished.
module alu (
    input  logic [6:0]  pu_code,
    input  logic [6:0]  pd_code,
    input  logic        drive_sel,
    input  logic [2:0]  tap_pre,
    input  logic [2:0]  tap_post,
    input  logic        odt_sel,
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

  function automatic logic [4:0] wb(input logic [2:0] n);
    case (n)
      3'd0:    wb = 5'd0;
      3'd1:    wb = 5'd1;
      3'd2:    wb = 5'd2;
      3'd3:    wb = 5'd3;
      3'd4:    wb = 5'd4;
      3'd5:    wb = 5'd5;
      default: wb = 5'd7;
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

  // Lattice of values 8 k + s with s a subset of mask: the greatest at or below t and the least above
  // it, t in 1/1024 quarter units (floor(t) = 8 b + r).
  /* verilator lint_off UNUSEDSIGNAL */  // the fraction of t
  function automatic logic [7:0] lat_lo(input logic [16:0] t, input logic [2:0] mask);
    logic [6:0] ti;
    logic [2:0] s_best;
    ti = t[16:10];
    s_best = 3'd0;
    for (int s = 0; s < 8; s++)
      if (((3'(s) & ~mask) == 3'd0) && (3'(s) <= ti[2:0])) s_best = 3'(s);
    lat_lo = {1'b0, ti[6:3], s_best};
  endfunction

  function automatic logic [7:0] lat_hi(input logic [16:0] t, input logic [2:0] mask);
    logic [6:0] ti;
    logic [3:0] s_best;
    ti = t[16:10];
    s_best = 4'd8;
    for (int s = 7; s >= 0; s--)
      if (((3'(s) & ~mask) == 3'd0) && (3'(s) > ti[2:0])) s_best = 4'(s);
    lat_hi = {1'b0, ti[6:3], 3'b000} + {4'b0, s_best};
  endfunction
  /* verilator lint_on UNUSEDSIGNAL */

  // Error of a lattice value v against the target t, in 1/16 quarter units, floored: (1024 v - t) >> 6.
  function automatic logic signed [12:0] err16(input logic [7:0] v, input logic [17:0] t);
    logic signed [19:0] d;
    d = $signed({2'b0, v, 10'b0}) - $signed({2'b0, t});
    err16 = 13'(d >>> 6);
  endfunction

  logic [2:0]  npost, npre;
  logic [6:0]  cp, cd, codt;
  logic [3:0]  g;
  logic [17:0] tp_pu, tq_pu, tp_pd, tq_pd;

  // 1, 2: settings, pre groups and the per-side targets (1/1024 quarter units; main clamped at zero)
  always_comb begin
    logic [19:0] pre_u;
    logic [16:0] main_pu, main_pd;
    npost = (tap_post == 3'd7) ? 3'd6 : tap_post;
    npre  = (tap_pre == 3'd7) ? 3'd6 : tap_pre;
    cp    = drive_sel ? two_thirds(pu_code) : pu_code;
    cd    = drive_sel ? two_thirds(pd_code) : pd_code;
    codt  = odt_sel ? pu_code : two_thirds(pu_code);
    pre_u = {12'b0, f10(npre)} * {13'b0, cp} + 20'd4096;   // round(f_pre Cp / 8) = (f10 Cp + 4096) >> 13
    g     = 4'(pre_u >> 13);
    tp_pu   = {10'b0, f10(npost)} * {11'b0, cp};
    tp_pd   = {10'b0, f10(npost)} * {11'b0, cd};
    main_pu = 17'({cp, 10'b0}) - 17'(tp_pu) - 17'({g, 13'b0});
    main_pd = 17'({cd, 10'b0}) - 17'(tp_pd) - 17'({g, 13'b0});
    tq_pu   = ({1'b0, cp, 10'b0} < 18'(tp_pu) + 18'({g, 13'b0})) ? 18'd0 : {1'b0, main_pu};
    tq_pd   = ({1'b0, cd, 10'b0} < 18'(tp_pd) + 18'({g, 13'b0})) ? 18'd0 : {1'b0, main_pd};
  end

  // 3, 4: per binary select m and side, the lattice values below and above the targets (index [m][i]: i = 0 below,
  // 1 above), each of the four pairs' cost (pair index 2 a + b: P below / above, M below / above), and the least
  // pair by the key {pair does not fit in 15 full groups, cost}, the lower index winning a tie.
  logic [7:0]  pv_pu[8][2], mv_pu[8][2], pv_pd[8][2], mv_pd[8][2];
  logic [1:0]  ps_pu[8], ps_pd[8];
  logic [12:0] cb_pu[8], cb_pd[8];
  logic        mf_pu[8], mf_pd[8];

  function automatic logic [12:0] absv(input logic signed [12:0] v);
    absv = (v < 0) ? 13'(-v) : 13'(v);
  endfunction

  always_comb begin
    logic signed [8:0]  ep[2], em[2];
    logic signed [12:0] ae[2], be[2], d, z;
    logic [12:0] cd_, cz_;
    logic [13:0] kx, kb;
    for (int m = 0; m < 8; m++) begin
      pv_pu[m][0] = lat_lo(tp_pu[16:0], 3'(m));
      pv_pu[m][1] = lat_hi(tp_pu[16:0], 3'(m));
      mv_pu[m][0] = lat_lo(tq_pu[16:0], ~3'(m));
      mv_pu[m][1] = lat_hi(tq_pu[16:0], ~3'(m));
      pv_pd[m][0] = lat_lo(tp_pd[16:0], 3'(m));
      pv_pd[m][1] = lat_hi(tp_pd[16:0], 3'(m));
      mv_pd[m][0] = lat_lo(tq_pd[16:0], ~3'(m));
      mv_pd[m][1] = lat_hi(tq_pd[16:0], ~3'(m));
      // pull-up side
      for (int i = 0; i < 2; i++) begin
        ep[i] = 9'(err16(pv_pu[m][i], tp_pu));     // within +-8 quarter units: 9 bits in 1/16
        em[i] = 9'(err16(mv_pu[m][i], tq_pu));
        ae[i] = ep[i] * $signed({1'b0, wa(npost)});
        be[i] = em[i] * $signed({1'b0, wb(npost)});
      end
      kb = '1;
      ps_pu[m] = 2'd0;
      for (int x = 0; x < 4; x++) begin
        d   = ae[x >> 1] - be[x & 1];
        z   = (13'(ep[x >> 1]) + 13'(em[x & 1])) <<< 2;
        cd_ = absv(d);
        cz_ = absv(z);
        kx  = {(5'(pv_pu[m][x >> 1] >> 3) + 5'(g) + 5'(mv_pu[m][x & 1] >> 3) > 5'd15), ((cd_ > cz_) ? cd_ : cz_)};
        if (x == 0 || kx < kb) begin
          kb = kx;
          ps_pu[m] = 2'(x);
        end
      end
      mf_pu[m] = kb[13];
      cb_pu[m] = kb[12:0];
      // pull-down side
      for (int i = 0; i < 2; i++) begin
        ep[i] = 9'(err16(pv_pd[m][i], tp_pd));
        em[i] = 9'(err16(mv_pd[m][i], tq_pd));
        ae[i] = ep[i] * $signed({1'b0, wa(npost)});
        be[i] = em[i] * $signed({1'b0, wb(npost)});
      end
      kb = '1;
      ps_pd[m] = 2'd0;
      for (int x = 0; x < 4; x++) begin
        d   = ae[x >> 1] - be[x & 1];
        z   = (13'(ep[x >> 1]) + 13'(em[x & 1])) <<< 2;
        cd_ = absv(d);
        cz_ = absv(z);
        kx  = {(5'(pv_pd[m][x >> 1] >> 3) + 5'(g) + 5'(mv_pd[m][x & 1] >> 3) > 5'd15), ((cd_ > cz_) ? cd_ : cz_)};
        if (x == 0 || kx < kb) begin
          kb = kx;
          ps_pd[m] = 2'(x);
        end
      end
      mf_pd[m] = kb[13];
      cb_pd[m] = kb[12:0];
    end
  end

  // 4 (continued): per m the joint key {the sides' pairs do not fit together, max(cost_pu Cd, cost_pd Cp)}, and
  // the least over m, the lower m winning a tie.
  logic [2:0]  best_m;
  logic        found;

  always_comb begin
    logic [19:0] jk, best_k;
    logic [18:0] wu, wd;
    logic [4:0]  k_pu, k_pd, j_pu, j_pd, kmax, jmax;
    best_k = '1;
    best_m = 3'd0;
    for (int m = 0; m < 8; m++) begin
      wu   = {6'b0, cb_pu[m]} * {12'b0, cd};
      wd   = {6'b0, cb_pd[m]} * {12'b0, cp};
      k_pu = 5'(pv_pu[m][ps_pu[m][1]] >> 3);
      j_pu = 5'(mv_pu[m][ps_pu[m][0]] >> 3);
      k_pd = 5'(pv_pd[m][ps_pd[m][1]] >> 3);
      j_pd = 5'(mv_pd[m][ps_pd[m][0]] >> 3);
      kmax = (k_pu > k_pd) ? k_pu : k_pd;
      jmax = (j_pu > j_pd) ? j_pu : j_pd;
      jk = {(mf_pu[m] | mf_pd[m] | (kmax + 5'(g) + jmax > 5'd15)), ((wu > wd) ? wu : wd)};
      if (m == 0 || jk < best_k) begin
        best_k = jk;
        best_m = 3'(m);
      end
    end
    found = !best_k[19];
  end

  // 5: layout
  always_comb begin
    logic [7:0] b_p_pu, b_m_pu, b_p_pd, b_m_pd;
    logic [4:0] kmax, k_pu, k_pd, j_pu, j_pd, idx;
    idx    = '0;
    b_p_pu = pv_pu[best_m][ps_pu[best_m][1]];
    b_m_pu = mv_pu[best_m][ps_pu[best_m][0]];
    b_p_pd = pv_pd[best_m][ps_pd[best_m][1]];
    b_m_pd = mv_pd[best_m][ps_pd[best_m][0]];
    k_pu = 5'(b_p_pu >> 3);
    j_pu = 5'(b_m_pu >> 3);
    k_pd = 5'(b_p_pd >> 3);
    j_pd = 5'(b_m_pd >> 3);
    kmax = (k_pu > k_pd) ? k_pu : k_pd;
    pu_en    = '0;
    pd_en    = '0;
    sel_pre  = '0;
    sel_post = '0;
    if (found) begin
      pu_en[2:0] = b_p_pu[2:0] | b_m_pu[2:0];
      pd_en[2:0] = b_p_pd[2:0] | b_m_pd[2:0];
      sel_post[2:0] = best_m & (pu_en[2:0] | pd_en[2:0]);
      for (int i = 0; i < 15; i++) begin
        idx = 5'(i);
        if (idx < kmax) begin
          sel_post[3+i] = 1'b1;
          pu_en[3+i]    = (idx < k_pu);
          pd_en[3+i]    = (idx < k_pd);
        end else if (idx < kmax + 5'(g)) begin
          sel_pre[3+i] = 1'b1;
          pu_en[3+i]   = 1'b1;
          pd_en[3+i]   = 1'b1;
        end else begin
          pu_en[3+i] = (idx - kmax - 5'(g) < j_pu);
          pd_en[3+i] = (idx - kmax - 5'(g) < j_pd);
        end
      end
    end else begin
      pu_en = hybrid(cp);
      pd_en = hybrid(cd);
    end
    odt_en = hybrid(codt);
  end

endmodule
