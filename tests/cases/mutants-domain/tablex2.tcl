# A deliberate test bug (issue 49): in a copy of a domain's standby tables
# (tcl/icary/leak.tcl), the cell type with the largest part of the KAPWR
# current with the headers off has every current doubled.  The block figure
# moves and the cross-check against the full transistor-level run must
# fail on it (tests/lib/patch.tcl).
set damage {kind tablex2}
