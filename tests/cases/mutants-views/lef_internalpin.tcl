# A planted fault for the LEF check: the internal storage node qs of
# srdfrtp_1 (a text label for probing, not a port) written as a pin, on its
# own li1 shape.  The check must report a pin that the definition does not
# name.
set damage {cell sky130_icary_sc_hsr__srdfrtp_1 pin qs addpin {li1 21.105 0.605 21.275 2.215}}
