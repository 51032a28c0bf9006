// tests/cases/domain_bad/gatedclk.v -- a design make domain must refuse
// (issue 47): its register is clocked by a gated clock (clk & en), a net
// that is no input port.
module gatedclk (input clk, input en, input d, output reg q);
  wire gclk = clk & en;
  always @(posedge gclk) q <= d;
endmodule
