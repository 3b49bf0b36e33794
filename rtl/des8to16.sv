// des8to16: the RX demultiplexer's b[7:0] (8 bits at 2 GHz) to rx_word[15:0] at the 1 GHz word clock,
// with a word alignment that makes the RX latency deterministic.
//
// Order: b[k] holds the bit of time slot k of its 2 GHz cycle (benches/lane.py, RX_ORDER: b0 first), and
// rx_word[0] is the first bit in time of the word, as prbs and ser16to8 number a word's bits.
//
// The stream: on each clk2 edge the last three b words and the one on the input form 32 bits in time
// order, s = {b, b(-1), b(-2), b(-3)} (s[0] the oldest). The word at shift k (0..15) is s[16-k +: 16]:
// shift 0 is the input and the word before it, shift 15 ends 15 bits earlier. On each clk2 edge with
// ph = 1 (the word clock high, about to fall) rx_word takes the word at the held shift, so the word
// clock's next rising edge reads it half a word clock later.
//
// Alignment: while `align` is high, the word at every shift of each ph = 1 edge is compared with the training
// word TRAIN, sent back to back by the far end (16'hE4B1, bit 0 first: eight ones, runs of at most three,
// and all sixteen of its rotations differ, so one shift matches). The shift that matches on ALIGN_HITS
// ph = 1 edges in a row is taken (`aligned` = 1) and held while `align` stays high and after it falls;
// a new rising edge of `align` starts a new search. The shift covers both the bit offset within the
// 2 GHz words (0..7) and the half-word phase (which of two b words starts a word: +8), so the latency,
// from a word's first b word to rx_word, is the same on every link once aligned: the logic bench reads
// it at every shift (rx_latency_words).
//
// In byte_top, b comes from the RX crossing (rtl/rx_cdc.sv), launched on clk2 like every input here.
//
// Ports added to the Logic table of "bytepodslice: blocks and ports", and why: `ph` (the word clock's phase in the
// clk2 domain, as in ser16to8), `align` (starts the search, from the training sequence), `aligned` and
// `shift` (status, and the bench's check of the shift found).
module des8to16 #(
    parameter logic [15:0] TRAIN      = 16'hE4B1,
    parameter int unsigned ALIGN_HITS = 4
) (
    input  logic        clk2,
    input  logic        rst_n,
    input  logic        ph,
    input  logic [7:0]  b,
    input  logic        align,
    output logic [15:0] rx_word,
    output logic        aligned,
    output logic [3:0]  shift
);
  localparam int unsigned HW = $clog2(ALIGN_HITS + 1);

  logic [7:0]  w0, w1, w2;
  logic [31:0] s;
  assign s = {b, w0, w1, w2};

  // The word at each shift compared with TRAIN on every edge, registered (hit_q, with the edge's ph in
  // hit_ph): the comparisons start at the crossing's read multiplexer, and with the choice of shift
  // behind them they did not fit one 500 ps clk2 period at the slow corner (docs/failures.md). The
  // search then decides one clk2 edge later on the registered hits of a ph = 1 edge: the same shift
  // index, since hit_q[k] is the word at shift k of that edge's window.
  logic [15:0] hit, hit_q;
  logic        hit_ph;
  always_comb begin
    for (int k = 15; k >= 0; k--) hit[k] = (s[16-k +: 16] == TRAIN);
  end

  // the shift whose registered hit is set (the lowest, if a line held several)
  logic [3:0]  hit_k;
  logic        any_hit;
  always_comb begin
    hit_k   = 4'd0;
    any_hit = 1'b0;
    for (int k = 15; k >= 0; k--) begin
      if (hit_q[k]) begin
        hit_k   = 4'(k);
        any_hit = 1'b1;
      end
    end
  end

  logic [15:0] word_at_shift;
  assign word_at_shift = s[5'd16 - {1'b0, shift} +: 16];

  logic          align_d, hunting;
  logic [3:0]    cand;
  logic [HW-1:0] hits;

  // data: the window, the registered comparisons and the candidate shift (read only once `hits` is
  // nonzero, which sets it) take no reset
  always_ff @(posedge clk2) begin
    hit_q <= hit;
    w0    <= b;
    w1    <= w0;
    w2    <= w1;
    if (hit_ph && hunting && align && any_hit && !(hit_k == cand && hits != '0)) cand <= hit_k;
  end

  always_ff @(posedge clk2 or negedge rst_n) begin
    if (!rst_n) begin
      rx_word <= 16'd0;
      aligned <= 1'b0;
      shift   <= 4'd0;
      align_d <= 1'b0;
      hunting <= 1'b0;
      hits    <= '0;
      hit_ph  <= 1'b0;
    end else begin
      hit_ph  <= ph;
      align_d <= align;
      if (ph) rx_word <= word_at_shift;
      if (align && !align_d) begin
        hunting <= 1'b1;
        aligned <= 1'b0;
        hits    <= '0;
      end else if (hit_ph) begin
        if (hunting && align) begin
          if (any_hit && hit_k == cand && hits != '0) begin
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
  end
endmodule
