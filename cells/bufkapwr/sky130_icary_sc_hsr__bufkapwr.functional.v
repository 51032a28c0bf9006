/*
 * sky130_icary_sc_hsr__bufkapwr: always-on buffer, supplied from KAPWR.
 *
 *                    X = A
 *
 * Verilog simulation functional model (no power pins), written apart from the layout, in
 * the style of the sky130_fd_sc_* functional models.  scripts/sim.tcl reads
 * the `assign` of the base module to build the truth-table vectors.
 */

`ifndef SKY130_ICARY_SC_HSR__BUFKAPWR_FUNCTIONAL_V
`define SKY130_ICARY_SC_HSR__BUFKAPWR_FUNCTIONAL_V

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module sky130_icary_sc_hsr__bufkapwr (
    X,
    A
);

    // Module ports
    output wire X;
    input  wire A;

    assign X = A;

endmodule
`endcelldefine

`celldefine
module sky130_icary_sc_hsr__bufkapwr_2 (X, A);
    output wire X;
    input  wire A;
    sky130_icary_sc_hsr__bufkapwr base (.X(X), .A(A));
endmodule
`endcelldefine

`celldefine
module sky130_icary_sc_hsr__bufkapwr_4 (X, A);
    output wire X;
    input  wire A;
    sky130_icary_sc_hsr__bufkapwr base (.X(X), .A(A));
endmodule
`endcelldefine

`celldefine
module sky130_icary_sc_hsr__bufkapwr_8 (X, A);
    output wire X;
    input  wire A;
    sky130_icary_sc_hsr__bufkapwr base (.X(X), .A(A));
endmodule
`endcelldefine

`default_nettype wire
`endif  // SKY130_ICARY_SC_HSR__BUFKAPWR_FUNCTIONAL_V
