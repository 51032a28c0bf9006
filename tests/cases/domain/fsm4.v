// tests/cases/domain/fsm4.v -- a small design of our own for `make domain`
// given only VERILOG, TOP, CLOCK and PERIOD (issue 48): a four-state Moore
// machine with a synchronous active-high reset and a counter that times
// the WAIT state.  Written for this project.
//   IDLE -> (go) LOAD -> WAIT (count down from n) -> DONE -> (ack) IDLE
module fsm4 (
  input        clk,
  input        rst,
  input        go,
  input        ack,
  input  [3:0] n,
  output       busy,
  output       done,
  output [3:0] left
);
  localparam IDLE = 2'd0, LOAD = 2'd1, WAIT = 2'd2, DONE = 2'd3;
  reg [1:0] st;
  reg [3:0] cnt;
  always @(posedge clk) begin
    if (rst) begin
      st <= IDLE; cnt <= 4'd0;
    end else case (st)
      IDLE: if (go) st <= LOAD;
      LOAD: begin cnt <= n; st <= WAIT; end
      WAIT: if (cnt == 4'd0) st <= DONE; else cnt <= cnt - 4'd1;
      DONE: if (ack) st <= IDLE;
    endcase
  end
  assign busy = (st == LOAD) | (st == WAIT);
  assign done = (st == DONE);
  assign left = cnt;
endmodule
