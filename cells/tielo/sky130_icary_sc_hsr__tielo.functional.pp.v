/*
 * sky130_icary_sc_hsr__tielo: tie low on KAPWR.
 *
 *                    LO = 1'b0
 *
 * Verilog simulation functional model with power pins.  LO is valid while
 * KAPWR is 1 and VGND is 0, whatever the virtual rail VPWR does; otherwise
 * LO is x.
 */

`ifndef SKY130_ICARY_SC_HSR__TIELO_FUNCTIONAL_PP_V
`define SKY130_ICARY_SC_HSR__TIELO_FUNCTIONAL_PP_V

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module sky130_icary_sc_hsr__tielo (
    LO,
    KAPWR,
    VPWR,
    VGND,
    VPB,
    VNB
);

    // Module ports
    output wire LO;
    inout  wire KAPWR;
    inout  wire VPWR;
    inout  wire VGND;
    inout  wire VPB;
    inout  wire VNB;

    assign LO = (KAPWR === 1'b1 && VGND === 1'b0) ? 1'b0 : 1'bx;

endmodule
`endcelldefine

`celldefine
module sky130_icary_sc_hsr__tielo_1 (LO, KAPWR, VPWR, VGND, VPB, VNB);
    output wire LO;
    inout  wire KAPWR, VPWR, VGND, VPB, VNB;
    sky130_icary_sc_hsr__tielo base (.LO(LO), .KAPWR(KAPWR), .VPWR(VPWR),
        .VGND(VGND), .VPB(VPB), .VNB(VNB));
endmodule
`endcelldefine

`default_nettype wire
`endif  // SKY130_ICARY_SC_HSR__TIELO_FUNCTIONAL_PP_V
