/*
 * sky130_icary_sc_hsr__tapkapwrvgnd: well tap, nwell to KAPWR, substrate to
 * VGND.  No logic.
 *
 * Verilog simulation functional model (no power pins), written from the
 * cell's function in the style of the sky130_fd_sc_* functional models: an empty module, so
 * that a netlist holding taps reads in a simulator.
 */

`ifndef SKY130_ICARY_SC_HSR__TAPKAPWRVGND_FUNCTIONAL_V
`define SKY130_ICARY_SC_HSR__TAPKAPWRVGND_FUNCTIONAL_V

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module sky130_icary_sc_hsr__tapkapwrvgnd_1 ();
endmodule
`endcelldefine

`default_nettype wire
`endif  // SKY130_ICARY_SC_HSR__TAPKAPWRVGND_FUNCTIONAL_V
