# A planted fault for the LEF check: the internal met2 routing of srdfxtp_1
# left out of the OBS (a router could then run met2 through the cell and
# short it).  The check must report the GDS met2 not under any LEF rectangle.
set damage {cell sky130_icary_sc_hsr__srdfxtp_1 pin OBS dropobs met2}
