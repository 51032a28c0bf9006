/*
 * sky130_icary_sc_hsr__canarybank1, sky130_icary_sc_hsr__canarybank0:
 * nine-step canary banks (bank/banks.tcl).  Verilog functional model (no
 * power pins), written by tcl/icary/bank.tcl from bank/banks.tcl (make
 * bank-views): nine retention flip-flops sharing CLK, D and SLEEP_B, each Q
 * on its own output.  Logically every canary is its bank's core flip-flop;
 * that a canary loses its state at a lowered KAPWR is an analogue property
 * that this model does not have -- it is in reports/banks.txt.  Needs
 * cells/srdfxtp/sky130_icary_sc_hsr__srdfxtp.functional.v.
 */
`ifndef SKY130_ICARY_SC_HSR__CANARYBANK_FUNCTIONAL_V
`define SKY130_ICARY_SC_HSR__CANARYBANK_FUNCTIONAL_V
`timescale 1ns / 1ps
`default_nettype none

module sky130_icary_sc_hsr__canarybank1 (CLK, D, SLEEP_B, Q1, Q2, Q3, Q4, Q5, Q6, Q7, Q8, Q9);
    input  wire CLK, D, SLEEP_B;
    output wire Q1, Q2, Q3, Q4, Q5, Q6, Q7, Q8, Q9;
    sky130_icary_sc_hsr__srdfxtp s1 (.Q(Q1), .CLK(CLK), .D(D), .SLEEP_B(SLEEP_B));
    sky130_icary_sc_hsr__srdfxtp s2 (.Q(Q2), .CLK(CLK), .D(D), .SLEEP_B(SLEEP_B));
    sky130_icary_sc_hsr__srdfxtp s3 (.Q(Q3), .CLK(CLK), .D(D), .SLEEP_B(SLEEP_B));
    sky130_icary_sc_hsr__srdfxtp s4 (.Q(Q4), .CLK(CLK), .D(D), .SLEEP_B(SLEEP_B));
    sky130_icary_sc_hsr__srdfxtp s5 (.Q(Q5), .CLK(CLK), .D(D), .SLEEP_B(SLEEP_B));
    sky130_icary_sc_hsr__srdfxtp s6 (.Q(Q6), .CLK(CLK), .D(D), .SLEEP_B(SLEEP_B));
    sky130_icary_sc_hsr__srdfxtp s7 (.Q(Q7), .CLK(CLK), .D(D), .SLEEP_B(SLEEP_B));
    sky130_icary_sc_hsr__srdfxtp s8 (.Q(Q8), .CLK(CLK), .D(D), .SLEEP_B(SLEEP_B));
    sky130_icary_sc_hsr__srdfxtp s9 (.Q(Q9), .CLK(CLK), .D(D), .SLEEP_B(SLEEP_B));
endmodule

module sky130_icary_sc_hsr__canarybank0 (CLK, D, SLEEP_B, Q1, Q2, Q3, Q4, Q5, Q6, Q7, Q8, Q9);
    input  wire CLK, D, SLEEP_B;
    output wire Q1, Q2, Q3, Q4, Q5, Q6, Q7, Q8, Q9;
    sky130_icary_sc_hsr__srdfxtp s1 (.Q(Q1), .CLK(CLK), .D(D), .SLEEP_B(SLEEP_B));
    sky130_icary_sc_hsr__srdfxtp s2 (.Q(Q2), .CLK(CLK), .D(D), .SLEEP_B(SLEEP_B));
    sky130_icary_sc_hsr__srdfxtp s3 (.Q(Q3), .CLK(CLK), .D(D), .SLEEP_B(SLEEP_B));
    sky130_icary_sc_hsr__srdfxtp s4 (.Q(Q4), .CLK(CLK), .D(D), .SLEEP_B(SLEEP_B));
    sky130_icary_sc_hsr__srdfxtp s5 (.Q(Q5), .CLK(CLK), .D(D), .SLEEP_B(SLEEP_B));
    sky130_icary_sc_hsr__srdfxtp s6 (.Q(Q6), .CLK(CLK), .D(D), .SLEEP_B(SLEEP_B));
    sky130_icary_sc_hsr__srdfxtp s7 (.Q(Q7), .CLK(CLK), .D(D), .SLEEP_B(SLEEP_B));
    sky130_icary_sc_hsr__srdfxtp s8 (.Q(Q8), .CLK(CLK), .D(D), .SLEEP_B(SLEEP_B));
    sky130_icary_sc_hsr__srdfxtp s9 (.Q(Q9), .CLK(CLK), .D(D), .SLEEP_B(SLEEP_B));
endmodule

`default_nettype wire
`endif  // SKY130_ICARY_SC_HSR__CANARYBANK_FUNCTIONAL_V
