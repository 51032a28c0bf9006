# Our well tap abutting itself, kit hs taps and kit hs cells on both sides, in
# a normal and a flipped row.  (A kit tap ties its nwell to VPWR: in a gated
# row it must not share an nwell with ours; this row checks geometry only.)
set rows {
  {N  {sky130_icary_sc_hsr__tapkapwrvgnd_1 sky130_icary_sc_hsr__tapkapwrvgnd_1 sky130_fd_sc_hs__tapvpwrvgnd_1 sky130_icary_sc_hsr__tapkapwrvgnd_1 sky130_fd_sc_hs__nand2_1 sky130_icary_sc_hsr__tapkapwrvgnd_1}}
  {MX {sky130_fd_sc_hs__inv_1 sky130_icary_sc_hsr__tapkapwrvgnd_1 sky130_fd_sc_hs__tapvpwrvgnd_1 sky130_icary_sc_hsr__tapkapwrvgnd_1 sky130_icary_sc_hsr__tapkapwrvgnd_1 sky130_fd_sc_hs__inv_1}}
}
