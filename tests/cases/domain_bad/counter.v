// tests/cases/domain_bad/counter.v -- a design make domain must refuse
// (issue 20): it has flip-flops, and make domain takes combinational
// designs only until sequential designs are built (issue 22).
module counter4 (input clk, input rst, output reg [3:0] q);
  always @(posedge clk) q <= rst ? 4'd0 : q + 4'd1;
endmodule
