/*
 * sky130_icary_sc_hsr__iso0n: isolation clamp to 0, enable SLEEP_B active low, on KAPWR.
 *
 *                    X = A & SLEEP_B
 *
 * Verilog simulation functional model (no power pins), written apart from the layout, in
 * the style of the sky130_fd_sc_* functional models.  SLEEP_B = 0 clamps X to 0.
 * scripts/sim.tcl reads the `assign` of the base module to build the
 * truth-table vectors.
 */

`ifndef SKY130_ICARY_SC_HSR__ISO0N_FUNCTIONAL_V
`define SKY130_ICARY_SC_HSR__ISO0N_FUNCTIONAL_V

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module sky130_icary_sc_hsr__iso0n (
    X,
    A,
    SLEEP_B
);

    // Module ports
    output wire X;
    input  wire A;
    input  wire SLEEP_B;

    assign X = A & SLEEP_B;

endmodule
`endcelldefine

`celldefine
module sky130_icary_sc_hsr__iso0n_1 (X, A, SLEEP_B);
    output wire X;
    input  wire A;
    input  wire SLEEP_B;
    sky130_icary_sc_hsr__iso0n base (.X(X), .A(A), .SLEEP_B(SLEEP_B));
endmodule
`endcelldefine

`default_nettype wire
`endif  // SKY130_ICARY_SC_HSR__ISO0N_FUNCTIONAL_V
