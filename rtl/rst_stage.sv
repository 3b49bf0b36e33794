// rst_stage: one more stage of a reset synchroniser, a copy for one region of a clock domain.
//
// Topology: one flip-flop, reset asynchronously by rst_n, that takes the domain's synchronised release
// rel_n (the output of its rst_sync) on each rising edge of clk. Assertion is at once (rst_n low); the
// release comes one clk edge after rel_n's, the same edge in every copy (each samples the one settled
// rel_n), so the regions of a domain leave reset together. Each copy drives only its region's registers,
// so the release's recovery path is one short net a region, not one net to the whole domain. The
// module's keep_hierarchy attribute keeps the copies apart: synthesis would merge identical flip-flops.
(* keep_hierarchy *)
module rst_stage (
    input  logic clk,
    input  logic rst_n,
    input  logic rel_n,
    output logic rst_out_n
);
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rst_out_n <= 1'b0;
    else rst_out_n <= rel_n;
  end
endmodule
