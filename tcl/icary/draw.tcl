# draw.tcl -- the only place ICARY paints into Magic.
#
# Everything is in integer nanometres; Magic gets microns ("0.170um") so the
# result does not depend on Magic's internal grid.  Contacts are painted one
# cut at a time so that the number of cuts is exactly what the caller asked
# for; Magic's drawn via1/via2 squares include a border that its GDS output
# removes again (cifoutput "squares"), equal to the kit minimum met1/met2
# enclosure (via.4a, via2.4), so that border is taken from the rule table.
#
# Every painted shape is also appended to ::icary::draw::log as
# {layer x1 y1 x2 y2} so that callers can compute extents.

namespace eval ::icary::draw {
  variable log {}
  variable portidx 0
  variable hints {}
  variable enabled [expr {[info commands ::paint] ne ""}]
  # Magic contact types by cut kind.
  variable cutkind {
    ndc licon pdc licon nsc licon psc licon pc licon
    mcon mcon via1 via via2 via2
  }
}

proc ::icary::draw::_um {nm} { return "[::icary::um $nm]um" }

# ::icary::draw::rect --  paint LAYER (a Magic type) over the box, nm.
proc ::icary::draw::rect {layer x1 y1 x2 y2} {
  variable log
  variable enabled
  if {$x2 <= $x1 || $y2 <= $y1} {
    ::icary::fail [list DRAW EMPTY] "draw::rect: empty box $layer ($x1 $y1 $x2 $y2) nm"
  }
  foreach v [list $x1 $y1 $x2 $y2] {
    if {$v % $::icary::grid_nm} {
      ::icary::fail [list DRAW GRID] "draw::rect: $layer coordinate $v nm is off the 5 nm grid"
    }
  }
  lappend log [list $layer $x1 $y1 $x2 $y2]
  if {$enabled} {
    magic::box values [_um $x1] [_um $y1] [_um $x2] [_um $y2]
    magic::paint $layer
  }
  return [list $x1 $y1 $x2 $y2]
}

# ::icary::draw::cutsize --  drawn size (nm) of one cut of Magic contact TYPE.
proc ::icary::draw::cutsize {type} {
  variable cutkind
  if {![dict exists $cutkind $type]} {
    ::icary::fail [list DRAW CUT] "draw::cut: unknown contact type \"$type\"; allowed: [dict keys $cutkind]"
  }
  switch -- [dict get $cutkind $type] {
    licon { return [::icary::rules::min licon.1] }
    mcon  { return [::icary::rules::min ct.1] }
    via   { return [::icary::rules::min via.1a] }
    via2  { return [::icary::rules::min via2.1a] }
  }
}

# ::icary::draw::cut --  one cut of TYPE with its lower-left corner at x,y.
proc ::icary::draw::cut {type x y} {
  variable cutkind
  set s [cutsize $type]
  set b 0
  switch -- [dict get $cutkind $type] {
    via  { set b [::icary::rules::min via.4a] }
    via2 { set b [::icary::rules::min via2.4] }
  }
  rect $type [expr {$x - $b}] [expr {$y - $b}] [expr {$x + $s + $b}] [expr {$y + $s + $b}]
  return [list $x $y [expr {$x + $s}] [expr {$y + $s}]]
}

# ::icary::draw::fit --  how many cuts of size S at spacing SP fit in LEN, and
# the offset (grid-snapped) that centres them.  Returns {n offset pitch}.
proc ::icary::draw::fit {len s sp} {
  set n [expr {($len + $sp) / ($s + $sp)}]
  if {$n < 1} { return [list 0 0 [expr {$s + $sp}]] }
  set used [expr {$n * $s + ($n - 1) * $sp}]
  set off [snap [expr {($len - $used) / 2}]]
  return [list $n $off [expr {$s + $sp}]]
}

# ::icary::draw::cutarray --  fill the box with cuts of TYPE at spacing SP.
#   MAXN limits the count in each direction (0 = no limit).  Returns the
#   list of cut boxes.
proc ::icary::draw::cutarray {type x1 y1 x2 y2 sp {maxx 0} {maxy 0}} {
  set s [cutsize $type]
  lassign [fit [expr {$x2 - $x1}] $s $sp] nx ox px
  lassign [fit [expr {$y2 - $y1}] $s $sp] ny oy py
  if {$maxx && $nx > $maxx} {
    set nx $maxx
    set ox [snap [expr {($x2 - $x1 - $nx * $s - ($nx - 1) * $sp) / 2}]]
  }
  if {$maxy && $ny > $maxy} {
    set ny $maxy
    set oy [snap [expr {($y2 - $y1 - $ny * $s - ($ny - 1) * $sp) / 2}]]
  }
  set cuts {}
  for {set i 0} {$i < $nx} {incr i} {
    for {set j 0} {$j < $ny} {incr j} {
      lappend cuts [cut $type [expr {$x1 + $ox + $i * $px}] [expr {$y1 + $oy + $j * $py}]]
    }
  }
  return $cuts
}

# ::icary::draw::snap --  round down to the manufacturing grid.
proc ::icary::draw::snap {v} {
  set g $::icary::grid_nm
  return [expr {int(floor(double($v) / $g)) * $g}]
}

# ::icary::draw::hint --  add rectangles (nm) to a Magic mask-hint layer
#   (MASKHINTS_<layer>: NSDM, PSDM, STDCELL ...), drawn as that GDS layer on
#   output.  Kept in ::icary::draw::hints too: Magic 8.3 saves mask hints into
#   a .mag without their values, so whoever reloads a .mag re-applies them.
proc ::icary::draw::hint {layer rects} {
  variable hints
  variable enabled
  set all [expr {[dict exists $hints $layer] ? [dict get $hints $layer] : {}}]
  lappend all {*}$rects
  dict set hints $layer $all
  if {$enabled} { applyhint $layer $all }
}

# ::icary::draw::applyhint --  set MASKHINTS_<layer> of the edit cell to the
#   rectangles (nm), converted to Magic's internal units.
proc ::icary::draw::applyhint {layer rects} {
  magic::box values 0um 0um 1um 1um
  set upu [lindex [magic::box values] 2]
  set v {}
  foreach r $rects {
    foreach c $r { lappend v [expr {round([::icary::um $c] * $upu)}] }
  }
  magic::property MASKHINTS_$layer $v
}

# ::icary::draw::snapup --  round up to the manufacturing grid.
proc ::icary::draw::snapup {v} {
  set g $::icary::grid_nm
  return [expr {int(ceil(double($v) / $g)) * $g}]
}

# ::icary::draw::label --  a port label NAME on LAYER over the box.
proc ::icary::draw::label {name layer x1 y1 x2 y2 {dir inout} {use signal}} {
  variable enabled
  variable portidx
  incr portidx
  if {!$enabled} { return }
  magic::box values [_um $x1] [_um $y1] [_um $x2] [_um $y2]
  magic::label $name c $layer
  magic::port make $portidx
  magic::port $name class $dir
  magic::port $name use $use
}

# ::icary::draw::text --  a text label NAME on LAYER over the box, not a port:
#   names an internal node in the extracted netlist (for probing).
proc ::icary::draw::text {name layer x1 y1 x2 y2} {
  variable enabled
  if {!$enabled} { return }
  magic::box values [_um $x1] [_um $y1] [_um $x2] [_um $y2]
  magic::label $name c $layer
}

# ::icary::draw::extent --  bounding box of the log entries from index START on,
#   optionally only for the given layers.
proc ::icary::draw::extent {start {layers {}}} {
  variable log
  set bb {}
  foreach e [lrange $log $start end] {
    lassign $e l x1 y1 x2 y2
    if {[llength $layers] && $l ni $layers} continue
    if {$bb eq {}} { set bb [list $x1 $y1 $x2 $y2]; continue }
    lassign $bb a b c d
    set bb [list [expr {min($a,$x1)}] [expr {min($b,$y1)}] [expr {max($c,$x2)}] [expr {max($d,$y2)}]]
  }
  return $bb
}

# ::icary::draw::erase --  erase LAYER over the box (used by damaged copies).
proc ::icary::draw::erase {layer x1 y1 x2 y2} {
  variable enabled
  if {$enabled} {
    magic::box values [_um $x1] [_um $y1] [_um $x2] [_um $y2]
    magic::erase $layer
  }
}

proc ::icary::draw::mark {} {
  variable log
  return [llength $log]
}
