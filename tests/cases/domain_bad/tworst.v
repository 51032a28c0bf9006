// tests/cases/domain_bad/tworst.v -- a design make domain must refuse
// without RESET=<port> (issue 47): two registers with asynchronous resets
// on two ports (arst_n active low, brst active high); the gate-level
// simulation drives one reset, and RESET names which.
module tworst (input clk, input arst_n, input brst, input [1:0] d, output reg [1:0] q);
  always @(posedge clk or negedge arst_n) if (!arst_n) q[0] <= 1'b0; else q[0] <= d[0];
  always @(posedge clk or posedge brst) if (brst) q[1] <= 1'b0; else q[1] <= d[1];
endmodule
