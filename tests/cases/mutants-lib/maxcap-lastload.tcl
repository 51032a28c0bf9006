# A deliberate test bug (issue 47): a copy of our tt_025C_1v80 Liberty in
# which bufkapwr_2's X carries its tables' last load as max_capacitance
# (0.35 pF, what the writer gave before), a load at which its own table
# gives a transition past the library's max_transition; the max_capacitance
# check (scripts/libmaxcap.tcl) must fail on the copy (tests/lib/patch.tcl
# applies it; mk/char.mk).
set damage {kind maxcap cell sky130_icary_sc_hsr__bufkapwr_2 pin X}
