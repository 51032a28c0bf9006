# A planted fault for the well-bias check: a kit tapvpwrvgnd_1 in the same
# nwell as our KAPWR tap ties the well to VPWR too (KAPWR shorted to the
# virtual rail through the well).  DRC-clean geometry; the well-bias check
# must fail on it (tests/wellbias.test).
set power_labels 1
set rows {
  {N {sky130_icary_sc_hsr__tapkapwrvgnd_1 sky130_fd_sc_hs__inv_1 sky130_fd_sc_hs__tapvpwrvgnd_1 sky130_fd_sc_hs__inv_1}}
}
