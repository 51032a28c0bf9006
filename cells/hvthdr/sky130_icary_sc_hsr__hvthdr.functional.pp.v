/*
 * sky130_icary_sc_hsr__hvthdr: hvt header power switch KAPWR -> virtual VPWR,
 * SLEEP high = off.
 *
 * Verilog simulation functional model with power pins: the pins only.  The
 * switch (pg_function KAPWR, switch_function !SLEEP) is an analog element; a
 * logic simulator does not drive VPWR from it.  Its resistance and leakage
 * are in reports/headers.txt.
 */

`ifndef SKY130_ICARY_SC_HSR__HVTHDR_FUNCTIONAL_PP_V
`define SKY130_ICARY_SC_HSR__HVTHDR_FUNCTIONAL_PP_V

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module sky130_icary_sc_hsr__hvthdr (
    SLEEP,
    KAPWR,
    VPWR,
    VGND,
    VPB,
    VNB
);

    // Module ports
    input  wire SLEEP;
    inout  wire KAPWR;
    inout  wire VPWR;
    inout  wire VGND;
    inout  wire VPB;
    inout  wire VNB;

    // No contents.

endmodule
`endcelldefine

`celldefine
module sky130_icary_sc_hsr__hvthdr_4 (SLEEP, KAPWR, VPWR, VGND, VPB, VNB);
    input  wire SLEEP;
    inout  wire KAPWR, VPWR, VGND, VPB, VNB;
    sky130_icary_sc_hsr__hvthdr base (.SLEEP(SLEEP), .KAPWR(KAPWR), .VPWR(VPWR),
        .VGND(VGND), .VPB(VPB), .VNB(VNB));
endmodule
`endcelldefine

`celldefine
module sky130_icary_sc_hsr__hvthdr_8 (SLEEP, KAPWR, VPWR, VGND, VPB, VNB);
    input  wire SLEEP;
    inout  wire KAPWR, VPWR, VGND, VPB, VNB;
    sky130_icary_sc_hsr__hvthdr base (.SLEEP(SLEEP), .KAPWR(KAPWR), .VPWR(VPWR),
        .VGND(VGND), .VPB(VPB), .VNB(VNB));
endmodule
`endcelldefine

`celldefine
module sky130_icary_sc_hsr__hvthdr_16 (SLEEP, KAPWR, VPWR, VGND, VPB, VNB);
    input  wire SLEEP;
    inout  wire KAPWR, VPWR, VGND, VPB, VNB;
    sky130_icary_sc_hsr__hvthdr base (.SLEEP(SLEEP), .KAPWR(KAPWR), .VPWR(VPWR),
        .VGND(VGND), .VPB(VPB), .VNB(VNB));
endmodule
`endcelldefine

`default_nettype wire
`endif  // SKY130_ICARY_SC_HSR__HVTHDR_FUNCTIONAL_PP_V
