# cell.tcl -- the ICARY cell frame on the hs row template (tech/template.tcl).
#
# ::icary::cell::frame params -> info
#   sites   cell width in 0.48 um sites
#   kapwr   1: add the KAPWR met2 track across the cell (port KAPWR)
#   nwell   1: draw the row's nwell band (kit edges, extended past the sides)
#   bodies  1: VPB port on the nwell, VNB port on a pwell strip (substrate)
#   implants 1: nsdm/psdm as full-width bands split at the implant edge
# Draws the VGND/VPWR met1 rails and li rails with mcons on the li tracks,
# the nwell band, sets prBoundary (FIXED_BBOX) and areaid.sc
# (MASKHINTS_STDCELL), and labels the power ports.  Returns
# {width height ports {NAME {layer box}} tracks {x ...}}.

namespace eval ::icary::cell {
  namespace path ::icary
}

proc ::icary::cell::T {key} { return [::icary::template::get $key] }

# ::icary::cell::edge --  clearance (nm) a layer keeps from the cell's side
#   edges so that any two abutting cells meet its spacing rule: half the
#   rule (current mode), rounded up to the grid.
proc ::icary::cell::edge {spacing_rule} {
  return [::icary::draw::snapup [expr {([::icary::rules::get $spacing_rule] + 1) / 2}]]
}

proc ::icary::cell::frame {params} {
  set who cell::frame
  set p [checkparams $who {
    sites {default 1 type int min 1 max 200 desc "width in sites"}
    kapwr {default 0 type bool desc "KAPWR met2 track"}
    nwell {default 1 type bool desc "nwell band"}
    bodies {default 1 type bool desc "VPB (nwell) and VNB (substrate) body ports"}
    implants {default 1 type bool desc "full-width nsdm/psdm bands as the kit's cells"}
  } $params]
  set W [expr {[dict get $p sites] * [T site_width]}]
  set H [T row_height]
  set rm [T rail_m1_half]
  set rl [T rail_li_half]
  set ports {}
  if {[dict get $p nwell]} {
    set e [T nwell_xext]
    ::icary::draw::rect nwell [expr {-$e}] [T nwell_bottom] [expr {$W + $e}] [T nwell_top]
  }
  foreach {net yc use} [list VGND 0 ground VPWR $H power] {
    set mb [list 0 [expr {$yc - $rm}] $W [expr {$yc + $rm}]]
    ::icary::draw::rect met1 {*}$mb
    ::icary::draw::rect li 0 [expr {$yc - $rl}] $W [expr {$yc + $rl}]
    # one mcon per li1 x-track, centred on it
    set c [::icary::rules::min ct.1]
    for {set x [T li1_xoffset]} {$x < $W} {incr x [T li1_xpitch]} {
      ::icary::draw::cut mcon [::icary::draw::snap [expr {$x - $c / 2}]] \
        [::icary::draw::snap [expr {$yc - $c / 2}]]
    }
    ::icary::draw::label $net met1 {*}$mb inout $use
    dict set ports $net [list met1 $mb]
  }
  if {[dict get $p bodies]} {
    # body ports as the kit draws them: VPB on the nwell, VNB on a pwell
    # strip under the VGND rail (Magic then names the substrate VNB)
    set nb [list 0 [T nwell_bottom] $W $H]
    ::icary::draw::label VPB nwell {*}$nb inout power
    set pb [list 0 0 $W $rm]
    ::icary::draw::rect pwell {*}$pb
    ::icary::draw::label VNB pwell {*}$pb inout ground
    dict set ports VPB [list nwell $nb]
    dict set ports VNB [list pwell $pb]
  }
  if {[dict get $p kapwr]} {
    set kb [list 0 [T kapwr_m2_bottom] $W [T kapwr_m2_top]]
    ::icary::draw::rect met2 {*}$kb
    ::icary::draw::label KAPWR met2 {*}$kb inout power
    dict set ports KAPWR [list met2 $kb]
  }
  if {[dict get $p implants]} {
    # full-width implant bands like the kit's cells, so that abutting
    # implants merge instead of leaving slivers (nsd.1/psd.1)
    ::icary::draw::hint NSDM [list [list 0 [T nsdm_bottom] $W [T implant_edge]]]
    ::icary::draw::hint PSDM [list [list 0 [T implant_edge] $W [T psdm_top]]]
  }
  if {$::icary::draw::enabled} {
    # prBoundary and areaid.sc, in Magic's internal units
    magic::box values 0um 0um [um $W]um [um $H]um
    set bb [magic::box values]
    magic::property FIXED_BBOX $bb
    magic::property MASKHINTS_STDCELL $bb
  }
  set tracks {}
  for {set x [T li1_xoffset]} {$x < $W} {incr x [T li1_xpitch]} { lappend tracks $x }
  return [dict create width $W height $H ports $ports tracks $tracks]
}
