# A planted fault for the LEF check: the output X of bufkapwr_2 declared an
# input.  The check must report the direction against definition.tcl.
set damage {cell sky130_icary_sc_hsr__bufkapwr_2 pin X direction INPUT}
