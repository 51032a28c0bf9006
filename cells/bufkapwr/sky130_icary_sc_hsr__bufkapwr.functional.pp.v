/*
 * sky130_icary_sc_hsr__bufkapwr: always-on buffer, supplied from KAPWR.
 *
 *                    X = A
 *
 * Verilog simulation functional model with power pins.  The output is valid
 * while KAPWR is 1 and VGND is 0, whatever the virtual rail VPWR does (VPWR
 * passes through the cell and touches no device); otherwise X is x.
 */

`ifndef SKY130_ICARY_SC_HSR__BUFKAPWR_FUNCTIONAL_PP_V
`define SKY130_ICARY_SC_HSR__BUFKAPWR_FUNCTIONAL_PP_V

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module sky130_icary_sc_hsr__bufkapwr (
    X,
    A,
    KAPWR,
    VPWR,
    VGND,
    VPB,
    VNB
);

    // Module ports
    output wire X;
    input  wire A;
    inout  wire KAPWR;
    inout  wire VPWR;
    inout  wire VGND;
    inout  wire VPB;
    inout  wire VNB;

    assign X = (KAPWR === 1'b1 && VGND === 1'b0) ? A : 1'bx;

endmodule
`endcelldefine

`celldefine
module sky130_icary_sc_hsr__bufkapwr_2 (X, A, KAPWR, VPWR, VGND, VPB, VNB);
    output wire X;
    input  wire A;
    inout  wire KAPWR, VPWR, VGND, VPB, VNB;
    sky130_icary_sc_hsr__bufkapwr base (.X(X), .A(A), .KAPWR(KAPWR), .VPWR(VPWR),
        .VGND(VGND), .VPB(VPB), .VNB(VNB));
endmodule
`endcelldefine

`celldefine
module sky130_icary_sc_hsr__bufkapwr_4 (X, A, KAPWR, VPWR, VGND, VPB, VNB);
    output wire X;
    input  wire A;
    inout  wire KAPWR, VPWR, VGND, VPB, VNB;
    sky130_icary_sc_hsr__bufkapwr base (.X(X), .A(A), .KAPWR(KAPWR), .VPWR(VPWR),
        .VGND(VGND), .VPB(VPB), .VNB(VNB));
endmodule
`endcelldefine

`celldefine
module sky130_icary_sc_hsr__bufkapwr_8 (X, A, KAPWR, VPWR, VGND, VPB, VNB);
    output wire X;
    input  wire A;
    inout  wire KAPWR, VPWR, VGND, VPB, VNB;
    sky130_icary_sc_hsr__bufkapwr base (.X(X), .A(A), .KAPWR(KAPWR), .VPWR(VPWR),
        .VGND(VGND), .VPB(VPB), .VNB(VNB));
endmodule
`endcelldefine

`default_nettype wire
`endif  // SKY130_ICARY_SC_HSR__BUFKAPWR_FUNCTIONAL_PP_V
