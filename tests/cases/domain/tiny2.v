// tests/cases/domain/tiny2.v -- a small design of our own for `make domain`
// given only VERILOG, TOP, CLOCK and PERIOD (issue 48): about ten gates and
// two flip-flops.  Written for this project.
//   q0 <= a & b; q1 <= q0 ^ c; y = q1 | (a & ~c)
module tiny2 (
  input  clk,
  input  a,
  input  b,
  input  c,
  output y,
  output z
);
  reg q0, q1;
  always @(posedge clk) begin
    q0 <= a & b;
    q1 <= q0 ^ c;
  end
  assign y = q1 | (a & ~c);
  assign z = ~(q0 & b) ^ q1;
endmodule
