// tests/cases/domain/shen8.v -- a small design of our own for `make domain`
// given only VERILOG, TOP, CLOCK and PERIOD (issue 48): an 8-bit shift
// register with a clock enable and an asynchronous active-low reset, whose
// logic is multiplexers alone (no nand or nor gate after synthesis).
// Written for this project.
module shen8 (
  input        clk,
  input        rst_n,
  input        en,
  input        din,
  output [7:0] q
);
  reg [7:0] r;
  always @(posedge clk or negedge rst_n)
    if (!rst_n) r <= 8'd0;
    else if (en) r <= {r[6:0], din};
  assign q = r;
endmodule
