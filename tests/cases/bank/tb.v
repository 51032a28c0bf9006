// tests/cases/bank/tb.v -- the canary banks' Verilog model (tests/bank.test): write 1
// into canarybank1, read it on Q1..Q9; then SLEEP_B low: a CLK edge with D = 0
// must not change it (retention).
`timescale 1ns/1ps
module tb;
  reg CLK=0, D=1, SLEEP_B=1; wire [9:1] q;
  sky130_icary_sc_hsr__canarybank1 b (.CLK(CLK),.D(D),.SLEEP_B(SLEEP_B),.Q1(q[1]),.Q2(q[2]),.Q3(q[3]),.Q4(q[4]),.Q5(q[5]),.Q6(q[6]),.Q7(q[7]),.Q8(q[8]),.Q9(q[9]));
  initial begin #5 CLK=1; #5 CLK=0; #1 $display("%b", q); D=0; SLEEP_B=0; #5 CLK=1; #5 CLK=0; #1 $display("%b", q); $finish; end
endmodule
