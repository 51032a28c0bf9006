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
  set f [::icary::cell::frame [list sites [dict get $p sites] kapwr 1 bodies 0 implants 0]]
  set T ::icary::template::get
  set um ::icary::um
  set xc [lindex [dict get $f tracks] 0]
  set c [::icary::rules::min licon.1]
  set x [::icary::draw::snap [expr {$xc - $c / 2}]]
  # substrate tap below the implant edge, its li running down into the VGND
  # li rail.  Implants as full-width bands (hints below): psdm around the
  # ptap ending nsd.2 below the lowest psdm band edge of the kit cells it may
  # abut (psdm_low_edge), nsdm around the ntap starting nsd.2 above the
  # neighbours' nsdm band.
  # The ptap starts where the kit tap's does, nsd.1 + nsd.5a above the
  # bottom of the nsdm band, so the psdm leaves the band's corner whole.
  set enc [::icary::rules::get nsd.5a]
  set py1 [expr {max([$T rail_li_half] + [::icary::rules::get li.3], \
    [$T nsdm_bottom] + [::icary::rules::get nsd.1] + $enc)}]
  set py2 [expr {min([$T implant_edge] - [::icary::rules::get difftap.11] - [::icary::rules::get difftap.3], \
    [$T psdm_low_edge] - [::icary::rules::get nsd.2] - $enc)}]
  set pt [::icary::prim::tapstrip [list x [$um $x] y [$um $py1] len [$um [expr {$py2 - $py1}]] \
    orient v type ptap met1 0 label 0]]
  lassign [lindex [dict get $pt ports B] 1] a b cc d
  ::icary::draw::rect li $a 0 $cc $b
  # nwell tap: nsd.2 clear of the neighbours' nsdm band, up to li.3 below the
  # VPWR li rail and leaving a psdm band of psd.1 at the top
  set ny1 [expr {max([$T nwell_bottom] + [::icary::rules::get difftap.10], \
    [$T implant_edge] + [::icary::rules::get nsd.2] + $enc)}]
  set ny2 [expr {min([$T row_height] - [$T rail_li_half] - [::icary::rules::get li.3], \
    [$T psdm_top] - [::icary::rules::get nsd.1] - $enc)}]
  set nt [::icary::prim::tapstrip [list x [$um $x] y [$um $ny1] len [$um [expr {$ny2 - $ny1}]] \
    orient v type ntap met1 0 label 0]]
  # implants as full-width bands, as the kit tap draws them: nsdm around the
  # ntap, psdm around the ptap and under VPWR
  set W [dict get $f width]
  # (no nsdm strip under the VGND rail, unlike the kit tap: Magic 8.3.629
  # wrote only the first of two NSDM hint rectangles of this cell to GDS)
  ::icary::draw::hint NSDM [list [list 0 [expr {$ny1 - $enc}] $W [expr {$ny2 + $enc}]]]
  ::icary::draw::hint PSDM [list [list 0 [expr {$py1 - $enc}] $W [expr {$py2 + $enc}]] \
    [list 0 [expr {$ny2 + $enc}] $W [$T psdm_top]]]
  # li -> met1 -> met2 joining the ntap's li to the KAPWR track; every layer
  # keeps half its spacing rule inside the cell sides (abutment), met1 keeps
  # m1.2 below the VPWR rail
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
