/*
 * sky130_icary_sc_hsr__srdfxtp: retention master-slave D flip-flop, rising edge, retention enable SLEEP_B active low.
 *
 *     Q = IQ;  IQ <= D on the rising edge of CLK while SLEEP_B = 1
 *
 * Verilog simulation functional model (no power pins), written from the
 * cell's function (apart from its layout and Liberty) in the style of the
 * sky130_fd_sc_* models.  Retention (the slave latch
 * and its clock gate run from KAPWR):
 *   - SLEEP_B = 0 keeps IQ: CLK edges are ignored;
 *   - SLEEP_B rising while CLK is not 0 breaks the protocol (restore with
 *     CLK low): IQ becomes x;
 *   - a CLK edge with SLEEP_B neither 0 nor 1, or a CLK edge to x, gives x.
 * scripts/sim.tcl runs this model (.pp) in iverilog to get the expected Q of
 * the post-layout retention simulation.
 */

`ifndef SKY130_ICARY_SC_HSR__SRDFXTP_FUNCTIONAL_V
`define SKY130_ICARY_SC_HSR__SRDFXTP_FUNCTIONAL_V

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module sky130_icary_sc_hsr__srdfxtp (
    Q,
    CLK,
    D,
    SLEEP_B
);

    // Module ports
    output wire Q;
    input  wire CLK;
    input  wire D;
    input  wire SLEEP_B;

    // Local signals
    reg IQ;

    initial IQ = 1'bx;

    // capture: rising CLK with SLEEP_B = 1 (the slave is open while CLK & SLEEP_B)
    always @(posedge CLK) begin
        if (SLEEP_B === 1'b0) begin
            // retention: the clock is gated off
        end else if (SLEEP_B === 1'b1 && CLK === 1'b1) begin
            IQ <= (D === 1'b1) ? 1'b1 : (D === 1'b0) ? 1'b0 : 1'bx;
        end else begin
            IQ <= 1'bx;
        end
    end

    // restore with CLK not low: protocol violation
    always @(posedge SLEEP_B) begin
        if (CLK !== 1'b0) IQ <= 1'bx;
    end

    assign Q = IQ;

endmodule
`endcelldefine

`celldefine
module sky130_icary_sc_hsr__srdfxtp_1 (Q, CLK, D, SLEEP_B);
    output wire Q;
    input  wire CLK, D, SLEEP_B;
    sky130_icary_sc_hsr__srdfxtp base (.Q(Q), .CLK(CLK), .D(D), .SLEEP_B(SLEEP_B));
endmodule
`endcelldefine

// canary of srdfxtp_1 (loses a stored 1 early, step 1): the same function
`celldefine
module sky130_icary_sc_hsr__srdfxtpc1s1_1 (Q, CLK, D, SLEEP_B);
    output wire Q;
    input  wire CLK, D, SLEEP_B;
    sky130_icary_sc_hsr__srdfxtp base (.Q(Q), .CLK(CLK), .D(D), .SLEEP_B(SLEEP_B));
endmodule
`endcelldefine

// canary of srdfxtp_1 (loses a stored 1 early, step 2): the same function
`celldefine
module sky130_icary_sc_hsr__srdfxtpc1s2_1 (Q, CLK, D, SLEEP_B);
    output wire Q;
    input  wire CLK, D, SLEEP_B;
    sky130_icary_sc_hsr__srdfxtp base (.Q(Q), .CLK(CLK), .D(D), .SLEEP_B(SLEEP_B));
endmodule
`endcelldefine

// canary of srdfxtp_1 (loses a stored 1 early, step 3): the same function
`celldefine
module sky130_icary_sc_hsr__srdfxtpc1s3_1 (Q, CLK, D, SLEEP_B);
    output wire Q;
    input  wire CLK, D, SLEEP_B;
    sky130_icary_sc_hsr__srdfxtp base (.Q(Q), .CLK(CLK), .D(D), .SLEEP_B(SLEEP_B));
endmodule
`endcelldefine

// canary of srdfxtp_1 (loses a stored 1 early, step 4): the same function
`celldefine
module sky130_icary_sc_hsr__srdfxtpc1s4_1 (Q, CLK, D, SLEEP_B);
    output wire Q;
    input  wire CLK, D, SLEEP_B;
    sky130_icary_sc_hsr__srdfxtp base (.Q(Q), .CLK(CLK), .D(D), .SLEEP_B(SLEEP_B));
endmodule
`endcelldefine

// canary of srdfxtp_1 (loses a stored 0 early, step 1): the same function
`celldefine
module sky130_icary_sc_hsr__srdfxtpc0s1_1 (Q, CLK, D, SLEEP_B);
    output wire Q;
    input  wire CLK, D, SLEEP_B;
    sky130_icary_sc_hsr__srdfxtp base (.Q(Q), .CLK(CLK), .D(D), .SLEEP_B(SLEEP_B));
endmodule
`endcelldefine

// canary of srdfxtp_1 (loses a stored 0 early, step 2): the same function
`celldefine
module sky130_icary_sc_hsr__srdfxtpc0s2_1 (Q, CLK, D, SLEEP_B);
    output wire Q;
    input  wire CLK, D, SLEEP_B;
    sky130_icary_sc_hsr__srdfxtp base (.Q(Q), .CLK(CLK), .D(D), .SLEEP_B(SLEEP_B));
endmodule
`endcelldefine

// canary of srdfxtp_1 (loses a stored 0 early, step 3): the same function
`celldefine
module sky130_icary_sc_hsr__srdfxtpc0s3_1 (Q, CLK, D, SLEEP_B);
    output wire Q;
    input  wire CLK, D, SLEEP_B;
    sky130_icary_sc_hsr__srdfxtp base (.Q(Q), .CLK(CLK), .D(D), .SLEEP_B(SLEEP_B));
endmodule
`endcelldefine

// canary of srdfxtp_1 (loses a stored 0 early, step 4): the same function
`celldefine
module sky130_icary_sc_hsr__srdfxtpc0s4_1 (Q, CLK, D, SLEEP_B);
    output wire Q;
    input  wire CLK, D, SLEEP_B;
    sky130_icary_sc_hsr__srdfxtp base (.Q(Q), .CLK(CLK), .D(D), .SLEEP_B(SLEEP_B));
endmodule
`endcelldefine

`default_nettype wire
`endif  // SKY130_ICARY_SC_HSR__SRDFXTP_FUNCTIONAL_V
