// tests/cases/domain_bad/twoclk.v -- a design make domain must refuse
// (issue 47): two registers on two clock ports; make domain takes one
// clock, which must clock every flip-flop.
module twoclk (input clka, input clkb, input [1:0] d, output reg [1:0] q);
  always @(posedge clka) q[0] <= d[0];
  always @(posedge clkb) q[1] <= d[1];
endmodule
