# Damage: the SLEEP_B nfet of iso0n's NAND stack removed (poly erased over
# its n diffusion, x 1.18..1.33 um, so its source and drain merge): the
# enable no longer breaks the pull-down path.  With SLEEP_B = 0 and A high
# the NAND pulls low (X = 1, not clamped) and a mid-rail A crowbars.  The
# truth-table check, the isolation check and LVS must all fail.
set base sky130_icary_sc_hsr__iso0n_1
set damage {
  erase_box poly 1.18 0.37 1.33 1.11
}
