# A deliberate test bug (issue 20): in a copy of a routed domain's
# extracted netlist, every header's SLEEP is on VGND, so the headers never
# switch off.  The standby check must fail on the copy: the virtual VPWR
# stays up and the KAPWR current is not cut (tests/lib/patch.tcl).
set damage {kind headerson}
