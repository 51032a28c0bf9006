// tests/cases/domain_bad/negedge.v -- a design make domain must refuse
// (issue 22): a flip-flop on the falling clock edge, which no retention
// flip-flop of ours is.
module negedge1 (input clk, input d, output reg q);
  always @(negedge clk) q <= d;
endmodule
