# A deliberate test bug (issue 23): in a copy of a routed domain's powered
# netlist, one canary bank's thermometer output is left unconnected.  The
# layout still connects it to its clamp, so the domain's LVS must fail on
# the copy (tests/lib/patch.tcl applies it; mk/domain.mk).
set damage {kind pinopen inst u_bank1 pin Q5}
