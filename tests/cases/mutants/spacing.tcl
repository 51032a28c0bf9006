# Damage: two li->met1 via stacks (min mode) 1 um apart; a met1 stub grown
# from the first toward the second leaves a met1 gap 0.03 um below m1.2 (li
# and mcons untouched).  Both DRC decks must flag m1.2 and nothing else.
::icary::rules::mode min
set a [::icary::prim::viastack {x 0 y 0 w 0.6 h 0.6 top met1 name A}]
set b [::icary::prim::viastack {x 1.6 y 0 w 0.6 h 0.6 top met1 name B}]
set gap [expr {[::icary::rules::min m1.2] - 30}]
lassign [dict get $a bbox] x1 y1 x2 y2
set bx1 [lindex [dict get $b bbox] 0]
::icary::draw::rect met1 $x2 $y1 [expr {$bx1 - $gap}] $y2
