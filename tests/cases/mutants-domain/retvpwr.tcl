# A deliberate test bug (issue 22): in a copy of a routed domain's powered
# netlist, SLEEP_B of one retention flip-flop is put on the virtual VPWR,
# which loses power in standby.  The layout drives it from the always-on
# tree, so the domain's LVS must fail on the copy (tests/lib/patch.tcl).
set damage {kind retvpwr}
