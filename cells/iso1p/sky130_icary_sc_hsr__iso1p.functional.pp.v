/*
 * sky130_icary_sc_hsr__iso1p: isolation clamp to 1, enable SLEEP active high, on KAPWR.
 *
 *                    X = A | SLEEP
 *
 * Verilog simulation functional model with power pins.  The cell runs from
 * KAPWR: X is valid while KAPWR is 1 and VGND is 0, whatever the virtual
 * rail VPWR does (VPWR passes through and touches no device); otherwise X
 * is x.  SLEEP = 1 clamps X to 1.
 */

`ifndef SKY130_ICARY_SC_HSR__ISO1P_FUNCTIONAL_PP_V
`define SKY130_ICARY_SC_HSR__ISO1P_FUNCTIONAL_PP_V

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module sky130_icary_sc_hsr__iso1p (
    X,
    A,
    SLEEP,
    KAPWR,
    VPWR,
    VGND,
    VPB,
    VNB
);

    // Module ports
    output wire X;
    input  wire A;
    input  wire SLEEP;
    inout  wire KAPWR;
    inout  wire VPWR;
    inout  wire VGND;
    inout  wire VPB;
    inout  wire VNB;

    assign X = (KAPWR === 1'b1 && VGND === 1'b0) ? (A | SLEEP) : 1'bx;

endmodule
`endcelldefine

`celldefine
module sky130_icary_sc_hsr__iso1p_1 (X, A, SLEEP, KAPWR, VPWR, VGND, VPB, VNB);
    output wire X;
    input  wire A;
    input  wire SLEEP;
    inout  wire KAPWR, VPWR, VGND, VPB, VNB;
    sky130_icary_sc_hsr__iso1p base (.X(X), .A(A), .SLEEP(SLEEP), .KAPWR(KAPWR),
        .VPWR(VPWR), .VGND(VGND), .VPB(VPB), .VNB(VNB));
endmodule
`endcelldefine

`default_nettype wire
`endif  // SKY130_ICARY_SC_HSR__ISO1P_FUNCTIONAL_PP_V
