/*
 * sky130_icary_sc_hsr__tielo: tie low on KAPWR.
 *
 *                    LO = 1'b0
 *
 * Verilog simulation functional model (no power pins), written from the
 * cell's function in the style of the sky130_fd_sc_* functional models.
 */

`ifndef SKY130_ICARY_SC_HSR__TIELO_FUNCTIONAL_V
`define SKY130_ICARY_SC_HSR__TIELO_FUNCTIONAL_V

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module sky130_icary_sc_hsr__tielo (
    LO
);

    // Module ports
    output wire LO;

    assign LO = 1'b0;

endmodule
`endcelldefine

`celldefine
module sky130_icary_sc_hsr__tielo_1 (LO);
    output wire LO;
    sky130_icary_sc_hsr__tielo base (.LO(LO));
endmodule
`endcelldefine

`default_nettype wire
`endif  // SKY130_ICARY_SC_HSR__TIELO_FUNCTIONAL_V
