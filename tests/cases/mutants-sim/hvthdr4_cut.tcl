# Damage: the li strip that joins one drain strip of hvthdr_4 to the VPWR
# rail cut (x 0.955..1.125 um, y 2.95..3.20 um); that strip serves two of
# the four fingers, so the switch keeps half its width.  The Ron check
# (extracted Ron <= 1.5 x the Ron of the LVS schematic, i.e. of W = 4.48 um)
# and LVS must fail.
set base sky130_icary_sc_hsr__hvthdr_4
set damage {
  erase_box li 0.955 2.95 1.125 3.20
}
