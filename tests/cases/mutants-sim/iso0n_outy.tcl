# Damage: the output label X moved from the output inverter's drain strip to
# the NAND output Y (the inverter's gate net, li strip at x = 1.04 um):
# pin X now carries !(A & SLEEP_B).  The truth-table check and LVS must fail.
set base sky130_icary_sc_hsr__iso0n_1
set damage {
  movelabel X 1.04 2.2 li
}
