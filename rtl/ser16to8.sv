// ser16to8: the TX word (16 bits at the 1 GHz word clock) to the 8:1 tree's d[7:0] (8 bits at 2 GHz).
//
// Order: the low half goes first. On the 2 GHz edge at which the word clock rises (ph = 0) d takes
// tx_word[7:0] and `high` takes tx_word[15:8]; on the next edge (ph = 1, the middle of the word) d takes
// `high`. The 8:1 tree sends d0 first, then d1 .. d7 within each 2 GHz cycle (benches/lane.py, D_SLOT:
// d_i leaves in slot i of the 500 ps word), so the pad sends tx_word[0], tx_word[1], .. tx_word[15]: bit
// 0 of the word is the first in time (the order in which prbs writes its words).
//
// Clocks: clk2 is the 2 GHz clock; the 1 GHz word clock is the state of the divider that halves clk2
// (in byte_top, ph is the divider's data copy ph_d, in step with the register that drives clk1: ph = 0
// at a clk2 edge is the edge at which clk1 rises). A word launched on a rising edge of the word clock is
// taken on the clk2 edge with ph = 0 one word clock later, the word clock's next rising edge: the paths
// from the word clock's registers and from the tx_word port into `d` and `high` have two clk2 periods
// (a multicycle path of 2 clk2 periods, setup, with its hold on the edge of the launch). What justifies
// it: `high` loads only on edges with ph = 0, and `d` takes tx_word only on those edges (on ph = 1 it
// takes `high`); ph is the register ph_d of byte_top, which is 0 exactly at the clk2 edges where clk1
// rises (both toggle on every clk2 edge from one reset).
// Latency: d carries the low half one word clock after the word is launched and the high half half a
// word clock after that (the logic bench measures it, tx_latency_words: 1).
// Reset: d is reset (a port: known from reset on); `high` takes none: while the clk2 domain is in reset
// ph is held at 0, so `high` loads the word's high half on every clk2 edge and is known from the first
// edge in reset, before d can read it.
//
// Port added to the Logic table of "bytepodslice: blocks and ports", and why: `ph`, the word clock's phase in the
// clk2 domain (the divider's state), which says at which clk2 edge a new word is there to be taken.
module ser16to8 (
    input  logic        clk2,
    input  logic        rst_n,
    input  logic        ph,
    input  logic [15:0] tx_word,
    output logic [7:0]  d
);
  logic [7:0] high;
  always_ff @(posedge clk2 or negedge rst_n) begin
    if (!rst_n) d <= 8'd0;
    else if (!ph) d <= tx_word[7:0];
    else d <= high;
  end
  always_ff @(posedge clk2) begin
    if (!ph) high <= tx_word[15:8];
  end
endmodule
