// tests/cases/domain/regmix.v -- a sequential design of our own that
// `make test` takes through `make domain` given only VERILOG, TOP, CLOCK
// and PERIOD (issue 47): registers with a synchronous reset and an enable,
// and registers with an asynchronous reset, all on
// one clock and one active-high reset port that make domain must find by
// itself.  Written for this project.
//   cnt  <= 0 on a clock edge while rst is high; else cnt + 1 when en
//   sh   <= 0 at once while rst is high; else {sh[2:0], din} when en
//   hold <= 0 on a clock edge while rst is high; else cnt[3:0] ^ sh when en
//   rdy  <= 0 at once while rst is high; else 1
//   q = cnt, s = sh, h = hold when rdy (else 0), ready = rdy
module regmix (
  input        clk,
  input        rst,
  input        en,
  input        din,
  output [5:0] q,
  output [3:0] s,
  output [3:0] h,
  output       ready
);
  reg [5:0] cnt;
  reg [3:0] sh;
  reg [3:0] hold;
  reg       rdy;
  always @(posedge clk)
    if (rst) cnt <= 6'd0;
    else if (en) cnt <= cnt + 6'd1;
  always @(posedge clk or posedge rst)
    if (rst) begin sh <= 4'd0; rdy <= 1'b0; end
    else begin
      rdy <= 1'b1;
      if (en) sh <= {sh[2:0], din};
    end
  always @(posedge clk)
    if (rst) hold <= 4'd0;
    else if (en) hold <= cnt[3:0] ^ sh;
  assign q = cnt;
  assign s = sh;
  assign h = hold & {4{rdy}};
  assign ready = rdy;
endmodule
