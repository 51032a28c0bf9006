// tests/cases/domain_bad/mul64.v -- a design make domain must refuse as too
// large (issue 20): a 64 x 64 multiplier, 25 303 generic gates, against the
// spec's max_gates (spec/signoff.tcl domain).
module mul64 (input [63:0] a, input [63:0] b, output [127:0] p);
  assign p = a * b;
endmodule
