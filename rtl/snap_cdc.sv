// snap_cdc: a status word of W bits from a source clock domain into a destination domain, whole words
// at a time (a request and acknowledge handshake on toggles: a multiplexer synchroniser), with a
// watchdog on the source's answers.
//
// Topology. Destination (ck_d): the request toggle req; the source's acknowledge toggle ack through two
// flip-flops (ack_s1, ack_s2). Source (ck_s): req through two flip-flops (req_s1, req_s2); when req_s2
// differs from ack, the source copies din into `hold` and sets ack to req_s2 on the same edge. When
// ack_s2 equals req (the request answered), the destination copies `hold` into dout and toggles req, which
// asks for the next word. req resets to 1 and ack to 0, so the first word is asked for at once and dout
// (reset 0) takes no word before its first answer.
//
// Why `hold` is stable when dout takes it: hold and ack change on one source edge; the destination sees
// the new ack two or three of its clocks later, and hold does not change again until the source has
// seen the next request (two or three source clocks after the destination toggles req on the edge that
// takes hold). A word is taken every 4 to 6 clocks of each side; no bit of dout is ever a mixture of two
// source words.
//
// Watchdog: `stalled` (ck_d) is high while the destination has waited STALL of its clocks or more for an
// answer: the source's clock stopped or never ran, or the source is held in reset.
//
// Timing for the flow: req into req_s1 and ack into ack_s1 are synchronisers; hold into dout is a data
// path between asynchronous clocks, stable by construction for at least one destination clock before it
// is used: a maximum delay of one destination clock period (less is fine), no hold check. hold takes no
// reset (dout never takes it before it was loaded).
module snap_cdc #(
    parameter int unsigned W     = 8,
    parameter int unsigned STALL = 64
) (
    input  logic         ck_s,
    input  logic         rst_s_n,
    input  logic [W-1:0] din,
    input  logic         ck_d,
    input  logic         rst_d_n,
    output logic [W-1:0] dout,
    output logic         stalled
);
  localparam int unsigned AW = $clog2(STALL + 1);

  logic          req, ack_s1, ack_s2;    // destination
  logic          req_s1, req_s2, ack;    // source
  logic [W-1:0]  hold;
  logic [AW-1:0] age;

  // ---- source
  always_ff @(posedge ck_s or negedge rst_s_n) begin
    if (!rst_s_n) begin
      req_s1 <= 1'b0;
      req_s2 <= 1'b0;
      ack    <= 1'b0;
    end else begin
      req_s1 <= req;
      req_s2 <= req_s1;
      ack    <= req_s2;
    end
  end
  always_ff @(posedge ck_s) begin
    if (req_s2 != ack) hold <= din;
  end

  // ---- destination
  always_ff @(posedge ck_d or negedge rst_d_n) begin
    if (!rst_d_n) begin
      req     <= 1'b1;
      ack_s1  <= 1'b0;
      ack_s2  <= 1'b0;
      dout    <= '0;
      age     <= '0;
      stalled <= 1'b0;
    end else begin
      ack_s1 <= ack;
      ack_s2 <= ack_s1;
      if (ack_s2 == req) begin
        dout    <= hold;
        req     <= ~req;
        age     <= '0;
        stalled <= 1'b0;
      end else if (32'(age) + 1 >= STALL) begin
        stalled <= 1'b1;
      end else begin
        age <= age + 1'b1;
      end
    end
  end
endmodule
