/*
 * sky130_icary_sc_hsr__iso1p: isolation clamp to 1, enable SLEEP active high, on KAPWR.
 *
 *                    X = A | SLEEP
 *
 * Verilog simulation functional model (no power pins), written apart from the layout, in
 * the style of the sky130_fd_sc_* functional models.  SLEEP = 1 clamps X to 1.
 * scripts/sim.tcl reads the `assign` of the base module to build the
 * truth-table vectors.
 */

`ifndef SKY130_ICARY_SC_HSR__ISO1P_FUNCTIONAL_V
`define SKY130_ICARY_SC_HSR__ISO1P_FUNCTIONAL_V

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module sky130_icary_sc_hsr__iso1p (
    X,
    A,
    SLEEP
);

    // Module ports
    output wire X;
    input  wire A;
    input  wire SLEEP;

    assign X = A | SLEEP;

endmodule
`endcelldefine

`celldefine
module sky130_icary_sc_hsr__iso1p_1 (X, A, SLEEP);
    output wire X;
    input  wire A;
    input  wire SLEEP;
    sky130_icary_sc_hsr__iso1p base (.X(X), .A(A), .SLEEP(SLEEP));
endmodule
`endcelldefine

`default_nettype wire
`endif  // SKY130_ICARY_SC_HSR__ISO1P_FUNCTIONAL_V
