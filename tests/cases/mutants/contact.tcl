# Damage: a min-mode nfet with one cut per strip (contacts min) in its guard
# ring; the only cut of the drain strip is removed (diff and li repainted over
# the hole).  LVS against the parameters' netlist must fail.
::icary::rules::mode min
set m [::icary::build::place nfet {w 0.65 l 0.15 nf 1 contacts min name M1} 0 0]
set devs [dict get $m devices]
::icary::build::remove_cut ndc [lindex [dict get $m cuts D] 0] ndiff li
