/*
 * sky130_icary_sc_hsr__srlfdfxtp: leakage-feedback retention D flip-flop (LFBFF), rising edge, retention enable SLEEP_B active low.
 *
 *     Q = IQ;  IQ <= D on the rising edge of CLK while SLEEP_B = 1
 *
 * Verilog simulation functional model with power pins, written from the
 * cell's function (apart from its layout and Liberty) in the style of the
 * sky130_fd_sc_* models.  Retention (the slave latch
 * and its clock gate run from KAPWR):
 *   - SLEEP_B = 0 keeps IQ: CLK edges are ignored;
 *   - SLEEP_B rising while CLK is not 0 breaks the protocol (restore with
 *     CLK low): IQ becomes x;
 *   - a CLK edge with SLEEP_B neither 0 nor 1, or a CLK edge to x, gives x.
 * Power (levels 1/0 only; anything else is "down"):
 *   - Q is x while VPWR is not 1 (the output driver is on VPWR) or while
 *     KAPWR is not 1 or VGND is not 0;
 *   - IQ is lost (x) when KAPWR is not 1 or VGND is not 0, and when VPWR is
 *     not 1 while SLEEP_B is not 0 (VPWR down without retention, or a
 *     restore before VPWR is back);
 *   - with SLEEP_B = 0, IQ survives VPWR going down and coming back.
 * VPB and VNB (the bodies) are not checked.
 * scripts/sim.tcl runs this model (.pp) in iverilog to get the expected Q of
 * the post-layout retention simulation.
 */

`ifndef SKY130_ICARY_SC_HSR__SRLFDFXTP_FUNCTIONAL_PP_V
`define SKY130_ICARY_SC_HSR__SRLFDFXTP_FUNCTIONAL_PP_V

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module sky130_icary_sc_hsr__srlfdfxtp (
    Q,
    CLK,
    D,
    SLEEP_B,
    KAPWR,
    VPWR,
    VGND,
    VPB,
    VNB
);

    // Module ports
    output wire Q;
    input  wire CLK;
    input  wire D;
    input  wire SLEEP_B;
    inout  wire KAPWR;
    inout  wire VPWR;
    inout  wire VGND;
    inout  wire VPB;
    inout  wire VNB;

    // Local signals
    reg IQ;
    wire kap_ok = (KAPWR === 1'b1) && (VGND === 1'b0);  // slave supply
    wire vp_ok  = kap_ok && (VPWR === 1'b1);             // master, output

    initial IQ = 1'bx;

    // capture: rising CLK with SLEEP_B = 1 (the slave is open while CLK & SLEEP_B)
    always @(posedge CLK) begin
        if (SLEEP_B === 1'b0) begin
            // retention: the clock is gated off
        end else if (SLEEP_B === 1'b1 && vp_ok && CLK === 1'b1) begin
            IQ <= (D === 1'b1) ? 1'b1 : (D === 1'b0) ? 1'b0 : 1'bx;
        end else begin
            IQ <= 1'bx;
        end
    end

    // restore with CLK not low: protocol violation
    always @(posedge SLEEP_B) begin
        if (CLK !== 1'b0) IQ <= 1'bx;
    end

    // state loss: KAPWR/VGND down, or VPWR down without retention
    always @(KAPWR or VGND or VPWR or SLEEP_B) begin
        if (!kap_ok || (VPWR !== 1'b1 && SLEEP_B !== 1'b0)) IQ <= 1'bx;
    end

    assign Q = vp_ok ? IQ : 1'bx;

endmodule
`endcelldefine

`celldefine
module sky130_icary_sc_hsr__srlfdfxtp_1 (Q, CLK, D, SLEEP_B, KAPWR, VPWR, VGND, VPB, VNB);
    output wire Q;
    input  wire CLK, D, SLEEP_B;
    inout  wire KAPWR, VPWR, VGND, VPB, VNB;
    sky130_icary_sc_hsr__srlfdfxtp base (.Q(Q), .CLK(CLK), .D(D), .SLEEP_B(SLEEP_B), .KAPWR(KAPWR), .VPWR(VPWR), .VGND(VGND), .VPB(VPB), .VNB(VNB));
endmodule
`endcelldefine

`default_nettype wire
`endif  // SKY130_ICARY_SC_HSR__SRLFDFXTP_FUNCTIONAL_PP_V
