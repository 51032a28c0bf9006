// tests/cases/domain/rstmix.v -- a small design of our own for `make domain`
// given only VERILOG, TOP, CLOCK and PERIOD (issue 48): eight registers
// with an asynchronous active-low reset and four plain ones, more
// flip-flops than one slot between taps holds.  Written for this project.
//   a <= 0 at once while rst_n is low; else a ^ d when ld
//   b <= a[3:0] + d[3:0] on every edge (no reset)
module rstmix (
  input        clk,
  input        rst_n,
  input        ld,
  input  [7:0] d,
  output [7:0] a_q,
  output [3:0] b_q
);
  reg [7:0] a;
  reg [3:0] b;
  always @(posedge clk or negedge rst_n)
    if (!rst_n) a <= 8'd0;
    else if (ld) a <= a ^ d;
  always @(posedge clk) b <= a[3:0] + d[3:0];
  assign a_q = a;
  assign b_q = b;
endmodule
