# gds.tcl -- pure-Tcl GDSII stream reader, flattener and a small writer.
#
#   ::icary::gds::read path                  -> gds dict (below)
#   ::icary::gds::flatten gds top            -> dict "layer/dt" -> {{x1 y1 x2 y2} ...} nm
#   ::icary::gds::labels gds top             -> {{layer dt x y text} ...} nm
#   ::icary::gds::write path cell shapes     write one cell of rectangles
#   ::icary::gds::writedict path gds         write a gds dict (inverse of read)
#
# gds dict:
#   dbu    database unit in nm (1 for the sky130 kit)
#   cells  dict name -> cell, coordinates in database units:
#     boundaries {{layer dt {x y x y ...}} ...}      (polygon, closed or not)
#     boxes      {{layer dt {x y x y ...}} ...}      (BOX records)
#     paths      {{layer dt width pathtype {x y ...}} ...}
#     refs       {{cellname x y angle mirror mag} ...}         (SREF)
#     arefs      {{cellname cols rows {x0 y0 xc yc xr yr} angle mirror mag} ...}
#     texts      {{layer dt x y string} ...}
# Transforms follow GDSII: mirror about the x axis first (mirror=1), then
# magnify, then rotate counter-clockwise by angle degrees, then translate.

namespace eval ::icary::gds {
  # record types used (decimal in the reader's switch):
  #   3 UNITS 4 ENDLIB 5 BGNSTR 6 STRNAME 7 ENDSTR 8 BOUNDARY 9 PATH 10 SREF
  #   11 AREF 12 TEXT 13 LAYER 14 DATATYPE 15 WIDTH 16 XY 17 ENDEL 18 SNAME
  #   19 COLROW 21 NODE 22 TEXTTYPE 25 STRING 26 STRANS 27 MAG 28 ANGLE
  #   33 PATHTYPE 45 BOX 46 BOXTYPE; others are skipped.
  variable cellkeys {boundaries boxes paths refs arefs texts}
}

# ::icary::gds::_real8 --  decode a GDSII 8-byte excess-64 real given as an
# unsigned 64-bit integer.
proc ::icary::gds::_real8 {w} {
  set sign [expr {($w >> 63) & 1}]
  set exp [expr {($w >> 56) & 0x7f}]
  set mant [expr {$w & 0xffffffffffffff}]
  set v [expr {$mant / 72057594037927936.0 * pow(16.0, $exp - 64)}]
  return [expr {$sign ? -$v : $v}]
}

# ::icary::gds::_real8enc --  encode a double as GDSII real8 bytes.
proc ::icary::gds::_real8enc {v} {
  if {$v == 0} { return [binary format W 0] }
  set sign [expr {$v < 0}]
  set v [expr {abs(double($v))}]
  set exp 64
  while {$v >= 1.0} { set v [expr {$v / 16.0}]; incr exp }
  while {$v < 0.0625} { set v [expr {$v * 16.0}]; incr exp -1 }
  set mant [expr {wide(round($v * 72057594037927936.0))}]
  if {$mant >= 72057594037927936} { set mant [expr {$mant >> 4}]; incr exp }
  return [binary format W [expr {($sign << 63) | ($exp << 56) | $mant}]]
}

# ::icary::gds::read --
#   Read a GDSII stream file.
# Arguments: path of the file.
# Results: the gds dict described in the file header.
# Errors: {ICARY GDS NOFILE} missing/unreadable file, {ICARY GDS TRUNCATED}
#   record running past the end of the file, {ICARY GDS FORMAT} bad record.
proc ::icary::gds::read {path} {
  variable cellkeys
  if {![file isfile $path] || ![file readable $path]} {
    ::icary::fail [list GDS NOFILE $path] "gds::read: file \"$path\" does not exist or is not readable"
  }
  set f [open $path rb]
  set data [::read $f]
  close $f
  set n [string length $data]
  set pos 0
  set dbu ""
  set cells {}
  set cell ""
  set el ""
  set ended 0
  while {$pos < $n} {
    if {$pos + 4 > $n} {
      ::icary::fail [list GDS TRUNCATED $path] "gds::read: $path: truncated record header at byte $pos (file size $n)"
    }
    binary scan $data @${pos}Sucucu len type dt
    if {$len < 4 || $len % 2} {
      ::icary::fail [list GDS FORMAT $path] "gds::read: $path: bad record length $len at byte $pos (must be even and >= 4)"
    }
    if {$pos + $len > $n} {
      ::icary::fail [list GDS TRUNCATED $path] "gds::read: $path: truncated record (type 0x[format %02X $type], length $len) at byte $pos, file size $n"
    }
    set b [expr {$pos + 4}]
    set blen [expr {$len - 4}]
    switch -- $type {
      3 { ;# UNITS: user units per dbu, metres per dbu
        binary scan $data @${b}WuWu u1 u2
        set dbu [expr {[_real8 $u2] * 1e9}]
        if {abs($dbu - round($dbu)) < 1e-9} { set dbu [expr {int(round($dbu))}] }
      }
      4 { set ended 1; break }
      5 { set cell "" }
      6 {
        set cell [_str $data $b $blen]
        if {[dict exists $cells $cell]} {
          ::icary::fail [list GDS FORMAT $path] "gds::read: $path: cell \"$cell\" defined twice"
        }
        foreach k $cellkeys { dict set cells $cell $k {} }
      }
      7 { set cell "" }
      8 - 9 - 10 - 11 - 12 - 45 - 21 {
        if {$cell eq ""} {
          ::icary::fail [list GDS FORMAT $path] "gds::read: $path: element outside a cell at byte $pos"
        }
        set el [dict create kind $type layer 0 dt 0 width 0 pathtype 0 xy {} \
                  sname "" mirror 0 mag 1 angle 0 string "" colrow {1 1}]
      }
      13 { binary scan $data @${b}S v; dict set el layer $v }
      14 - 22 - 46 { binary scan $data @${b}S v; dict set el dt $v }
      15 { binary scan $data @${b}I v; dict set el width $v }
      33 { binary scan $data @${b}S v; dict set el pathtype $v }
      16 { binary scan $data @${b}I[expr {$blen / 4}] v; dict set el xy $v }
      18 { dict set el sname [_str $data $b $blen] }
      19 { binary scan $data @${b}SS c r; dict set el colrow [list $c $r] }
      25 { dict set el string [_str $data $b $blen] }
      26 { binary scan $data @${b}Su v; dict set el mirror [expr {($v & 0x8000) != 0}] }
      27 { binary scan $data @${b}Wu v; dict set el mag [_norm [_real8 $v]] }
      28 { binary scan $data @${b}Wu v; dict set el angle [_norm [_real8 $v]] }
      17 {
        if {$el ne ""} { _addelem cells $cell $el }
        set el ""
      }
    }
    set pos [expr {$pos + $len}]
  }
  if {!$ended} {
    ::icary::fail [list GDS TRUNCATED $path] "gds::read: $path: file ends at byte $n without ENDLIB"
  }
  if {$dbu eq ""} {
    ::icary::fail [list GDS FORMAT $path] "gds::read: $path: no UNITS record"
  }
  return [dict create dbu $dbu cells $cells]
}

# _str: a null-padded ASCII string record body.
proc ::icary::gds::_str {data b blen} {
  return [string trimright [string range $data $b [expr {$b + $blen - 1}]] "\0"]
}

# _norm: a real that is an integer to within 1e-9 becomes that integer.
proc ::icary::gds::_norm {v} {
  if {abs($v - round($v)) < 1e-9} { return [expr {int(round($v))}] }
  return $v
}

# _addelem: append element dict el to cell of the cells dict in variable cv.
proc ::icary::gds::_addelem {cv cell el} {
  upvar 1 $cv cells
  dict with el {}
  switch -- $kind {
    8  { set key boundaries; set item [list $layer $dt $xy] }
    45 { set key boxes; set item [list $layer $dt $xy] }
    9  { set key paths; set item [list $layer $dt $width $pathtype $xy] }
    10 { set key refs; set item [list $sname {*}[lrange $xy 0 1] $angle $mirror $mag] }
    11 { set key arefs; set item [list $sname {*}$colrow [lrange $xy 0 5] $angle $mirror $mag] }
    12 { set key texts; set item [list $layer $dt {*}[lrange $xy 0 1] $string] }
    default { return }
  }
  dict update cells $cell c { dict lappend c $key $item }
}

# ::icary::gds::_xform --  transform {a b c d tx ty}: x' = a*x + b*y + tx,
# y' = c*x + d*y + ty, for one reference at (x, y) with angle/mirror/mag.
proc ::icary::gds::_xform {x y angle mirror mag who} {
  set k [expr {$angle % 360}]
  if {$angle != int($angle) || $k % 90} {
    ::icary::fail [list GDS ANGLE] "gds::flatten: reference to \"$who\" has angle $angle; allowed 0, 90, 180, 270"
  }
  set m [expr {$mirror ? -1 : 1}]
  switch -- $k {
    0   { set t [list 1 0 0 $m] }
    90  { set t [list 0 [expr {-$m}] 1 0] }
    180 { set t [list -1 0 0 [expr {-$m}]] }
    270 { set t [list 0 $m -1 0] }
  }
  set t [lmap v $t { expr {$v * $mag} }]
  return [list {*}$t $x $y]
}

# _xrect: apply a transform to a rectangle, result normalised and integer.
proc ::icary::gds::_xrect {t r} {
  lassign $t a b c d tx ty
  lassign $r x1 y1 x2 y2
  set X1 [expr {round($a * $x1 + $b * $y1 + $tx)}]
  set Y1 [expr {round($c * $x1 + $d * $y1 + $ty)}]
  set X2 [expr {round($a * $x2 + $b * $y2 + $tx)}]
  set Y2 [expr {round($c * $x2 + $d * $y2 + $ty)}]
  return [list [expr {min($X1, $X2)}] [expr {min($Y1, $Y2)}] \
               [expr {max($X1, $X2)}] [expr {max($Y1, $Y2)}]]
}

# _instances: list of {cellname transform} for the refs and arefs of a cell,
# translations scaled from database units to nm.
proc ::icary::gds::_instances {gds name} {
  set s [dict get $gds dbu]
  set c [dict get $gds cells $name]
  set out {}
  foreach r [dict get $c refs] {
    lassign $r sn x y angle mirror mag
    lappend out [list $sn [_xform [expr {$x * $s}] [expr {$y * $s}] $angle $mirror $mag $sn]]
  }
  foreach r [dict get $c arefs] {
    lassign $r sn cols rows pts angle mirror mag
    lassign $pts x0 y0 xc yc xr yr
    for {set i 0} {$i < $cols} {incr i} {
      for {set j 0} {$j < $rows} {incr j} {
        set x [expr {($x0 + $i * ($xc - $x0) / double($cols) + $j * ($xr - $x0) / double($rows)) * $s}]
        set y [expr {($y0 + $i * ($yc - $y0) / double($cols) + $j * ($yr - $y0) / double($rows)) * $s}]
        lappend out [list $sn [_xform $x $y $angle $mirror $mag $sn]]
      }
    }
  }
  return $out
}

# _checkcell: error {ICARY GDS NOCELL} unless cell name exists.
proc ::icary::gds::_checkcell {gds name who} {
  if {![dict exists $gds cells $name]} {
    set known [lsort [dict keys [dict get $gds cells]]]
    if {[llength $known] > 10} { set known [concat [lrange $known 0 9] ...] }
    ::icary::fail [list GDS NOCELL $name] "gds::$who: cell \"$name\" is not in the library; cells: [join $known {, }]"
  }
}

# ::icary::gds::flatten --
#   All geometry of cell top and its descendants as rectangles in nm.
# Arguments: gds dict from read (or built as such a dict in code), name of the top cell.
# Results: dict "layer/dt" -> list of {x1 y1 x2 y2}; polygons are cut into
#   non-overlapping rectangles, paths into one rectangle per segment (shapes
#   of different elements may overlap).
# Errors: {ICARY GDS NOCELL} unknown cell (top or referenced), {ICARY GDS
#   MANHATTAN} non-Manhattan polygon or path, {ICARY GDS ANGLE} rotation not a
#   multiple of 90, {ICARY GDS PATH} round/custom path ends or odd width.
proc ::icary::gds::flatten {gds top} {
  _checkcell $gds $top flatten
  set memo {}
  return [_flat $gds $top memo {}]
}

proc ::icary::gds::_flat {gds name mv stack} {
  upvar 1 $mv memo
  if {[dict exists $memo $name]} { return [dict get $memo $name] }
  if {$name in $stack} {
    ::icary::fail [list GDS CYCLE $name] "gds::flatten: cell \"$name\" references itself (via [join $stack { -> }])"
  }
  _checkcell $gds $name flatten
  set out [_local $gds $name]
  lappend stack $name
  foreach inst [_instances $gds $name] {
    lassign $inst sn t
    dict for {key rects} [_flat $gds $sn memo $stack] {
      foreach r $rects { dict lappend out $key [_xrect $t $r] }
    }
  }
  dict set memo $name $out
  return $out
}

# _local: the cell's own shapes as dict "layer/dt" -> rects in nm.
proc ::icary::gds::_local {gds name} {
  set s [dict get $gds dbu]
  set c [dict get $gds cells $name]
  set out {}
  foreach b [dict get $c boundaries] {
    lassign $b l d xy
    set xy [lmap v $xy { expr {round($v * $s)} }]
    foreach r [_poly2rects $xy "$name $l/$d"] { dict lappend out $l/$d $r }
  }
  foreach b [dict get $c boxes] {
    lassign $b l d xy
    set xy [lmap v $xy { expr {round($v * $s)} }]
    set xs {}; set ys {}
    foreach {x y} $xy { lappend xs $x; lappend ys $y }
    set r [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
    if {[::icary::geom::area $r] > 0} { dict lappend out $l/$d $r }
  }
  foreach p [dict get $c paths] {
    lassign $p l d w pt xy
    set xy [lmap v $xy { expr {round($v * $s)} }]
    set w [expr {round($w * $s)}]
    foreach r [_path2rects $xy $w $pt "$name $l/$d"] { dict lappend out $l/$d $r }
  }
  return $out
}

# ::icary::gds::_poly2rects --  cut a rectilinear polygon (vertex list
# x y x y ..., closing vertex optional) into non-overlapping rectangles by
# even-odd horizontal slabs.  where names the polygon in error messages.
proc ::icary::gds::_poly2rects {xy where} {
  if {[lrange $xy 0 1] eq [lrange $xy end-1 end]} { set xy [lrange $xy 0 end-2] }
  set n [expr {[llength $xy] / 2}]
  set vedges {}
  set ys {}
  for {set i 0} {$i < $n} {incr i} {
    set j [expr {($i + 1) % $n}]
    lassign [lrange $xy [expr {2 * $i}] [expr {2 * $i + 1}]] x1 y1
    lassign [lrange $xy [expr {2 * $j}] [expr {2 * $j + 1}]] x2 y2
    if {$x1 != $x2 && $y1 != $y2} {
      ::icary::fail [list GDS MANHATTAN] "gds::flatten: polygon in $where is not Manhattan: edge ($x1,$y1)-($x2,$y2) nm is diagonal; only rectilinear polygons are supported"
    }
    if {$x1 == $x2 && $y1 != $y2} {
      lappend vedges [list $x1 [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
    }
    lappend ys $y1
  }
  set ys [lsort -integer -unique $ys]
  set slabs {}
  for {set i 0} {$i < [llength $ys] - 1} {incr i} {
    set ya [lindex $ys $i]
    set yb [lindex $ys $i+1]
    set xs {}
    foreach e $vedges {
      lassign $e x lo hi
      if {$lo <= $ya && $hi >= $yb} { lappend xs $x }
    }
    set ivs {}
    foreach {a b} [lsort -integer $xs] {
      if {$b ne "" && $b > $a} { lappend ivs [list $a $b] }
    }
    lappend slabs $ya $yb [::icary::geom::iunion $ivs]
  }
  return [::icary::geom::fromslabs $slabs]
}

# ::icary::gds::_path2rects --  rectangles of a Manhattan path of width w
# (nm, even) and pathtype 0 (flush ends) or 2 (ends extended by w/2).
# Inner vertices are extended by w/2 so corners are filled.
proc ::icary::gds::_path2rects {xy w pt where} {
  if {$pt ni {0 2}} {
    ::icary::fail [list GDS PATH] "gds::flatten: path in $where has pathtype $pt; allowed 0 (flush) or 2 (square ends)"
  }
  if {$w < 0} { set w [expr {-$w}] }
  if {$w == 0} { return {} }
  if {$w % 2} {
    ::icary::fail [list GDS PATH] "gds::flatten: path in $where has odd width $w nm; the half width must be on the 1 nm grid"
  }
  set h [expr {$w / 2}]
  set n [expr {[llength $xy] / 2}]
  set out {}
  for {set i 0} {$i < $n - 1} {incr i} {
    lassign [lrange $xy [expr {2 * $i}] [expr {2 * $i + 3}]] x1 y1 x2 y2
    if {$x1 != $x2 && $y1 != $y2} {
      ::icary::fail [list GDS MANHATTAN] "gds::flatten: path in $where is not Manhattan: segment ($x1,$y1)-($x2,$y2) nm is diagonal"
    }
    if {$x1 == $x2 && $y1 == $y2} { continue }
    set e1 [expr {($i > 0 || $pt == 2) ? $h : 0}]
    set e2 [expr {($i < $n - 2 || $pt == 2) ? $h : 0}]
    if {$y1 == $y2} {
      if {$x1 < $x2} {
        lappend out [list [expr {$x1 - $e1}] [expr {$y1 - $h}] [expr {$x2 + $e2}] [expr {$y1 + $h}]]
      } else {
        lappend out [list [expr {$x2 - $e2}] [expr {$y1 - $h}] [expr {$x1 + $e1}] [expr {$y1 + $h}]]
      }
    } else {
      if {$y1 < $y2} {
        lappend out [list [expr {$x1 - $h}] [expr {$y1 - $e1}] [expr {$x1 + $h}] [expr {$y2 + $e2}]]
      } else {
        lappend out [list [expr {$x1 - $h}] [expr {$y2 - $e2}] [expr {$x1 + $h}] [expr {$y1 + $e1}]]
      }
    }
  }
  return $out
}

# ::icary::gds::labels --
#   Text labels of cell top and its descendants.
# Results: list of {layer dt x y text}, positions in nm.
# Errors: as flatten.
proc ::icary::gds::labels {gds top} {
  _checkcell $gds $top labels
  return [_labels $gds $top {}]
}

proc ::icary::gds::_labels {gds name stack} {
  if {$name in $stack} {
    ::icary::fail [list GDS CYCLE $name] "gds::labels: cell \"$name\" references itself (via [join $stack { -> }])"
  }
  _checkcell $gds $name labels
  set s [dict get $gds dbu]
  set out {}
  foreach t [dict get $gds cells $name texts] {
    lassign $t l d x y str
    lappend out [list $l $d [expr {round($x * $s)}] [expr {round($y * $s)}] $str]
  }
  lappend stack $name
  foreach inst [_instances $gds $name] {
    lassign $inst sn t
    lassign $t a b c d tx ty
    foreach lab [_labels $gds $sn $stack] {
      lassign $lab l dt x y str
      lappend out [list $l $dt [expr {round($a * $x + $b * $y + $tx)}] \
                     [expr {round($c * $x + $d * $y + $ty)}] $str]
    }
  }
  return $out
}

# ---------------------------------------------------------------- writer

# _rec: one record: type, data type (0 none 1 bitarray 2 int16 3 int32 5 real8
# 6 string) and the body bytes.
proc ::icary::gds::_rec {type dt body} {
  if {$dt == 6 && [string length $body] % 2} { append body "\0" }
  return [binary format Scc [expr {4 + [string length $body]}] $type $dt]$body
}

# ::icary::gds::writedict --
#   Write a gds dict (the format of read; every cell key optional) to path.
#   dbu must be 1 (coordinates in nm).  Cells are written in dict order.
proc ::icary::gds::writedict {path gds} {
  if {[dict get $gds dbu] != 1} {
    ::icary::fail [list GDS WRITE] "gds::writedict: dbu=[dict get $gds dbu]; only 1 nm is supported"
  }
  set date [binary format S12 {2024 1 1 0 0 0 2024 1 1 0 0 0}]
  set o [_rec 0 2 [binary format S 600]]
  append o [_rec 1 2 $date] [_rec 2 6 ICARY] \
    [_rec 3 5 [_real8enc 1e-3][_real8enc 1e-9]]
  dict for {name c} [dict get $gds cells] {
    append o [_rec 5 2 $date] [_rec 6 6 $name]
    foreach b [_opt $c boundaries] {
      lassign $b l d xy
      if {[lrange $xy 0 1] ne [lrange $xy end-1 end]} { lappend xy {*}[lrange $xy 0 1] }
      append o [_rec 8 0 ""] [_layerdt $l 14 $d] [_xy $xy] [_rec 17 0 ""]
    }
    foreach b [_opt $c boxes] {
      lassign $b l d xy
      append o [_rec 45 0 ""] [_layerdt $l 46 $d] [_xy $xy] [_rec 17 0 ""]
    }
    foreach p [_opt $c paths] {
      lassign $p l d w pt xy
      append o [_rec 9 0 ""] [_layerdt $l 14 $d] [_rec 33 2 [binary format S $pt]] \
        [_rec 15 3 [binary format I $w]] [_xy $xy] [_rec 17 0 ""]
    }
    foreach r [_opt $c refs] {
      lassign $r sn x y angle mirror mag
      append o [_rec 10 0 ""] [_rec 18 6 $sn] [_strans $angle $mirror $mag] \
        [_xy [list $x $y]] [_rec 17 0 ""]
    }
    foreach r [_opt $c arefs] {
      lassign $r sn cols rows pts angle mirror mag
      append o [_rec 11 0 ""] [_rec 18 6 $sn] [_strans $angle $mirror $mag] \
        [_rec 19 2 [binary format SS $cols $rows]] [_xy $pts] [_rec 17 0 ""]
    }
    foreach t [_opt $c texts] {
      lassign $t l d x y str
      append o [_rec 12 0 ""] [_layerdt $l 22 $d] [_xy [list $x $y]] \
        [_rec 25 6 $str] [_rec 17 0 ""]
    }
    append o [_rec 7 0 ""]
  }
  append o [_rec 4 0 ""]
  set f [open $path wb]
  puts -nonewline $f $o
  close $f
}

proc ::icary::gds::_opt {c key} {
  return [expr {[dict exists $c $key] ? [dict get $c $key] : {}}]
}
proc ::icary::gds::_layerdt {l dtrec d} {
  return [_rec 13 2 [binary format S $l]][_rec $dtrec 2 [binary format S $d]]
}
proc ::icary::gds::_xy {xy} {
  return [_rec 16 3 [binary format I* $xy]]
}
proc ::icary::gds::_strans {angle mirror mag} {
  set o [_rec 26 1 [binary format S [expr {$mirror ? 0x8000 : 0}]]]
  if {$mag != 1} { append o [_rec 27 5 [_real8enc $mag]] }
  if {$angle != 0} { append o [_rec 28 5 [_real8enc $angle]] }
  return $o
}

# ::icary::gds::write --
#   Write a one-cell GDS of rectangles.
# Arguments: path; cell name; shapes = dict "layer/dt" -> {{x1 y1 x2 y2} ...}
#   in nm (the format of flatten).
proc ::icary::gds::write {path cellname shapes} {
  set bs {}
  dict for {key rects} $shapes {
    lassign [split $key /] l d
    foreach r $rects {
      lassign $r x1 y1 x2 y2
      lappend bs [list $l $d [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2]]
    }
  }
  writedict $path [dict create dbu 1 cells [dict create $cellname [dict create boundaries $bs]]]
}
