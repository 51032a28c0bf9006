# A deliberate test bug (issue 49): in a copy of a routed domain's extracted
# netlist, the first retention flip-flop's storage pair is one node (its
# port qbs on the net of its qs), which sits at the pair's metastable
# point.  Both standby methods must fail on the copy with an
# error naming that flip-flop, and give no current figure
# (tests/lib/patch.tcl).
set damage {kind loopshort}
