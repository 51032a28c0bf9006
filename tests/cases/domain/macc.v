// macc -- a multiply-accumulate for make domain at block scale (issue
// 49): registered 19-bit operands, a 38-bit product register and a 42-bit
// accumulator with a synchronous clear, an enable and a sticky overflow,
// all in retention flip-flops; written for this project as a design of
// 2,500 to 3,000 generic gates (scripts/domain.tcl check counts them).
module macc (
  input  wire        clk,
  input  wire        rst,
  input  wire        en,
  input  wire        clr,
  input  wire [18:0] a,
  input  wire [18:0] b,
  output wire [41:0] acc,
  output wire        ovf
);
  reg  [18:0] ra, rb;
  reg  [37:0] prod;
  reg  [41:0] sum;
  reg         v, vp, o;
  wire [42:0] next = {1'b0, sum} + {5'd0, prod};
  always @(posedge clk) begin
    if (rst) begin
      ra <= 19'd0; rb <= 19'd0; prod <= 38'd0; sum <= 42'd0; v <= 1'b0; vp <= 1'b0; o <= 1'b0;
    end else begin
      v <= en;
      vp <= v;
      if (en) begin ra <= a; rb <= b; end
      if (v) prod <= ra * rb;
      if (clr) begin sum <= 42'd0; o <= 1'b0; end
      else if (vp) begin sum <= next[41:0]; o <= o | next[42]; end
    end
  end
  assign acc = sum;
  assign ovf = o;
endmodule
