# geom.tcl -- rectangle geometry in integer nanometres.
#
# A rectangle is a list {x1 y1 x2 y2} with x1<x2 and y1<y2.  A "layer" is a
# list of rectangles (they may overlap).  An interval list is a list of
# {lo hi} pairs.  Edges of a union are returned as {pos lo hi}: a vertical
# edge at x=pos spanning lo..hi (use transpose for the horizontal ones).
#
#   area r                  bbox rects            overlap a b      touch a b
#   intersect a b           subtract a b          subtractall rects cutters
#   and A B                 merge rects           covers rects r
#   components rects        vedges rects          transpose rects
#   fromslabs slabs         iunion ivs            isub A B

namespace eval ::icary::geom {}

# ::icary::geom::area --  area of one rectangle (nm^2).
proc ::icary::geom::area {r} {
  lassign $r x1 y1 x2 y2
  return [expr {($x2 - $x1) * ($y2 - $y1)}]
}

# ::icary::geom::bbox --  bounding box of a list of rectangles ({} if empty).
proc ::icary::geom::bbox {rects} {
  if {![llength $rects]} { return {} }
  lassign [lindex $rects 0] X1 Y1 X2 Y2
  foreach r $rects {
    lassign $r x1 y1 x2 y2
    if {$x1 < $X1} { set X1 $x1 }
    if {$y1 < $Y1} { set Y1 $y1 }
    if {$x2 > $X2} { set X2 $x2 }
    if {$y2 > $Y2} { set Y2 $y2 }
  }
  return [list $X1 $Y1 $X2 $Y2]
}

# ::icary::geom::overlap --  1 if a and b share a positive area.
proc ::icary::geom::overlap {a b} {
  lassign $a ax1 ay1 ax2 ay2
  lassign $b bx1 by1 bx2 by2
  return [expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2}]
}

# ::icary::geom::touch --  1 if a and b overlap or share a piece of edge of
# positive length (corner-only contact does not connect).
proc ::icary::geom::touch {a b} {
  lassign $a ax1 ay1 ax2 ay2
  lassign $b bx1 by1 bx2 by2
  set ix [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
  set iy [expr {min($ay2, $by2) - max($ay1, $by1)}]
  return [expr {$ix >= 0 && $iy >= 0 && ($ix > 0 || $iy > 0)}]
}

# ::icary::geom::intersect --  the common rectangle of a and b, {} if none
# of positive area.
proc ::icary::geom::intersect {a b} {
  if {![overlap $a $b]} { return {} }
  lassign $a ax1 ay1 ax2 ay2
  lassign $b bx1 by1 bx2 by2
  return [list [expr {max($ax1, $bx1)}] [expr {max($ay1, $by1)}] \
               [expr {min($ax2, $bx2)}] [expr {min($ay2, $by2)}]]
}

# ::icary::geom::subtract --  a minus b as a list of 0..4 disjoint rectangles.
proc ::icary::geom::subtract {a b} {
  if {![overlap $a $b]} { return [list $a] }
  lassign $a ax1 ay1 ax2 ay2
  lassign $b bx1 by1 bx2 by2
  set out {}
  if {$by1 > $ay1} { lappend out [list $ax1 $ay1 $ax2 $by1] }
  if {$by2 < $ay2} { lappend out [list $ax1 $by2 $ax2 $ay2] }
  set ylo [expr {max($ay1, $by1)}]
  set yhi [expr {min($ay2, $by2)}]
  if {$bx1 > $ax1} { lappend out [list $ax1 $ylo $bx1 $yhi] }
  if {$bx2 < $ax2} { lappend out [list $bx2 $ylo $ax2 $yhi] }
  return $out
}

# ::icary::geom::subtractall --  the area of rects not covered by cutters, as
# rectangles (disjoint if rects are).
proc ::icary::geom::subtractall {rects cutters} {
  set cur $rects
  foreach c $cutters {
    set next {}
    foreach r $cur {
      lappend next {*}[subtract $r $c]
    }
    set cur $next
    if {![llength $cur]} { break }
  }
  return $cur
}

# ::icary::geom::and --  the intersection of two layers, merged.
proc ::icary::geom::and {A B} {
  set out {}
  foreach a $A {
    foreach b $B {
      set i [intersect $a $b]
      if {[llength $i]} { lappend out $i }
    }
  }
  return [merge $out]
}

# ::icary::geom::covers --  1 if the union of rects covers rectangle r.
proc ::icary::geom::covers {rects r} {
  return [expr {[llength [subtractall [list $r] $rects]] == 0}]
}

# ::icary::geom::transpose --  swap x and y of every rectangle.
proc ::icary::geom::transpose {rects} {
  set out {}
  foreach r $rects {
    lassign $r x1 y1 x2 y2
    lappend out [list $y1 $x1 $y2 $x2]
  }
  return $out
}

# ::icary::geom::iunion --  union of intervals {lo hi}: sorted, disjoint,
# touching intervals joined, empty ones dropped.
proc ::icary::geom::iunion {ivs} {
  set out {}
  foreach iv [lsort -integer -index 0 $ivs] {
    lassign $iv lo hi
    if {$hi <= $lo} { continue }
    if {[llength $out] && $lo <= [lindex $out end 1]} {
      if {$hi > [lindex $out end 1]} { lset out end 1 $hi }
    } else {
      lappend out [list $lo $hi]
    }
  }
  return $out
}

# ::icary::geom::isub --  interval list A minus interval list B (both as
# returned by iunion).
proc ::icary::geom::isub {A B} {
  set out {}
  foreach a $A {
    lassign $a lo hi
    foreach b $B {
      lassign $b blo bhi
      if {$bhi <= $lo || $blo >= $hi} { continue }
      if {$blo > $lo} { lappend out [list $lo $blo] }
      set lo [expr {max($lo, $bhi)}]
      if {$lo >= $hi} { break }
    }
    if {$lo < $hi} { lappend out [list $lo $hi] }
  }
  return $out
}

# ::icary::geom::_slabs --  cut the union of rects into horizontal slabs:
# list of ya yb ivs (x-interval list covered for ya<y<yb), ascending.
proc ::icary::geom::_slabs {rects} {
  set ys {}
  foreach r $rects { lappend ys [lindex $r 1] [lindex $r 3] }
  set ys [lsort -integer -unique $ys]
  set rects [lsort -integer -index 1 $rects]
  set out {}
  set n [llength $rects]
  for {set i 0} {$i < [llength $ys] - 1} {incr i} {
    set ya [lindex $ys $i]
    set yb [lindex $ys $i+1]
    set ivs {}
    foreach r $rects {
      lassign $r x1 y1 x2 y2
      if {$y1 > $ya} { break }
      if {$y2 >= $yb} { lappend ivs [list $x1 $x2] }
    }
    lappend out $ya $yb [iunion $ivs]
  }
  return $out
}

# ::icary::geom::fromslabs --  rectangles from slabs (list of ya yb ivs,
# ascending, non-overlapping): an interval repeated in adjacent slabs becomes
# one taller rectangle.
proc ::icary::geom::fromslabs {slabs} {
  set out {}
  set open {}
  set prev ""
  foreach {ya yb ivs} $slabs {
    set new {}
    foreach iv $ivs {
      if {$ya == $prev && [dict exists $open $iv]} {
        dict set new $iv [dict get $open $iv]
        dict unset open $iv
      } else {
        dict set new $iv $ya
      }
    }
    dict for {iv y0} $open {
      lappend out [list [lindex $iv 0] $y0 [lindex $iv 1] $prev]
    }
    set open $new
    set prev $yb
  }
  dict for {iv y0} $open {
    lappend out [list [lindex $iv 0] $y0 [lindex $iv 1] $prev]
  }
  return $out
}

# ::icary::geom::merge --  the union of rects as a set of non-overlapping
# rectangles (maximal horizontal strips, joined vertically where equal).
proc ::icary::geom::merge {rects} {
  return [fromslabs [_slabs $rects]]
}

# ::icary::geom::components --  connected components of rects, where two
# rectangles connect if they touch (see touch).  Returns a list of lists of
# rectangles, in order of each component's first rectangle.
proc ::icary::geom::components {rects} {
  set n [llength $rects]
  set order [lsort -integer -indices -index 0 $rects]
  for {set i 0} {$i < $n} {incr i} { set parent($i) $i }
  for {set k 0} {$k < $n} {incr k} {
    set i [lindex $order $k]
    set ri [lindex $rects $i]
    set x2 [lindex $ri 2]
    for {set m [expr {$k + 1}]} {$m < $n} {incr m} {
      set j [lindex $order $m]
      set rj [lindex $rects $j]
      if {[lindex $rj 0] > $x2} { break }
      if {[touch $ri $rj]} {
        set a [_find parent $i]
        set b [_find parent $j]
        if {$a != $b} { set parent([expr {max($a, $b)}]) [expr {min($a, $b)}] }
      }
    }
  }
  set groups {}
  for {set i 0} {$i < $n} {incr i} {
    dict lappend groups [_find parent $i] [lindex $rects $i]
  }
  return [dict values $groups]
}

proc ::icary::geom::_find {pv i} {
  upvar 1 $pv parent
  while {$parent($i) != $i} {
    set parent($i) $parent($parent($i))
    set i $parent($i)
  }
  return $i
}

# ::icary::geom::vedges --  vertical boundary edges of the union of rects.
# Returns dict L {{x lo hi} ...} R {...}: L edges have the inside to their
# right (left sides of shapes), R edges the inside to their left.  For the
# horizontal edges use vedges [transpose rects] (L = bottom, R = top sides).
proc ::icary::geom::vedges {rects} {
  set L {}
  set R {}
  set prev {}
  set prevx ""
  foreach {xa xb ivs} [_slabs [transpose $rects]] {
    # transposed slabs: x range xa..xb of the original, ivs in original y
    if {$prevx ne "" && $prevx != $xa} {
      foreach iv $prev { lappend R [list $prevx {*}$iv] }
      set prev {}
    }
    foreach iv [isub $ivs $prev] { lappend L [list $xa {*}$iv] }
    foreach iv [isub $prev $ivs] { lappend R [list $xa {*}$iv] }
    set prev $ivs
    set prevx $xb
  }
  foreach iv $prev { lappend R [list $prevx {*}$iv] }
  return [dict create L $L R $R]
}
