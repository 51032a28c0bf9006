/*
 * sky130_icary_sc_hsr__tiehi: tie high on KAPWR.
 *
 *                    HI = 1'b1
 *
 * Verilog simulation functional model with power pins.  HI is valid while
 * KAPWR is 1 and VGND is 0, whatever the virtual rail VPWR does; otherwise
 * HI is x.
 */

`ifndef SKY130_ICARY_SC_HSR__TIEHI_FUNCTIONAL_PP_V
`define SKY130_ICARY_SC_HSR__TIEHI_FUNCTIONAL_PP_V

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module sky130_icary_sc_hsr__tiehi (
    HI,
    KAPWR,
    VPWR,
    VGND,
    VPB,
    VNB
);

    // Module ports
    output wire HI;
    inout  wire KAPWR;
    inout  wire VPWR;
    inout  wire VGND;
    inout  wire VPB;
    inout  wire VNB;

    assign HI = (KAPWR === 1'b1 && VGND === 1'b0) ? 1'b1 : 1'bx;

endmodule
`endcelldefine

`celldefine
module sky130_icary_sc_hsr__tiehi_1 (HI, KAPWR, VPWR, VGND, VPB, VNB);
    output wire HI;
    inout  wire KAPWR, VPWR, VGND, VPB, VNB;
    sky130_icary_sc_hsr__tiehi base (.HI(HI), .KAPWR(KAPWR), .VPWR(VPWR),
        .VGND(VGND), .VPB(VPB), .VNB(VNB));
endmodule
`endcelldefine

`default_nettype wire
`endif  // SKY130_ICARY_SC_HSR__TIEHI_FUNCTIONAL_PP_V
