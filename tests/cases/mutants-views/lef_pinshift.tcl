# A planted fault for the LEF check (scripts/lefcheck.tcl): the input pin A
# of iso0n_1 moved 1 um right, off its li1 shape.  The check must report the
# rectangle off the A net.
set damage {cell sky130_icary_sc_hsr__iso0n_1 pin A shift {1.0 0}}
