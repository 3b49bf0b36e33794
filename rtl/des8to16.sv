// des8to16: the RX demultiplexer's b[7:0] (8 bits at 2 GHz, on ck2_rx) to rx_word[15:0] on the RX word
// clock ck1_rx (ck2_rx / 2), with a word alignment that makes the RX latency deterministic.
//
// Order: b[k] holds the bit of time slot k of its 2 GHz cycle (benches/lane.py, RX_ORDER: b0 first), and
// rx_word[0] is the first bit in time of the word, as prbs and ser16to8 number a word's bits.
//
// Clocks. ck2_rx is the demultiplexers' 2 GHz clock; ck1_rx is its divider's clock, ck2_rx halved (in
// byte_top, rtl/byte_top.sv); `ph` is the divider's data copy: ph = 1 at the ck2_rx edges where ck1_rx
// falls, ph = 0 where it rises. The shift window and rx_word are on ck2_rx; the alignment search is on
// ck1_rx. No ck2_rx register that a ck1_rx register reads changes on an edge where ck1_rx rises: rx_word
// and the registered comparisons hit_q load only on the edges with ph = 1, so ck1_rx's registers read
// them half a word clock after they change (and the simulation's order of a derived clock's edges
// cannot matter). The held shift reaches the ck2_rx side as one-hot selects: `sel` and `pre` (below) load
// only on the edges with ph = 0, where ck1_rx rises, both from the one-hot decode of `shift` as it stands
// there (shift itself changes just after such an edge, on ck1_rx's rise), so the path from shift to sel
// and pre has two ck2_rx periods (a multicycle path of 2, setup at the capture end, its hold on the
// launch's own edge: flow/byte_top.sdc), and the rx_word taken on the next edge (ph = 1) reads sel and
// pre of one and the same shift. The choices below are AND-OR gates with no arithmetic on the shift.
//
// The stream: on each ck2_rx edge the last four b words form 32 bits in time order, t = {w0, w1, w2, w3}
// (t[0] the oldest); b itself is only registered (w0), so that every path into rx_word and the
// comparisons starts at a register of this clock (b's port budget takes 40 % of the 500 ps). The word at
// shift k (0..15) is t[16-k +: 16]: shift 0 is w0 and w1, shift 15 ends 15 bits earlier. On each ck2_rx
// edge with ph = 1 rx_word takes the word at the held shift. Bit j takes w0[j-k-8] (j >= k + 8), or
// else the bit that lies in w1, w2 or w3 by then, `pre`[j], chosen on the edge before (ph = 0) from
// {w0, w1, w2}, which become w1, w2 and w3 (x, at index 16 - k + j). So rx_word takes an 8:1 AND-OR of
// w0 ORed with pre, and pre a 16:1 AND-OR of registers and of shift's decode.
//
// Latency: the b word that completes a word is w0 (k <= 7), taken on the second edge after its launch
// (1000 ps), or w1 (k >= 8), one edge later (1500 ps); from the word's first b word, 1500 to 2500 ps.
//
// Alignment: on a rising edge of `align` (in the ck1_rx domain) the search starts: on each ck1_rx edge
// while `align` is high, the word at every shift is compared with the training word TRAIN, sent back to
// back by the far end (16'hE4B1, bit 0 first: eight ones, runs of at most three, and all sixteen of its
// rotations differ, so one shift matches). The comparisons read registers only: at a ph = 1 edge the
// window t holds, at position 16 - k, the word that shift k takes then. The sixteen comparisons with
// TRAIN are registered on every edge (hit_e, of the window one edge older: at position 24 - k, or
// 8 - k for k <= 7, since TRAIN repeats every 16 bits) and taken into hit_q on the ph = 1 edge (the
// enable's fanout is not on the comparisons' path); ck1_rx's next rising edge, half a word clock later,
// registers the lowest shift that matched and whether any did (hit_k, any_hit: a priority encoder
// alone in that half clock), which the search reads a whole word clock later. The shift that matches on
// ALIGN_HITS ck1_rx edges in a row is taken (`aligned` = 1) and held while `align` stays high and after it
// falls; a new rising edge of `align` starts a new search. The shift covers both the bit offset within the
// 2 GHz words (0..7) and the half-word phase (which of two b words starts a word: +8), so the latency
// is the same on every link once aligned: the logic bench reads it at every shift (rx_latency_words).
// `align_timeout` goes high (sticky until the next search) when a search has run ALIGN_TIMEOUT ck1_rx
// clocks without a match (the far end sends no training word, or the strobe's data are wrong); the
// search goes on.
//
// Resets: rst2_n (ck2_rx domain) resets rx_word, a port; rst1_n (ck1_rx domain) the search's control.
// The window (w0..w3), sel, pre, hit_e, hit_q, hit_k, any_hit and the candidate shift (read only once `hits` is
// nonzero, which sets it) take no reset.
//
// Ports added to the Logic table of "bytepodslice: blocks and ports", and why: `ph` (the RX word clock's
// phase in the ck2_rx domain), the two resets, `align` (starts the search, from the training sequence),
// `aligned`, `shift` and `align_timeout` (status, and the bench's check of the shift found).
module des8to16 #(
    parameter logic [15:0] TRAIN         = 16'hE4B1,
    parameter int unsigned ALIGN_HITS    = 4,
    parameter int unsigned ALIGN_TIMEOUT = 64
) (
    input  logic        ck2_rx,
    input  logic        rst2_n,
    input  logic        ph,
    input  logic        ck1_rx,
    input  logic        rst1_n,
    input  logic [7:0]  b,
    input  logic        align,
    output logic [15:0] rx_word,
    output logic        aligned,
    output logic [3:0]  shift,
    output logic        align_timeout
);
  localparam int unsigned HW = $clog2(ALIGN_HITS + 1);
  localparam int unsigned TW = $clog2(ALIGN_TIMEOUT + 1);

  // ---- ck2_rx: the window, the shift as one-hot selects, pre, rx_word and the comparisons
  logic [7:0]  w0, w1, w2, w3;
  logic [15:0] sel, sel_next, pre, pre_next, word_next, hit, hit_e, hit_q;
  logic [23:0] x;
  logic [31:0] win;
  logic [3:0]  hit_k, enc_k;
  logic        any_hit, enc_any;
  assign x   = {w0, w1, w2};
  assign win = {w0, w1, w2, w3};

  // Three copies of ph, one for each group of 16 loads (pre, rx_word, hit_q), so that no one driver
  // steers 48 enables through a chain of buffers: each copy takes ~ph on every edge, the value ph takes
  // on that edge (ph toggles on every edge and is 0 in reset, as each copy is), so each equals ph on
  // every edge. A keep_reg each (rtl/keep_reg.sv): synthesis would merge copies with one input.
  logic ph_pre, ph_word, ph_hit;
  keep_reg #(.W(1)) u_ph_pre  (.clk(ck2_rx), .rst_n(rst2_n), .d(~ph), .q(ph_pre));
  keep_reg #(.W(1)) u_ph_word (.clk(ck2_rx), .rst_n(rst2_n), .d(~ph), .q(ph_word));
  keep_reg #(.W(1)) u_ph_hit  (.clk(ck2_rx), .rst_n(rst2_n), .d(~ph), .q(ph_hit));

  // Word bit j at shift k is t[16-k+j] at the ph = 1 edge: w0[j-k-8] there (j >= k + 8), else the
  // bit of {w1, w2, w3} that was {w0, w1, w2}[16-k+j] (x) on the edge before (ph = 0), taken then into
  // pre[j] (0 where w0 gives the bit). So the ph = 0 edge takes a 16:1 AND-OR of the one-hot decode of
  // shift (sel_next, the value sel takes on that edge) with x, the ph = 1 edge an 8:1 one of sel with w0
  // ORed with pre: every term has a data bit of its own (no OR of selects alone that synthesis could
  // share between bits as a chain), no arithmetic on k.
  assign sel_next = 16'd1 << shift;
  always_comb begin
    for (int j = 0; j < 16; j++) begin
      logic [15:0] tw, tp;   // the terms of bit j, one a shift
      for (int k = 0; k < 16; k++) begin
        tw[k] = (j >= k + 8) ? (sel[k] & w0[(j >= k + 8) ? j - k - 8 : 0]) : 1'b0;
        tp[k] = (j < k + 8) ? (sel_next[k] & x[(j < k + 8) ? 16 - k + j : 0]) : 1'b0;
      end
      word_next[j] = pre[j] | (|tw);
      pre_next[j]  = |tp;
    end
    // the comparisons on every edge, of the window as it stands one edge before a ph = 1 edge: there
    // the word that shift k takes at that ph = 1 edge lies at 24 - k (k >= 8), or 16 bits earlier at
    // 8 - k (k <= 7; TRAIN repeats every 16 bits)
    for (int k = 0; k < 16; k++) hit[k] = (win[((k < 8) ? 8 - k : 24 - k) +: 16] == TRAIN);
    // the shift whose registered comparison matched (the lowest, if a line held several)
    enc_k   = 4'd0;
    enc_any = 1'b0;
    for (int k = 15; k >= 0; k--) begin
      if (hit_q[k]) begin
        enc_k   = 4'(k);
        enc_any = 1'b1;
      end
    end
  end

  always_ff @(posedge ck2_rx) begin
    w0  <= b;
    w1  <= w0;
    w2  <= w1;
    w3  <= w2;
    hit_e <= hit;
    if (!ph_pre) begin
      sel <= sel_next;
      pre <= pre_next;
    end
    if (ph_hit) hit_q <= hit_e;
  end

  always_ff @(posedge ck2_rx or negedge rst2_n) begin
    if (!rst2_n) rx_word <= 16'd0;
    else if (ph_word) rx_word <= word_next;
  end

  // ---- ck1_rx: the match encoded (hit_k, any_hit), and the search on it
  always_ff @(posedge ck1_rx) begin
    hit_k   <= enc_k;
    any_hit <= enc_any;
  end

  logic          align_d, hunting, same;
  logic [3:0]    cand;
  logic [HW-1:0] hits;
  logic [TW-1:0] age;
  assign same = any_hit && hit_k == cand && hits != '0;

  always_ff @(posedge ck1_rx) begin
    if (hunting && align && any_hit && !same) cand <= hit_k;
  end

  always_ff @(posedge ck1_rx or negedge rst1_n) begin
    if (!rst1_n) begin
      aligned       <= 1'b0;
      shift         <= 4'd0;
      align_d       <= 1'b0;
      hunting       <= 1'b0;
      hits          <= '0;
      age           <= '0;
      align_timeout <= 1'b0;
    end else begin
      align_d <= align;
      if (align && !align_d) begin
        hunting       <= 1'b1;
        aligned       <= 1'b0;
        hits          <= '0;
        age           <= '0;
        align_timeout <= 1'b0;
      end else if (hunting && align) begin
        if (32'(age) + 1 >= ALIGN_TIMEOUT) align_timeout <= 1'b1;
        else age <= age + 1'b1;
        if (same) begin
          if (32'(hits) + 1 >= ALIGN_HITS) begin
            shift   <= hit_k;
            aligned <= 1'b1;
            hunting <= 1'b0;
          end
          hits <= hits + 1'b1;
        end else if (any_hit) begin
          hits <= HW'(1);
          if (ALIGN_HITS <= 1) begin
            shift   <= hit_k;
            aligned <= 1'b1;
            hunting <= 1'b0;
          end
        end else begin
          hits <= '0;
        end
      end
    end
  end
endmodule
