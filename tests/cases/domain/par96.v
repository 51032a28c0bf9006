// par96 -- a 96-bit word's parity and all-zero flag, registered: written for
// this project (issue 49) as a design whose logic random vectors exercise
// poorly.  The all-zero flag is a 96-input NOR: random inputs hold it at 0,
// so a gate changed inside its tree (the gate-level fault of make domain)
// shows only under inputs with few bits set; make domain's gate-level
// simulation applies structured vectors before its random ones for that.
module par96 (
  input  wire        clk,
  input  wire [95:0] a,
  output reg         p,
  output reg         z
);
  always @(posedge clk) begin
    p <= ^a;
    z <= ~|a;
  end
endmodule
