// keep_reg: a register of W bits, reset to 0, that synthesis keeps as a copy of its own.
//
// Topology: W flip-flops, reset asynchronously by rst_n, that take d on each rising edge of clk. Two
// copies of one register (the same d, clock and reset) are one register to synthesis, which merges them
// and leaves one driver for the loads of both; a copy a region is what keeps each driver's fanout
// small. The module's keep_hierarchy attribute keeps each instance apart (the flow reads the sources
// with the hierarchy kept, so each instance is a module of its own), as rtl/rst_stage.sv does for the
// reset stages. In rtl/prbs.sv each checker takes its mode through one (g_chk[l].u_mode).
(* keep_hierarchy *)
module keep_reg #(
    parameter int unsigned W = 1
) (
    input  logic         clk,
    input  logic         rst_n,
    input  logic [W-1:0] d,
    output logic [W-1:0] q
);
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) q <= '0;
    else q <= d;
  end
endmodule
