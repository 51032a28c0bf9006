# abut.test -- the abutment rows (tests/cases/rows/abut.tcl): every ICARY cell
# next to every other, to the kit's hs inv_1 and to the kit's tap, on both
# sides, in a normal and a flipped row sharing a rail; clean in both DRC decks,
# every non-tap cell within 15 um of a well tap.  The rows are read back from
# the built GDS (instances, positions, mirror), not from the row file.
# Run: tclsh tests/abut.test
source [file join [file dirname [file normalize [info script]]] lib testlib.tcl]
source [file join $::t::root tests cases rows abut.tcl]

::t::need build/gds/row_abut.gds build/reports/drc/row_abut.magic.txt build/reports/drc/row_abut.klayout.txt

namespace eval ::ab {
  variable H 3330
  variable taps [list $::abut::tap $::abut::kittap]
  variable LU 15000
}

# rows of the built GDS: list of {orient y {{cell x1 x2} ...}} bottom up,
# each row's cells sorted by x; orient N (no mirror) or MX (mirrored about x)
proc ::ab::rows {gdsfile top} {
  set g [::icary::gds::read $gdsfile]
  set w {}
  set byrow {}
  foreach r [dict get $g cells $top refs] {
    lassign $r c x y angle mirror mag
    if {$angle != 0 || $mag != 1} { error "$c at $x $y: angle $angle mag $mag" }
    if {![dict exists $w $c]} {
      set f [::icary::gds::flatten $g $c]
      set key [expr {[dict exists $f 235/4] ? "235/4" : "81/4"}]
      lassign [lindex [dict get $f $key] 0] a b cc d
      dict set w $c [list $a [expr {$cc - $a}]]
    }
    lassign [dict get $w $c] ox wd
    # a mirrored row's cells have their origin on the row's top edge
    set ybase [expr {$mirror ? $y - $::ab::H : $y}]
    dict lappend byrow [list $ybase [expr {$mirror ? "MX" : "N"}]] [list $c [expr {$x + $ox}] [expr {$x + $ox + $wd}]]
  }
  set out {}
  foreach k [lsort -integer -index 0 [dict keys $byrow]] {
    lassign $k y o
    lappend out [list $o $y [lsort -integer -index 1 [dict get $byrow $k]]]
  }
  return $out
}

# the required ordered pairs: both sides of every ICARY cell against every
# ICARY cell, the kit inv_1 and the kit tap
proc ::ab::required {} {
  set all [concat $::abut::cells [list $::abut::kitcell $::abut::kittap]]
  set req {}
  foreach a $all {
    foreach b $all {
      if {$a in $::abut::cells || $b in $::abut::cells} { lappend req [list $a $b] }
    }
  }
  return $req
}

# pairs of ROWS missing in orientation N or MX: {orient left right} ...
proc ::ab::missing {rows} {
  set have {}
  foreach r $rows {
    lassign $r o y cells
    for {set i 1} {$i < [llength $cells]} {incr i} {
      dict set have [list $o [lindex $cells $i-1 0] [lindex $cells $i 0]] 1
    }
  }
  set miss {}
  foreach o {N MX} {
    foreach p [::ab::required] { if {![dict exists $have [list $o {*}$p]]} { lappend miss [list $o {*}$p] } }
  }
  return $miss
}

# gaps and overlaps inside a row, rows not stacked on the 3.33 um pitch or
# not alternating N / MX from the bottom
proc ::ab::placement {rows} {
  set bad {}
  set i 0
  foreach r $rows {
    lassign $r o y cells
    if {$y != $i * $::ab::H} { lappend bad "row $i at y $y" }
    if {$o ne [expr {$i % 2 ? "MX" : "N"}]} { lappend bad "row $i is $o" }
    set x 0
    foreach c $cells {
      lassign $c n x1 x2
      if {$x1 != $x} { lappend bad "row $i: $n at $x1, previous cell ends at $x" }
      set x $x2
    }
    incr i
  }
  return $bad
}

# cells of ROWS farther than LU from every well tap of their row (the
# farthest point of the cell's outline, not just its diffusion: conservative)
proc ::ab::lu {rows} {
  set bad {}
  foreach r $rows {
    lassign $r o y cells
    set tp {}
    foreach c $cells { if {[lindex $c 0] in $::ab::taps} { lappend tp [lrange $c 1 2] } }
    foreach c $cells {
      lassign $c n x1 x2
      if {$n in $::ab::taps} continue
      # farthest point of [x1,x2] from the nearest tap: check the ends and
      # the midpoints between consecutive taps that fall inside
      set pts [list $x1 $x2]
      for {set k 0} {$k < [llength $tp] - 1} {incr k} {
        set m [expr {([lindex $tp $k 1] + [lindex $tp $k+1 0]) / 2.0}]
        if {$m > $x1 && $m < $x2} { lappend pts $m }
      }
      set worst 0
      foreach p $pts {
        set d Inf
        foreach t $tp {
          lassign $t a b
          set dd [expr {$p < $a ? $a - $p : ($p > $b ? $p - $b : 0)}]
          set d [expr {min($d, $dd)}]
        }
        set worst [expr {max($worst, $d)}]
      }
      if {$worst >= $::ab::LU} { lappend bad "y $y: $n at $x1..$x2 is [::icary::um [expr {round($worst)}]] um from a tap" }
    }
  }
  return $bad
}

set rows [::ab::rows [::t::gds row_abut] row_abut]

test abut-1.1 {row_abut: Magic drc(full) and KLayout sky130A_mr.drc (feol, beol, offgrid) report zero} -body {
  list [dict get [::t::report [::t::rpt drc row_abut.magic]] total] \
       [dict get [::t::report [::t::rpt drc row_abut.klayout]] total]
} -result {0 0}

test abut-2.1 {rows abut without gap or overlap, stacked on 3.33 um, N and MX alternating (shared rails)} -body {
  list [llength $rows] [::ab::placement $rows]
} -result {4 {}}

test abut-2.2 {the GDS holds the rows the row file asks for} -body {
  set got [lmap r $rows {list [lindex $r 0] [lmap c [lindex $r 2] {lindex $c 0}]}]
  expr {$got eq [::abut::rows]}
} -result 1

test abut-2.3 {every ICARY cell abuts every ICARY cell, kit inv_1 and kit tap on both sides, in N and in MX rows} -body {
  ::ab::missing $rows
} -result {}

test abut-2.4 {the coverage check catches a damaged copy: one cell taken out of a row} -body {
  set r1 [lindex $rows 1]
  set cells [lindex $r1 2]
  # drop the first iso1p_1 of the first MX row
  set i [lsearch -exact [lmap c $cells {lindex $c 0}] sky130_icary_sc_hsr__iso1p_1]
  set damaged [lreplace $rows 1 1 [list MX [lindex $r1 1] [lreplace $cells $i $i]]]
  expr {[llength [::ab::missing $damaged]] > 0}
} -result 1

test abut-3.1 {every non-tap cell is within 15 um of a well tap in its row (LU.2/LU.3)} -body {
  ::ab::lu $rows
} -result {}

test abut-3.2 {the tap-distance check catches a damaged copy: taps taken out of a row} -body {
  lassign [lindex $rows 0] o y cells
  set notaps [lmap c $cells {expr {[lindex $c 0] in $::ab::taps && [lindex $c 1] > 0 ? [continue] : $c}}]
  expr {[llength [::ab::lu [list [list $o $y $notaps]]]] > 0}
} -result 1

test abut-4.1 {size of the row set (kept small): instances, widest row in um} -body {
  set n 0; set w 0
  foreach r $rows { incr n [llength [lindex $r 2]]; set w [expr {max($w, [lindex $r 2 end 2])}] }
  puts "row_abut: [llength $rows] rows, $n instances, widest [::icary::um $w] um"
  expr {$n < 1000 && $w < 700000}
} -result 1

::t::finish
