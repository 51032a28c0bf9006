// tests/cases/domain_bad/latch.v -- a design make domain must refuse
// (issue 20): an incomplete always block infers a latch.
module latch1 (input en, input d, output reg q);
  always @* if (en) q = d;
endmodule
