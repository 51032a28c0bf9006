# Damage: a relaxed-mode nfet (two cuts on every strip); one of the two cuts
# of the source strip is removed.  The circuit is unchanged (LVS still
# matches); the relaxed-mode cut check must flag the node left with one cut.
::icary::rules::mode relaxed
set m [::icary::build::place nfet {w 0.65 l 0.15 nf 1 contacts min name M1} 0 0]
set devs [dict get $m devices]
::icary::build::remove_cut ndc [lindex [dict get $m cuts S] 0] ndiff li
