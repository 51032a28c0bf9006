/*
 * sky130_icary_sc_hsr__tiehi: tie high on KAPWR.
 *
 *                    HI = 1'b1
 *
 * Verilog simulation functional model (no power pins), written from the
 * cell's function in the style of the sky130_fd_sc_* functional models.
 */

`ifndef SKY130_ICARY_SC_HSR__TIEHI_FUNCTIONAL_V
`define SKY130_ICARY_SC_HSR__TIEHI_FUNCTIONAL_V

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module sky130_icary_sc_hsr__tiehi (
    HI
);

    // Module ports
    output wire HI;

    assign HI = 1'b1;

endmodule
`endcelldefine

`celldefine
module sky130_icary_sc_hsr__tiehi_1 (HI);
    output wire HI;
    sky130_icary_sc_hsr__tiehi base (.HI(HI));
endmodule
`endcelldefine

`default_nettype wire
`endif  // SKY130_ICARY_SC_HSR__TIEHI_FUNCTIONAL_V
