/*
 * sky130_icary_sc_hsr__hvthdr: hvt header power switch KAPWR -> virtual VPWR,
 * SLEEP high = off.
 *
 * Verilog simulation functional model (no power pins), written apart from the layout, in
 * the style of the sky130_fd_sc_* functional models.  The switch has no
 * logic output: without power pins the model is its pin list only.
 */

`ifndef SKY130_ICARY_SC_HSR__HVTHDR_FUNCTIONAL_V
`define SKY130_ICARY_SC_HSR__HVTHDR_FUNCTIONAL_V

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module sky130_icary_sc_hsr__hvthdr (
    SLEEP
);

    // Module ports
    input  wire SLEEP;

    // No contents.

endmodule
`endcelldefine

`celldefine
module sky130_icary_sc_hsr__hvthdr_4 (SLEEP);
    input  wire SLEEP;
    sky130_icary_sc_hsr__hvthdr base (.SLEEP(SLEEP));
endmodule
`endcelldefine

`celldefine
module sky130_icary_sc_hsr__hvthdr_8 (SLEEP);
    input  wire SLEEP;
    sky130_icary_sc_hsr__hvthdr base (.SLEEP(SLEEP));
endmodule
`endcelldefine

`celldefine
module sky130_icary_sc_hsr__hvthdr_16 (SLEEP);
    input  wire SLEEP;
    sky130_icary_sc_hsr__hvthdr base (.SLEEP(SLEEP));
endmodule
`endcelldefine

`default_nettype wire
`endif  // SKY130_ICARY_SC_HSR__HVTHDR_FUNCTIONAL_V
