// tests/cases/domain/retacc.v -- the sequential design of our own that
// `make test` takes through `make domain` with RETENTION=lfb (issue 23):
// an 8-bit accumulator whose registers have an asynchronous active-low
// reset (srdfrtp_1 in the domain) and an output stage of plain registers
// (srlfdfxtp_1 with RETENTION=lfb).  Written for this project.
//   acc   <= 0 while rst_n is low; else acc + din when en
//   stage <= acc ^ {din[3:0], din[7:4]} every edge (no reset)
//   dout = stage, parity = ^stage, nz = |acc
module retacc (
  input        clk,
  input        rst_n,
  input        en,
  input  [7:0] din,
  output [7:0] dout,
  output       parity,
  output       nz
);
  reg [7:0] acc;
  reg [7:0] stage;
  always @(posedge clk or negedge rst_n)
    if (!rst_n) acc <= 8'd0;
    else if (en) acc <= acc + din;
  always @(posedge clk)
    stage <= acc ^ {din[3:0], din[7:4]};
  assign dout = stage;
  assign parity = ^stage;
  assign nz = |acc;
endmodule
