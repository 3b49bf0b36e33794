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
// loads only on the edges with ph = 1, so ck1_rx's registers read it half a word clock after it changes (and the simulation's order of a derived clock's edges
// cannot matter). The held shift reaches the ck2_rx side as one-hot selects, `sel`, loaded only on the
// edges with ph = 0, where ck1_rx rises, from `shift_oh`, the shift held one-hot on ck1_rx beside the
// binary `shift` (the status), changed with it (shift_oh itself changes just after such an edge, on
// ck1_rx's rise), so the path from shift_oh to sel has two ck2_rx periods (a multicycle path of 2, setup
// at the capture end, its hold on the launch's own edge: flow/byte_top.sdc). It is a register to a
// register with no logic between: ck1_rx is divided from ck2_rx inside the block and its leaves lag
// ck2_rx's by its divider and its own tree (about 650 ps at the slow corner after the tree in the run on
// 8faf405, of the 1,000 ps the two periods give), and sel's decode of the binary shift in that path missed
// setup by 49 ps there (16 flip-flops a lane more). `pre` loads on the same edges from the sel before them, so the one word that
// rx_word takes on the edge after a change of sel (ph = 1) mixes two shifts: the search below never
// decides on it, and shift changes only in a search. The choices below are AND-OR gates of registers
// with no arithmetic on the shift.
//
// The stream: on each ck2_rx edge the last four b words form 32 bits in time order, t = {w0, w1, w2, w3}
// (t[0] the oldest; w3 is a name only: the bits it would hold are taken from w2 into pre an edge
// earlier); b itself is only registered (w0), so that every path into rx_word starts at a register of
// this clock (b's port budget takes 40 % of the 500 ps). The word at
// shift k (0..15) is t[16-k +: 16]: shift 0 is w0 and w1, shift 15 ends 15 bits earlier. On each ck2_rx
// edge with ph = 1 rx_word takes the word at the held shift. Bit j takes w0[j-k-8] (j >= k + 8), or
// else the bit that lies in w1, w2 or w3 by then, `pre`[j], chosen on the edge before (ph = 0) from
// {w0, w1, w2}, which become w1, w2 and w3 (x, at index 16 - k + j). So rx_word takes an 8:1 AND-OR of
// w0 ORed with pre, and pre a 16:1 AND-OR of registers and of shift's decode.
//
// Latency: the b word that completes a word is w0 (k <= 7), taken on the second edge after its launch
// (1000 ps), or w1 (k >= 8), one edge later (1500 ps); from the word's first b word, 1500 to 2500 ps.
//
// Alignment: on a rising edge of `align` (in the ck1_rx domain) the search starts, one shift at a time
// with one comparator: rx_word, the word at the shift under test, is compared with the training word
// TRAIN, sent back to back by the far end (16'hE4B1, bit 0 first: eight ones, runs of at most three,
// and all sixteen of its rotations differ, so one shift matches), and the comparison is registered on
// ck1_rx (match_q, half a word clock after rx_word loads); the search reads it a word clock later. While
// `align` is high, each ck1_rx edge decides: a match adds one to `hits`, and ALIGN_HITS matches in a row
// take the shift (`aligned` = 1, held while `align` stays high and after it falls); a miss moves `shift`
// to the next one (modulo 16) and skips the next three decisions, since a new shift reaches sel on the
// next ck1_rx edge, pre on the one after, rx_word (the first word wholly of the new shift) half a word
// clock after that, and match_q on the next edge: no decision reads a word of two shifts. So a shift that
// does not match costs 4 ck1_rx clocks, and a search that starts with the training words on the link
// aligns within 15 x 4 + ALIGN_HITS = 64 decisions (the test starts at the shift the last search left). A new
// rising edge of `align` starts a new search. The shift covers both the bit offset within the 2 GHz
// words (0..7) and the half-word phase (which of two b words starts a word: +8), so the latency is the
// same on every link once aligned: the logic bench reads it at every shift (rx_latency_words).
// `align_timeout` goes high (sticky until the next search) when a search has run ALIGN_TIMEOUT ck1_rx
// clocks without being aligned (the far end sends no training word, or the strobe's data are wrong;
// 96 is above the 64 decisions and the edge that starts it, and below two sweeps of the 16 shifts); the
// search goes on, shift after shift. Cost against sixteen comparators beside the window (the design
// before): a comparator and a counter for about 40 flip-flops a lane (the comparisons' two registers, the
// encoded match, the candidate, w3), at up to 67 ck1_rx clocks from align to aligned in place of about 8.
//
// Resets: rst2_n (ck2_rx domain) resets rx_word, a port; rst1_n (ck1_rx domain) the search's control.
// The window (w0..w2), sel, pre and match_q take no reset (sel and pre load on every edge in reset,
// where the ph copies are 0, pre from sel's first value an edge later; match_q is read only while
// hunting, a clock after the search starts).
//
// Ports added to the Logic table of "bytepodslice: blocks and ports", and why: `ph` (the RX word clock's
// phase in the ck2_rx domain), the two resets, `align` (starts the search, from the training sequence),
// `aligned`, `shift` and `align_timeout` (status, and the bench's check of the shift found).
module des8to16 #(
    parameter logic [15:0] TRAIN         = 16'hE4B1,
    parameter int unsigned ALIGN_HITS    = 4,
    parameter int unsigned ALIGN_TIMEOUT = 96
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

  // ---- ck2_rx: the window, the shift as one-hot selects, pre and rx_word
  logic [7:0]  w0, w1, w2;
  logic [15:0] sel, pre, pre_next, word_next;
  logic [15:0] shift_oh;   // the held shift, one-hot (ck1_rx, the search below): bit k for shift k
  logic [23:0] x;
  assign x = {w0, w1, w2};

  // Three copies of ph, one for each group of loads (sel, 16; pre, 16; rx_word, 16), so that no one
  // driver steers every enable through a chain of buffers (one copy for sel and pre missed setup by
  // 25 ps at the slow corner after the clock tree in the flow's run on 757e087, a 500 ps path): each copy
  // takes ~ph on every edge, the value ph takes on that edge (ph toggles on every edge and is 0 in reset,
  // as each copy is), so each equals ph on every edge. A keep_reg each (rtl/keep_reg.sv): synthesis
  // would merge copies with one input.
  logic ph_sel, ph_pre, ph_word;
  keep_reg #(.W(1)) u_ph_sel  (.clk(ck2_rx), .rst_n(rst2_n), .d(~ph), .q(ph_sel));
  keep_reg #(.W(1)) u_ph_pre  (.clk(ck2_rx), .rst_n(rst2_n), .d(~ph), .q(ph_pre));
  keep_reg #(.W(1)) u_ph_word (.clk(ck2_rx), .rst_n(rst2_n), .d(~ph), .q(ph_word));

  // Word bit j at shift k is t[16-k+j] at the ph = 1 edge: w0[j-k-8] there (j >= k + 8), else the
  // bit of {w1, w2, w3} that was {w0, w1, w2}[16-k+j] (x) on the edge before (ph = 0), taken then into
  // pre[j] (0 where w0 gives the bit). So the ph = 0 edge takes a 16:1 AND-OR of the one-hot selects
  // with x, the ph = 1 edge an 8:1 one of sel with w0 ORed with pre: every term has a data bit of its own
  // (no OR of selects alone that synthesis could share between bits as a chain), no arithmetic on k,
  // and every path into pre and rx_word starts at a register of this clock.
  always_comb begin
    for (int j = 0; j < 16; j++) begin
      logic [15:0] tw, tp;   // the terms of bit j, one a shift
      for (int k = 0; k < 16; k++) begin
        tw[k] = (j >= k + 8) ? (sel[k] & w0[(j >= k + 8) ? j - k - 8 : 0]) : 1'b0;
        tp[k] = (j < k + 8) ? (sel[k] & x[(j < k + 8) ? 16 - k + j : 0]) : 1'b0;
      end
      word_next[j] = pre[j] | (|tw);
      pre_next[j]  = |tp;
    end
  end

  always_ff @(posedge ck2_rx) begin
    w0 <= b;
    w1 <= w0;
    w2 <= w1;
    if (!ph_sel) sel <= shift_oh;
    if (!ph_pre) pre <= pre_next;
  end

  always_ff @(posedge ck2_rx or negedge rst2_n) begin
    if (!rst2_n) rx_word <= 16'd0;
    else if (ph_word) rx_word <= word_next;
  end

  // ---- ck1_rx: the one comparison (rx_word against TRAIN, registered), and the search on it
  logic match_q;
  always_ff @(posedge ck1_rx) match_q <= (rx_word == TRAIN);

  logic          align_d, hunting;
  logic [1:0]    hold_n;   // decisions still to skip after a change of shift
  logic [HW-1:0] hits;
  logic [TW-1:0] age;

  always_ff @(posedge ck1_rx or negedge rst1_n) begin
    if (!rst1_n) begin
      aligned       <= 1'b0;
      shift         <= 4'd0;
      shift_oh      <= 16'd1;
      align_d       <= 1'b0;
      hunting       <= 1'b0;
      hold_n        <= 2'd0;
      hits          <= '0;
      age           <= '0;
      align_timeout <= 1'b0;
    end else begin
      align_d <= align;
      if (align && !align_d) begin
        hunting       <= 1'b1;
        aligned       <= 1'b0;
        hold_n        <= 2'd0;
        hits          <= '0;
        age           <= '0;
        align_timeout <= 1'b0;
      end else if (hunting && align) begin
        if (32'(age) + 1 >= ALIGN_TIMEOUT) align_timeout <= 1'b1;
        else age <= age + 1'b1;
        if (hold_n != 2'd0) begin
          hold_n <= hold_n - 2'd1;
        end else if (match_q) begin
          if (32'(hits) + 1 >= ALIGN_HITS) begin
            aligned <= 1'b1;
            hunting <= 1'b0;
          end
          hits <= hits + 1'b1;
        end else begin
          shift    <= shift + 4'd1;
          shift_oh <= {shift_oh[14:0], shift_oh[15]};   // shift + 1 modulo 16, as shift
          hits     <= '0;
          hold_n <= 2'd3;
        end
      end
    end
  end
endmodule
