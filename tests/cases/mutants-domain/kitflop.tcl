# A deliberate test bug (issue 22): in a copy of a routed domain's powered
# netlist, one retention flip-flop of ours (in a domain without one, a kit
# logic cell) is made the kit's dfxtp_1, a flop the mapping left in place.
# The kit flip-flop check must fail on the copy (tests/lib/patch.tcl).
set damage {kind kitflop}
