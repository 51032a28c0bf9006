# cells/cells.tcl -- the ICARY cell list: name, function folder, rule mode,
# parameters of the function's layout proc.  A new drive strength is a new
# line here, not a new file.  Each function folder holds layout.tcl (places
# primitives, routes), definition.tcl (pins, function, supplies, Liberty
# attributes) and one SPICE schematic per cell, written apart from the layout.
set ::icary::library sky130_icary_sc_hsr
set ::icary::cells {
  sky130_icary_sc_hsr__tapkapwrvgnd_1 tapkapwrvgnd min     {}
  sky130_icary_sc_hsr__bufkapwr_2     bufkapwr     min     {drive 2}
  sky130_icary_sc_hsr__bufkapwr_4     bufkapwr     min     {drive 4}
  sky130_icary_sc_hsr__bufkapwr_8     bufkapwr     min     {drive 8}
}
lappend ::icary::cells \
  sky130_icary_sc_hsr__iso0n_1    iso0n  min {} \
  sky130_icary_sc_hsr__iso1p_1    iso1p  min {} \
  sky130_icary_sc_hsr__tiehi_1    tiehi  min {} \
  sky130_icary_sc_hsr__tielo_1    tielo  min {} \
  sky130_icary_sc_hsr__hvthdr_4   hvthdr min {fingers 4} \
  sky130_icary_sc_hsr__hvthdr_8   hvthdr min {fingers 8} \
  sky130_icary_sc_hsr__hvthdr_16  hvthdr min {fingers 16}
# Release 2: retention flip-flops (slave latch and its clock gate on KAPWR)
lappend ::icary::cells \
  sky130_icary_sc_hsr__srdfxtp_1  srdfxtp min {} \
  sky130_icary_sc_hsr__srdfrtp_1  srdfrtp min {wn2 0.49}
# Release 2: the leakage-feedback flip-flop (fast devices on the active
# path, sleep and feedback devices on the fast slave gate's rails)
lappend ::icary::cells \
  sky130_icary_sc_hsr__srlfdfxtp_1 srlfdfxtp min {wp2 0.74 wpf 0.74}
# Release 2: canaries of srdfxtp_1 (issue 9).  Same generator, one storage-
# loop NAND's nfets widened (its P/N ratio lowered) so that the cell loses
# one state at a higher KAPWR than the core cell: c1 = loses a stored 1
# (qs NAND, wn1), c0 = loses a stored 0 (qbs NAND, wn2); s1..s4 = step, in
# thermometer order (s4 fails first).  Widths and spacing: char/retention.tcl
# (canary) and docs/cells.md.
lappend ::icary::cells \
  sky130_icary_sc_hsr__srdfxtpc1s1_1 srdfxtp min {canary 1 step 1 wn1 0.46} \
  sky130_icary_sc_hsr__srdfxtpc1s2_1 srdfxtp min {canary 1 step 2 wn1 0.50} \
  sky130_icary_sc_hsr__srdfxtpc1s3_1 srdfxtp min {canary 1 step 3 wn1 0.54} \
  sky130_icary_sc_hsr__srdfxtpc1s4_1 srdfxtp min {canary 1 step 4 wn1 0.74} \
  sky130_icary_sc_hsr__srdfxtpc0s1_1 srdfxtp min {canary 0 step 1 wn2 0.46} \
  sky130_icary_sc_hsr__srdfxtpc0s2_1 srdfxtp min {canary 0 step 2 wn2 0.50} \
  sky130_icary_sc_hsr__srdfxtpc0s3_1 srdfxtp min {canary 0 step 3 wn2 0.54} \
  sky130_icary_sc_hsr__srdfxtpc0s4_1 srdfxtp min {canary 0 step 4 wn2 0.74}
