# A planted fault for the LEF check: the VPB pin (nwell, which OpenROAD does
# not see with the hs tech LEF) of tiehi_1 moved 1 um up, half off the nwell.
set damage {cell sky130_icary_sc_hsr__tiehi_1 pin VPB shift {0 1.0}}
