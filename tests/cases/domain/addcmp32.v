// tests/cases/domain/addcmp32.v -- the second combinational design that
// `make test` takes through `make domain` (issue 20): a 32-bit adder with
// carry in and out, the difference of the same operands, and an unsigned
// magnitude comparator.  Written for this project; several hundred kit
// cells once synthesised, and more switching current than c432, so that
// the domain's header count is seen to scale.
module addcmp32 (
  input  [31:0] a,
  input  [31:0] b,
  input         cin,
  output [31:0] sum,
  output        cout,
  output [31:0] diff, // a - b (mod 2^32)
  output        lt,   // a <  b (unsigned)
  output        eq,   // a == b
  output        gt    // a >  b (unsigned)
);
  assign {cout, sum} = a + b + cin;
  assign diff = a - b;
  assign lt = a < b;
  assign eq = a == b;
  assign gt = a > b;
endmodule
