# block/post_pdn.tcl -- ORFS POST_PDN_TCL: redo the grid without trimming.
# pdngen trims a strap to its outermost via, which leaves the met2 KAPWR
# straps short of the bottom and top rows (their cells' KAPWR tracks would
# float); -skip_trim keeps them over the whole core (power-switch-facts.md
# 2b, pitfall d).  Calling it inside PDN_TCL fails (PDN-0179).
pdngen -ripup
pdngen -skip_trim
# The virtual VPWR is no port of the block: -pins met5 (pdn.tcl) made its
# met5 stripes a pin; the pin goes, the stripes stay.
set vpwr [[ord::get_db_block] findNet VPWR]
if {$vpwr eq "NULL"} { error "post_pdn.tcl: no net VPWR after pdngen" }
foreach bt [$vpwr getBTerms] { odb::dbBTerm_destroy $bt }
