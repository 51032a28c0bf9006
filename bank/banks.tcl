# bank/banks.tcl -- the nine-step canary banks (issue 9, release 3): their
# description, from which everything of a bank is generated (cells, Verilog
# netlist for OpenROAD, SPICE netlist for LVS, Verilog model, placement).
#
# A bank is one row: our well tap, canary 1, tap, canary 2, ... canary 9, tap
# (each canary 23.52 um between two taps: every diffusion within 11.8 um of
# a tap, LU.2/LU.3), on the hs row template, with the KAPWR met2 track, VPWR
# and VGND rails abutted through.  VPWR is the virtual rail like the core
# flip-flops' (the bank sits in the gated domain it watches).  Signals:
# CLK, D, SLEEP_B to every canary, Q1..Q9 out, routed by OpenROAD on met1-
# met4 (bank/route.tcl).
#
# Thermometer readout: write the bank's test value (D = state, a CLK edge at
# 1.8 V), SLEEP_B low, VPWR off, KAPWR to the level under test and held,
# KAPWR back to 1.8 V, VPWR on, SLEEP_B high (CLK low): Q1..Q9 read the
# state each canary kept; a canary that lost it reads the other value.  The
# canaries are in order of weakness, so the count of lost states is a
# thermometer code: Q9 flips first.
#
# steps: the nine canaries, in order (1 nearest the core).  A cell with
# parameters {} is a library canary of cells/cells.tcl; one with parameters
# is a bank-only canary drawn by the core cell's generator with them (and a
# schematic, written apart from the layout, cells/<func>/<cell>.spice).  Widths: the four library steps
# and, between and above them, 0.48 um and 0.55 um with the other NAND's
# pfets at 0.50 um, then nfet_01v8_lvt at 0.42, 0.50 and 0.60 um (the width
# alone flattens out at the slow corners, docs/cells.md; lvt at 0.42 fails
# 70 mV above svt at 0.74 at tt, 10-30 mV at ss).  Step 5: at ss 25 C every
# nfet width from 0.555 to 0.70 um loses the state at 185 mV (a model bin
# edge between 0.55 and 0.555 um: 170 mV at 0.55), as step 6 (0.70) does,
# and 0.55 alone ties step 4 at tt and ss 100 C (100 / 195 mV); 0.55 with
# the other NAND's pfets at 0.50 um fails at 105 / 170 / 205 mV (tt, ss 25 C,
# ss 100 C), between steps 4 and 6 at every corner.  (Was 0.60 um, 185 mV
# at ss 25 C as step 6, once the DC sweep was converged in gmin.)
set ::icary::banks {
  sky130_icary_sc_hsr__canarybank1 {
    core sky130_icary_sc_hsr__srdfxtp_1
    state 1
    steps {
      sky130_icary_sc_hsr__srdfxtpc1s1_1 {}
      sky130_icary_sc_hsr__srdfxtpc1b2_1 {wn1 0.48}
      sky130_icary_sc_hsr__srdfxtpc1s2_1 {}
      sky130_icary_sc_hsr__srdfxtpc1s3_1 {}
      sky130_icary_sc_hsr__srdfxtpc1b5_1 {wn1 0.55 wp2 0.50}
      sky130_icary_sc_hsr__srdfxtpc1s4_1 {}
      sky130_icary_sc_hsr__srdfxtpc1b7_1 {wn1 0.42 fn1 lvt}
      sky130_icary_sc_hsr__srdfxtpc1b8_1 {wn1 0.50 fn1 lvt}
      sky130_icary_sc_hsr__srdfxtpc1b9_1 {wn1 0.60 fn1 lvt}
    }
  }
  sky130_icary_sc_hsr__canarybank0 {
    core sky130_icary_sc_hsr__srdfxtp_1
    state 0
    steps {
      sky130_icary_sc_hsr__srdfxtpc0s1_1 {}
      sky130_icary_sc_hsr__srdfxtpc0b2_1 {wn2 0.48}
      sky130_icary_sc_hsr__srdfxtpc0s2_1 {}
      sky130_icary_sc_hsr__srdfxtpc0s3_1 {}
      sky130_icary_sc_hsr__srdfxtpc0b5_1 {wn2 0.55 wp1 0.50}
      sky130_icary_sc_hsr__srdfxtpc0s4_1 {}
      sky130_icary_sc_hsr__srdfxtpc0b7_1 {wn2 0.42 fn2 lvt}
      sky130_icary_sc_hsr__srdfxtpc0b8_1 {wn2 0.50 fn2 lvt}
      sky130_icary_sc_hsr__srdfxtpc0b9_1 {wn2 0.60 fn2 lvt}
    }
  }
}
set ::icary::bank_tap sky130_icary_sc_hsr__tapkapwrvgnd_1
