// tests/cases/domain_bad/aset.v -- a design make domain must refuse
// (issue 22): a flip-flop with an asynchronous set (reset to 1), which no
// retention flip-flop of ours has.
module aset1 (input clk, input rst_n, input d, output reg q);
  always @(posedge clk or negedge rst_n) if (!rst_n) q <= 1'b1; else q <= d;
endmodule
