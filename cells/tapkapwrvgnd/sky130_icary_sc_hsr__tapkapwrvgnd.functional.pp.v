/*
 * sky130_icary_sc_hsr__tapkapwrvgnd: well tap, nwell to KAPWR, substrate to
 * VGND.  No logic.
 *
 * Verilog simulation functional model with power pins (the LEF's: KAPWR,
 * VPWR, VGND): the tap only connects wells to rails, so the module has no
 * body.
 */

`ifndef SKY130_ICARY_SC_HSR__TAPKAPWRVGND_FUNCTIONAL_PP_V
`define SKY130_ICARY_SC_HSR__TAPKAPWRVGND_FUNCTIONAL_PP_V

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module sky130_icary_sc_hsr__tapkapwrvgnd_1 (KAPWR, VPWR, VGND);
    inout wire KAPWR, VPWR, VGND;
endmodule
`endcelldefine

`default_nettype wire
`endif  // SKY130_ICARY_SC_HSR__TAPKAPWRVGND_FUNCTIONAL_PP_V
