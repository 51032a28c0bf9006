# cells/tapkapwrvgnd/layout.tcl -- well tap for gated rows (1 site).
#
# The nwell is tied to KAPWR (always on), never to the row's virtual VPWR:
# KAPWR devices' wells must not follow VPWR down when the headers open
# (docs/template.md, "Well bias in gated rows").  The substrate is tied to
# VGND.  ntap -> li -> mcon -> met1 -> via -> KAPWR met2 track; ptap -> li ->
# VGND li rail.  Pins: KAPWR (met2), VPWR, VGND (met1 rails).

proc ::icary::cells::tapkapwrvgnd {params} {
  set p [::icary::checkparams cells::tapkapwrvgnd {
    sites {default 1 type int min 1 max 1 desc "width in sites"}
  } $params]
  set f [::icary::cell::frame [list sites [dict get $p sites] kapwr 1 bodies 0]]
  set T ::icary::template::get
  set um ::icary::um
  set xc [lindex [dict get $f tracks] 0]
  set c [::icary::rules::min licon.1]
  set x [::icary::draw::snap [expr {$xc - $c / 2}]]
  # substrate tap below the implant edge, its li running down into the VGND li rail
  set py1 [expr {[$T rail_li_half] + [::icary::rules::get li.3]}]
  set py2 [expr {[$T implant_edge] - [::icary::rules::get difftap.11] - [::icary::rules::get difftap.3]}]
  set pt [::icary::prim::tapstrip [list x [$um $x] y [$um $py1] len [$um [expr {$py2 - $py1}]] \
    orient v type ptap met1 0 label 0]]
  lassign [lindex [dict get $pt ports B] 1] a b cc d
  ::icary::draw::rect li $a 0 $cc $b
  # nwell tap: from the nwell edge (+difftap.10) up to li.3 below the VPWR li rail
  set ny1 [expr {[$T nwell_bottom] + [::icary::rules::get difftap.10]}]
  set ny2 [expr {[$T row_height] - [$T rail_li_half] - [::icary::rules::get li.3]}]
  set nt [::icary::prim::tapstrip [list x [$um $x] y [$um $ny1] len [$um [expr {$ny2 - $ny1}]] \
    orient v type ntap met1 0 label 0]]
  # li -> met1 -> met2 joining the ntap's li to the KAPWR track; every layer
  # keeps half its spacing rule inside the cell sides (abutment), met1 keeps
  # m1.2 below the VPWR rail
  set W [dict get $f width]
  set vtop [expr {min($ny2, [$T row_height] - [$T rail_m1_half] - [::icary::rules::get m1.2])}]
  set vbot [expr {min([$T kapwr_m2_bottom], $vtop - [::icary::prim::viastack_minlen li met2])}]
  foreach {bottom top space} {li met1 li.3 met1 met2 m1.2} {
    set vw [expr {$W - 2 * [::icary::cell::edge $space]}]
    set vx [::icary::draw::snap [expr {($W - $vw) / 2}]]
    ::icary::prim::viastack [list x [$um $vx] y [$um $vbot] w [$um $vw] h [$um [expr {$vtop - $vbot}]] \
      bottom $bottom top $top label 0]
  }
  return $f
}
