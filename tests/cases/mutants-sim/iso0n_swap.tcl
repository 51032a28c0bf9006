# Damage: the labels A and SLEEP_B of iso0n swapped (the enable now drives
# the nfet at the VGND end of the NAND stack, A the one at Y).  X = A & SLEEP_B is
# symmetric in its two inputs, so the truth table and the crowbar sweep
# cannot see this swap; netgen LVS against the LVS schematic must fail
# (the series stack order differs).
set base sky130_icary_sc_hsr__iso0n_1
set damage {
  swaplabels A SLEEP_B
}
