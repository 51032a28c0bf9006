# block/macro_place.tcl -- ORFS MACRO_PLACEMENT_TCL of a make domain run with
# MONITOR=banks: the canary banks (CLASS BLOCK, three rows high: a channel row,
# their cells' row, a channel row) placed in a band at the core's bottom
# left, where scripts/domain.tcl's plan keeps room for them
# (::icary::domain::plan bandw, bandrows).
#   bank i of ICARY_BANKS at row 4i, flipped (MX): its cells' row is then
#   core row 4i+1, an MX row, its rails on that row's rails; its left edge
#   one tap right of the first tap column's tap (ICARY_COL_OFFSET_SITES,
#   TAP_CELL_NAME wide): a second tap there (block/tapcell_psw.tcl) abuts
#   both, so that the bank's KAPWR met2 track meets theirs, which the
#   column's KAPWR strap feeds (block/pdn.tcl), and the strap keeps its
#   spacing to the bank (its LEF gives its KAPWR track as an obstruction:
#   0.08 um from it pdngen cut the strap); the rails of the row segment
#   left of it abut its VPWR and VGND rails.  The row between two banks
#   and the one above the last stay empty over the banks' span
#   (block/tapcell_psw.tcl cuts them, and the band's rows right of them).
# All are LOCKED; ORFS's macro placer then finds no unfixed macro and
# skips.  An instance missing, or one that does not fit, is an error.
set block [ord::get_db_block]
set db [ord::get_db]
foreach v {ICARY_BANKS ICARY_COL_OFFSET_SITES TAP_CELL_NAME} {
  if {![info exists ::env($v)] || $::env($v) eq ""} { error "macro_place.tcl: $v is not set" }
}
set tap [$db findMaster $::env(TAP_CELL_NAME)]
if {$tap eq "NULL"} { error "macro_place.tcl: no LEF master $::env(TAP_CELL_NAME)" }
set rows [$block getRows]
if {![llength $rows]} { error "macro_place.tcl: the block has no rows" }
set row0 [lindex [lsort -integer -index 1 [lmap r $rows { list $r [lindex [$r getOrigin] 1] }]] 0 0]
set sw [[$row0 getSite] getWidth]
set rh [[$row0 getSite] getHeight]
set core [$block getCoreArea]
set x [expr {[$core xMin] + $::env(ICARY_COL_OFFSET_SITES) * $sw + 2 * [$tap getWidth]}]
set i 0
foreach n $::env(ICARY_BANKS) {
  set inst [$block findInst $n]
  if {$inst eq "NULL"} { error "macro_place.tcl: no instance $n (ICARY_BANKS)" }
  set y [expr {[$core yMin] + 4 * $i * $rh}]
  $inst setOrient MX
  $inst setLocation $x $y
  $inst setPlacementStatus LOCKED
  set bb [$inst getBBox]
  if {[$bb xMax] > [$core xMax] || [$bb yMax] > [$core yMax]} {
    error "macro_place.tcl: $n ([[$inst getMaster] getName]) at ([$bb xMin] [$bb yMin]) reaches past the core ([$core xMax] [$core yMax])"
  }
  puts "macro_place.tcl: $n at [expr {double($x) / [$block getDbUnitsPerMicron]}] [expr {double($y) / [$block getDbUnitsPerMicron]}] MX LOCKED"
  incr i
}
