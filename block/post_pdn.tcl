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
# A domain with the canary banks (block/macro_place.tcl): pdngen cuts each
# met2 KAPWR strap around the banks' obstructions but lets it reach into
# their channels, where it sits over their pins (the detailed placer's
# blocked-layers check, DPL-0010, fails).  The band's rows hold no cell
# right of the banks' left edge (block/tapcell_psw.tcl), so every KAPWR
# strap right of that edge starts at the band's top, and the vias below it
# go; the first column's strap, left of the banks, stays whole (its taps
# feed the banks' KAPWR tracks).
if {[info exists ::env(ICARY_BANKS)] && $::env(ICARY_BANKS) ne ""} {
  set block [ord::get_db_block]
  set xl {}; set yt {}
  foreach n $::env(ICARY_BANKS) {
    set bb [[$block findInst $n] getBBox]
    lappend xl [$bb xMin]; lappend yt [$bb yMax]
  }
  set r0 [lindex [$block getRows] 0]
  set xl [tcl::mathfunc::min {*}$xl]
  set yt [expr {[tcl::mathfunc::max {*}$yt] + [[$r0 getSite] getHeight]}]
  set kapwr [$block findNet KAPWR]
  if {$kapwr eq "NULL"} { error "post_pdn.tcl: no net KAPWR after pdngen" }
  set cut 0; set gone 0
  foreach sw [$kapwr getSWires] {
    foreach w [$sw getWires] {
      if {[$w xMax] <= $xl || [$w yMin] >= $yt} continue
      if {[$w isVia]} { odb::dbSBox_destroy $w; incr gone; continue }
      if {[[$w getTechLayer] getName] ne "met2"} continue
      if {[$w yMax] > $yt} {
        odb::dbSBox_create $sw [$w getTechLayer] [$w xMin] $yt [$w xMax] [$w yMax] [$w getWireShapeType]
        incr cut
      }
      odb::dbSBox_destroy $w
      incr gone
    }
  }
  # the first column's strap, left of the banks: pdngen cut it beside them
  # (their abstract LEF gives their KAPWR track as an obstruction, 0.08 um
  # from the strap) and dropped the pieces as floating, so the taps that
  # abut the banks were fed by nothing; it is made whole again, from the
  # core's bottom to its top piece's end (beside the banks only the banks'
  # own KAPWR track and tap, KAPWR too, are within met2 spacing of it)
  set col {}
  foreach sw [$kapwr getSWires] {
    foreach w [$sw getWires] {
      if {[$w isVia] || [[$w getTechLayer] getName] ne "met2" || [$w xMax] > $xl} continue
      lappend col [list $sw $w [$w xMin] [$w xMax] [$w yMax]]
    }
  }
  if {![llength $col]} { error "post_pdn.tcl: no met2 KAPWR strap left of the banks (the first tap column's)" }
  if {[llength [lsort -unique [lmap c $col { lrange $c 2 3 }]]] != 1} {
    error "post_pdn.tcl: the met2 KAPWR shapes left of the banks are not one strap: [lmap c $col { lrange $c 2 4 }]"
  }
  lassign [lindex $col 0] sw0 w0 sx0 sx1
  set layer [$w0 getTechLayer]
  set type [$w0 getWireShapeType]
  set top [tcl::mathfunc::max {*}[lmap c $col { lindex $c 4 }]]
  foreach c $col { odb::dbSBox_destroy [lindex $c 1] }
  odb::dbSBox_create $sw0 $layer $sx0 [[$block getCoreArea] yMin] $sx1 $top $type
  puts "post_pdn.tcl: KAPWR shapes below the banks' band top, right of their left edge: $gone removed, $cut straps restarted at the band top; the first column's strap made whole from [llength $col] pieces"
}
