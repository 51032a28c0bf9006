# The template row: our well tap around kit hs cells, a normal row and a
# flipped (MX) row above it sharing the VPWR rail.  Used for docs/template.png
# and the tap-cell DRC/LVS checks.
set rows {
  {N  {sky130_icary_sc_hsr__tapkapwrvgnd_1 sky130_fd_sc_hs__inv_1 sky130_icary_sc_hsr__tapkapwrvgnd_1 sky130_fd_sc_hs__buf_2 sky130_icary_sc_hsr__tapkapwrvgnd_1}}
  {MX {sky130_icary_sc_hsr__tapkapwrvgnd_1 sky130_fd_sc_hs__inv_1 sky130_icary_sc_hsr__tapkapwrvgnd_1 sky130_fd_sc_hs__buf_2 sky130_icary_sc_hsr__tapkapwrvgnd_1}}
}
# top-level KAPWR/VPWR/VGND ports for the well-bias check (make wellbias)
set power_labels 1
