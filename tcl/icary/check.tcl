# check.tcl -- layout checks on flattened geometry (::icary::gds::flatten).
#
#   ::icary::check::cuts flat ?mincuts?   cuts joining each pair of conductors
#   ::icary::check::minedges flat         edges sitting exactly at a rule minimum
#   ::icary::check::report records        aligned text table of either result
#   ::icary::check::layers flat           named (and derived) layers, merged
#
# All geometry in integer nm; rule values from ::icary::rules::min.

namespace eval ::icary::check {
  # Drawn layers (GDS layer/datatype) by name.
  variable gdslayers {
    nwell 64/20 diff 65/20 tap 65/44 poly 66/20 licon 66/44 li 67/20
    mcon 67/44 met1 68/20 via 68/44 met2 69/20 via2 69/44 met3 70/20
  }
  # Derived layers (see layers): sd = diff - poly (source/drain regions),
  # gate = diff & poly, difftap = diff | tap, licon_diff / licon_tap = licons
  # over diff / tap, licon_poly = licons over poly and not over diff or tap.

  # Cut layers: cut {lower conductors} upper.  A licon that touches diff or tap
  # joins that (sd or tap) to li; otherwise the poly under it.
  variable cutdefs {
    licon {sd tap poly} li
    mcon  {li}          met1
    via   {met1}        met2
    via2  {met2}        met3
  }

  # What minedges measures for each rule:
  #   width  RULE LAYER              facing edges of one shape, inside between
  #   space  RULE LAYER_A LAYER_B    facing edges with nothing of A or B between
  #   enc    RULE_ALL RULE_ONE OUTER CUTS  enclosure of each cut, all four sides
  #                                  (RULE_ALL) / best opposite pair (RULE_ONE)
  #   endcap RULE                    poly extension past diff at the gate
  #   sdext  RULE                    diff extension past the gate
  #   area   RULE LAYER              area of each connected shape
  variable checks {
    {width difftap.1 diff}  {width difftap.1 tap}  {width poly.1a poly}
    {width li.1 li}  {width m1.1 met1}  {width m2.1 met2}  {width m3.1 met3}
    {width nwell.1 nwell}
    {space difftap.3 difftap difftap}  {space poly.2 poly poly}
    {space licon.2 licon licon}  {space li.3 li li}  {space ct.2 mcon mcon}
    {space m1.2 met1 met1}  {space via.2 via via}  {space m2.2 met2 met2}
    {space via2.2 via2 via2}  {space m3.2 met3 met3}  {space nwell.2a nwell nwell}
    {space poly.4 poly diff}  {space poly.5 poly tap}
    {space licon.11 licon_diff gate}  {space licon.14 licon_poly diff}
    {enc licon.5a licon.5c diff licon_diff}  {enc {} licon.7 tap licon_tap}
    {enc licon.8 licon.8a poly licon_poly}  {enc {} li.5 li licon}
    {enc ct.4 {} li mcon}  {enc m1.4 m1.5 met1 mcon}  {enc via.4a via.5a met1 via}
    {enc m2.4 m2.5 met2 via}  {enc via2.4 via2.5 met2 via2}  {enc m3.4 {} met3 via2}
    {endcap poly.8}  {sdext poly.7}
    {area li.6 li}  {area m1.6 met1}  {area m2.6 met2}  {area m3.6 met3}
  }
  # Rules of tech/rules.tcl that minedges does not measure, and why.  Size
  # rules are exact and never reported.
  variable unchecked {
    difftap.2 "transistor width: needs device recognition"
    difftap.8 "nwell enclosure of pdiff: needs implant layers"
    difftap.9 "ndiff to nwell: needs implant layers"
    difftap.10 "nwell enclosure of ntap: needs implant layers"
    difftap.11 "ptap to nwell: needs implant layers"
    licon.9 "poly licon to pdiff: needs implant layers"
    nsd.10b "tap implant area: needs implant layers"
    hvtp.4 "pfet to hvtp: needs implant layers"
    hvtp.3 "hvtp enclosure of a gate: implant layers, drawn by Magic (DRC checks them)"
    lvtn.3a "lvtn to a gate outside it: implant layers, drawn by Magic (DRC checks them)"
    lvtn.4b "lvtn enclosure of a gate: implant layers, drawn by Magic (DRC checks them)"
    lvtn.9 "lvtn to hvtp: implant layers, drawn by Magic (DRC checks them)"
    lvtn.3b "lvtn to a gate outside it in its source/drain direction: implant layers, drawn by Magic (DRC checks them)"
    licon.4 "diffusion licon to npc: npc, drawn by Magic (DRC checks them)"
    nsd.1 "nsdm width: implant layers, drawn by Magic (DRC checks them)"
    psd.1 "psdm width: implant layers, drawn by Magic (DRC checks them)"
    nsd.5a "implant enclosure of tap: implant layers, drawn by Magic"
    nsd.2 "implant spacing: implant layers, drawn by Magic"
    licon.15 "npc enclosure of poly licon: npc, drawn by Magic"
    npc.1 "npc width: npc, drawn by Magic"
  }
}

# ::icary::check::layers --
#   The named layers of a flattened layout, each merged into non-overlapping
#   rectangles, plus the derived layers (see the namespace header).
# Arguments: flat = dict "layer/dt" -> rects (from gds::flatten).
# Results: dict name -> rects.
proc ::icary::check::layers {flat} {
  variable gdslayers
  set L {}
  dict for {name key} $gdslayers {
    set rects [expr {[dict exists $flat $key] ? [dict get $flat $key] : {}}]
    dict set L $name [::icary::geom::merge $rects]
  }
  set diff [dict get $L diff]
  set poly [dict get $L poly]
  set tap [dict get $L tap]
  dict set L sd [::icary::geom::merge [::icary::geom::subtractall $diff $poly]]
  dict set L gate [::icary::geom::and $diff $poly]
  dict set L difftap [::icary::geom::merge [concat $diff $tap]]
  set ld {}; set lt {}; set lp {}
  foreach c [_cuts [dict get $L licon]] {
    if {[_hits $c $diff]} {
      lappend ld $c
    } elseif {[_hits $c $tap]} {
      lappend lt $c
    } elseif {[_hits $c $poly]} {
      lappend lp $c
    }
  }
  dict set L licon_diff $ld
  dict set L licon_tap $lt
  dict set L licon_poly $lp
  return $L
}

# _cuts: the individual cuts of a cut layer: bounding box of each connected
# shape (abutting or overlapping cut rectangles are one cut).
proc ::icary::check::_cuts {rects} {
  return [lmap g [::icary::geom::components $rects] { ::icary::geom::bbox $g }]
}

# _hits: 1 if rectangle r overlaps any of rects.
proc ::icary::check::_hits {r rects} {
  foreach x $rects {
    if {[::icary::geom::overlap $r $x]} { return 1 }
  }
  return 0
}

# ---------------------------------------------------------------- cuts

# ::icary::check::cuts --
#   Count the cuts joining each pair of connected conductor shapes.
# Arguments: flat = flattened layout; mincuts = if given (> 0), return only
#   the records with fewer cuts than that.
# Results: list of {lower upper ncuts x y cut}: conductor layer names (sd is
#   reported as diff), number of cuts, the centre (nm) of one of them, the cut
#   layer.  A cut with nothing under it or over it gives a record with lower
#   or upper "none" and ncuts 0 (so it is returned for any mincuts).
proc ::icary::check::cuts {flat {mincuts 0}} {
  variable cutdefs
  if {![string is integer -strict $mincuts] || $mincuts < 0} {
    ::icary::fail [list CHECK PARAM mincuts] "check::cuts: mincuts=\"$mincuts\" must be an integer >= 0"
  }
  set L [layers $flat]
  # component id of every conductor rectangle: comp(layer) = {{rect id} ...}
  foreach name {sd tap poly li met1 met2 met3} {
    set comp($name) {}
    set id 0
    foreach g [::icary::geom::components [dict get $L $name]] {
      foreach r $g { lappend comp($name) [list $r $id] }
      incr id
    }
  }
  set recs {}
  foreach {cut lowers upper} $cutdefs {
    set count {}
    foreach c [_cuts [dict get $L $cut]] {
      if {$cut eq "licon"} {
        set d [expr {[_hits $c [dict get $L diff]] || [_hits $c [dict get $L tap]]}]
        set lowers [expr {$d ? {sd tap} : {poly}}]
      }
      set lo {}
      foreach name $lowers {
        foreach id [_compsat $c $comp($name)] { lappend lo [list $name $id] }
      }
      set up [lmap id [_compsat $c $comp($upper)] { list $upper $id }]
      lassign $c x1 y1 x2 y2
      set xy [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
      if {![llength $lo] || ![llength $up]} {
        set ln [expr {[llength $lo] ? [_lname [lindex $lo 0 0]] : "none"}]
        set un [expr {[llength $up] ? $upper : "none"}]
        lappend recs [list $ln $un 0 {*}$xy $cut]
        continue
      }
      foreach l $lo {
        foreach u $up {
          set k [list $l $u]
          if {![dict exists $count $k]} { dict set count $k [list 0 $xy] }
          dict set count $k [list [expr {[lindex [dict get $count $k] 0] + 1}] [lindex [dict get $count $k] 1]]
        }
      }
    }
    dict for {k v} $count {
      lassign $k l u
      lappend recs [list [_lname [lindex $l 0]] [lindex $u 0] [lindex $v 0] {*}[lindex $v 1] $cut]
    }
  }
  if {$mincuts > 0} {
    set recs [lmap r $recs { expr {[lindex $r 2] < $mincuts ? $r : [continue]} }]
  }
  return $recs
}

proc ::icary::check::_lname {name} {
  return [expr {$name eq "sd" ? "diff" : $name}]
}

# _compsat: sorted ids of the components (list of {rect id}) overlapping r.
proc ::icary::check::_compsat {r comps} {
  set ids {}
  foreach ri $comps {
    if {[::icary::geom::overlap $r [lindex $ri 0]]} { lappend ids [lindex $ri 1] }
  }
  return [lsort -integer -unique $ids]
}

# ---------------------------------------------------------------- minedges

# ::icary::check::minedges --
#   Every edge pair of the layout that sits exactly at a rule minimum.
# Arguments: flat = flattened layout.
# Results: dict exact {records} below {records}; a record is
#   {rule layer x1 y1 x2 y2 value}: the rule id, the layer(s) measured, the
#   measured region (nm; for an enclosure of 0 a zero-width line) and the value
#   (nm, nm^2 for area rules).  exact: value == rules::min; below: value <
#   rules::min (DRC errors, listed separately).  Measured on merged geometry;
#   only facing edges (no corner-to-corner distances); spacing includes notches
#   of one shape.  See the checks variable for the rule to layer map.
proc ::icary::check::minedges {flat} {
  variable checks
  set L [layers $flat]
  set exact {}
  set below {}
  foreach c $checks {
    set args [lassign $c kind]
    foreach m [_$kind $L {*}$args] {
      set v [lindex $m end]
      set min [::icary::rules::min [lindex $m 0]]
      if {$v == $min} {
        lappend exact $m
      } elseif {$v < $min} {
        lappend below $m
      }
    }
  }
  return [dict create exact [lsort -unique $exact] below [lsort -unique $below]]
}

# _orient: the rects for measuring along x (as is) or along y (transposed).
proc ::icary::check::_orient {o rects} {
  return [expr {$o eq "x" ? $rects : [::icary::geom::transpose $rects]}]
}

# _rec: a record from a measurement {a lo b hi d} made in orientation o.
proc ::icary::check::_rec {rule layer o m} {
  lassign $m a lo b hi d
  if {$o eq "x"} { return [list $rule $layer $a $lo $b $hi $d] }
  return [list $rule $layer $lo $a $hi $b $d]
}

# ::icary::check::_pairs --
#   Measure between vertical edges E1 {{a lo hi} ...} and E2 {{b lo hi} ...}
#   lying to their right, mind <= b-a <= maxd, over the y range they share.
#   mode covered: keep the y sub-ranges where the strip a..b is inside X;
#   mode free: keep those where no rectangle of X enters the strip.
# Results: list of {a lo b hi d}.
proc ::icary::check::_pairs {E1 E2 mode X mind maxd} {
  set out {}
  foreach e1 $E1 {
    lassign $e1 a l1 h1
    foreach e2 $E2 {
      lassign $e2 b l2 h2
      set d [expr {$b - $a}]
      if {$d < $mind || $d > $maxd} { continue }
      set lo [expr {max($l1, $l2)}]
      set hi [expr {min($h1, $h2)}]
      if {$hi <= $lo} { continue }
      if {$d == 0} { lappend out [list $a $lo $b $hi 0]; continue }
      set strip [list $a $lo $b $hi]
      set near {}
      foreach x $X {
        set i [::icary::geom::intersect $strip $x]
        if {[llength $i]} { lappend near $i }
      }
      if {$mode eq "covered"} {
        set bad [::icary::geom::subtractall [list $strip] $near]
      } else {
        set bad $near
      }
      set blocked [::icary::geom::iunion [lmap r $bad { list [lindex $r 1] [lindex $r 3] }]]
      foreach iv [::icary::geom::isub [list [list $lo $hi]] $blocked] {
        lappend out [list $a {*}[lindex $iv 0] $b [lindex $iv 1] $d]
      }
    }
  }
  return $out
}

# Each _KIND proc below implements one entry kind of the checks table; it
# returns records {rule layer x1 y1 x2 y2 value} with value <= the rule's
# minimum (larger values are never of interest).

proc ::icary::check::_width {L rule name} {
  set lim [::icary::rules::min $rule]
  set out {}
  foreach o {x y} {
    set R [_orient $o [dict get $L $name]]
    set e [::icary::geom::vedges $R]
    foreach m [_pairs [dict get $e L] [dict get $e R] covered $R 1 $lim] {
      lappend out [_rec $rule $name $o $m]
    }
  }
  return $out
}

proc ::icary::check::_space {L rule a b} {
  set lim [::icary::rules::min $rule]
  set layer [expr {$a eq $b ? $a : "$a/$b"}]
  set out {}
  foreach o {x y} {
    set A [_orient $o [dict get $L $a]]
    set B [_orient $o [dict get $L $b]]
    set ea [::icary::geom::vedges $A]
    set eb [::icary::geom::vedges $B]
    set X [concat $A $B]
    set ms [_pairs [dict get $ea R] [dict get $eb L] free $X 1 $lim]
    if {$a ne $b} {
      lappend ms {*}[_pairs [dict get $eb R] [dict get $ea L] free $X 1 $lim]
    }
    foreach m $ms { lappend out [_rec $rule $layer $o $m] }
  }
  return $out
}

# _enc: enclosure of each cut of layer cut by layer outer.  Each side's value
# is the smallest distance from that cut edge out to the edge of outer.
# rall (if not "") gets every side; rone (if not "") gets, per cut, the better
# of the two opposite-side pairs (the pair's value being its smaller side).
# Cuts not wholly inside outer are skipped (the cuts check reports them).
proc ::icary::check::_enc {L rall rone outer cut} {
  set lims {}
  foreach r [list $rall $rone] {
    if {$r ne ""} { lappend lims [::icary::rules::min $r] }
  }
  set cap [tcl::mathfunc::max {*}$lims]
  set big [expr {$cap + 1}]
  set layer $outer/$cut
  set O [dict get $L $outer]
  foreach o {x y} {
    set Oo($o) [_orient $o $O]
    set eo($o) [::icary::geom::vedges $Oo($o)]
  }
  set out {}
  foreach c [_cuts [dict get $L $cut]] {
    if {![::icary::geom::covers $O $c]} { continue }
    set pairs {}
    foreach o {x y} {
      lassign [lindex [_orient $o [list $c]] 0] x1 y1 x2 y2
      set lo [_pairs [dict get $eo($o) L] [list [list $x1 $y1 $y2]] covered $Oo($o) 0 $cap]
      set hi [_pairs [list [list $x2 $y1 $y2]] [dict get $eo($o) R] covered $Oo($o) 0 $cap]
      set pair [list {} $big]   ;# record and value of the pair's smaller side
      foreach ms [list $lo $hi] {
        if {![llength $ms]} { continue }
        set m [lindex [lsort -integer -index 4 $ms] 0]
        set rec [_rec $rall $layer $o $m]
        if {$rall ne ""} { lappend out $rec }
        if {[lindex $m 4] < [lindex $pair 1]} { set pair [list $rec [lindex $m 4]] }
      }
      lappend pairs $pair
    }
    lassign [lindex [lsort -integer -index 1 $pairs] end] best v
    if {$rone ne "" && $v <= $cap} { lappend out [lreplace $best 0 0 $rone] }
  }
  return $out
}

# _gateext: extensions at the gates (diff & poly).  Gate edges that lie on a
# poly edge are source/drain sides: diff must extend past them (poly.7).  The
# other gate edges lie on the diff edge: poly must extend past them (poly.8).
# which = endcap or sdext.
proc ::icary::check::_gateext {L rule which} {
  set lim [::icary::rules::min $rule]
  set out {}
  foreach o {x y} {
    set G [::icary::geom::vedges [_orient $o [dict get $L gate]]]
    set P [_orient $o [dict get $L poly]]
    set EP [::icary::geom::vedges $P]
    set D [_orient $o [dict get $L diff]]
    set ED [::icary::geom::vedges $D]
    foreach s {L R} {
      lassign [_esplit [dict get $G $s] [dict get $EP $s]] onpoly offpoly
      if {$which eq "endcap"} {
        set from $offpoly; set X $P; set E [dict get $EP $s]; set layer poly/gate
      } else {
        set from $onpoly; set X $D; set E [dict get $ED $s]; set layer diff/gate
      }
      set ms [expr {$s eq "L" ? [_pairs $E $from covered $X 0 $lim]
                              : [_pairs $from $E covered $X 0 $lim]}]
      foreach m $ms { lappend out [_rec $rule $layer $o $m] }
    }
  }
  return $out
}
proc ::icary::check::_endcap {L rule} { return [_gateext $L $rule endcap] }
proc ::icary::check::_sdext {L rule} { return [_gateext $L $rule sdext] }

# _esplit: split edges E by edges F at the same position: {common rest}.
proc ::icary::check::_esplit {E F} {
  set common {}
  set rest {}
  foreach e $E {
    lassign $e pos lo hi
    set f [::icary::geom::iunion [lmap x $F {
      expr {[lindex $x 0] == $pos ? [lrange $x 1 2] : [continue]}
    }]]
    set iv [list [list $lo $hi]]
    set r [::icary::geom::isub $iv $f]
    foreach i [::icary::geom::isub $iv $r] { lappend common [list $pos {*}$i] }
    foreach i $r { lappend rest [list $pos {*}$i] }
  }
  return [list $common $rest]
}

proc ::icary::check::_area {L rule name} {
  set lim [::icary::rules::min $rule]
  set out {}
  foreach g [::icary::geom::components [dict get $L $name]] {
    set a 0
    foreach r $g { incr a [::icary::geom::area $r] }
    if {$a <= $lim} { lappend out [list $rule $name {*}[::icary::geom::bbox $g] $a] }
  }
  return $out
}

# ---------------------------------------------------------------- report

# ::icary::check::report --
#   Format records of minedges ({rule layer x1 y1 x2 y2 value}) or of cuts
#   ({lower upper ncuts x y cut}) as an aligned text table, one line each,
#   locations and values in um (um^2 for area rules).
# Results: the text (ends with a newline; "(none)" line if no records).
proc ::icary::check::report {records} {
  if {![llength $records]} { return "(none)\n" }
  if {[llength [lindex $records 0]] == 6} {
    set rows [list {cut lower->upper location(um) ncuts}]
    foreach r $records {
      lassign $r lo up n x y cut
      lappend rows [list $cut $lo->$up "[::icary::um $x],[::icary::um $y]" $n]
    }
  } else {
    set rows [list {rule layer location(um) value}]
    foreach r $records {
      lassign $r rule layer x1 y1 x2 y2 v
      set loc "[::icary::um $x1],[::icary::um $y1]-[::icary::um $x2],[::icary::um $y2]"
      if {[dict get [::icary::rules::info $rule] kind] eq "area"} {
        set v [format %.4f [expr {$v / 1e6}]]
      } else {
        set v [::icary::um $v]
      }
      lappend rows [list $rule $layer $loc $v]
    }
  }
  set w {0 0 0 0}
  foreach row $rows {
    foreach i {0 1 2 3} {
      lset w $i [expr {max([lindex $w $i], [string length [lindex $row $i]])}]
    }
  }
  set text ""
  foreach row $rows {
    lassign $w w0 w1 w2
    append text [format "%-*s  %-*s  %-*s  %s" $w0 [lindex $row 0] $w1 [lindex $row 1] \
                   $w2 [lindex $row 2] [lindex $row 3]] \n
  }
  return $text
}
