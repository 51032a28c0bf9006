# block/post_pdn.tcl -- ORFS POST_PDN_TCL: redo the grid without trimming.
# pdngen trims a strap to its outermost via, which leaves the met2 KAPWR
# straps short of the bottom and top rows (their cells' KAPWR tracks would
# float); -skip_trim keeps them over the whole core (power-switch-facts.md
# 2b, pitfall d).  Calling it inside PDN_TCL fails (PDN-0179).
pdngen -ripup
pdngen -skip_trim
