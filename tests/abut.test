# abut.test -- the abutment rows (tests/cases/rows/abut.tcl): every ICARY cell
# next to every other, to the kit's hs inv_1 and to the kit's tap, on both
# sides, each flip-flop next to the kit's hs dfxtp_1 on both sides, in a
# normal and a flipped row sharing a rail; clean in both DRC decks, every
# non-tap cell within 15 um of a well tap of its own row or of the row that
# shares its well (LU.2/LU.3).  The rows are read back from the built GDS
# (instances, positions, mirror), not from the row file.
# Run: tclsh tests/abut.test
source [file join [file dirname [file normalize [info script]]] lib testlib.tcl]
::t::need build/gds/row_abut.gds build/reports/drc/row_abut.magic.txt build/reports/drc/row_abut.klayout.txt
source [file join $::t::root tests cases rows abut.tcl]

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
# ICARY cell, the kit inv_1 and the kit tap; both sides of every flip-flop
# against the kit dfxtp_1
# (the canaries -- their edges are their core cell's, abut-5.1 -- in a ring
# instead: each left of the next)
proc ::ab::required {} {
  set cans [dict keys $::abut::canaries]
  set mine [lmap c $::abut::cells {expr {$c in $cans ? [continue] : $c}}]
  set all [concat $mine [list $::abut::kitcell $::abut::kittap]]
  set req {}
  foreach a $all {
    foreach b $all {
      if {$a in $mine || $b in $mine} { lappend req [list $a $b] }
    }
  }
  foreach f $::abut::flops {
    if {$f ni $cans} { lappend req [list $f $::abut::kitflop] [list $::abut::kitflop $f] }
  }
  set n [llength $cans]
  for {set i 0} {$i < $n} {incr i} {
    lappend req [list [lindex $cans $i] [lindex $cans [expr {($i + 1) % $n}]]]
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

# cells of ROWS farther than LU from the well taps that can serve them (the
# outline of the cell, not just its diffusion: conservative).  A point of a
# cell is served, for each well (LU.3: pdiff to an n tap, in the nwell; LU.2:
# ndiff to a p tap, in the pwell), by a tap of its own row at the horizontal
# distance, or by a tap of the row sharing that well at sqrt(dx^2 + (2H)^2)
# (the diffusion and the tap may each be a row height from the shared edge).
# An N row has its nwell at the top (shared with the row above) and its pwell
# at the bottom; an MX row the other way round.  Both our tap and the kit tap
# have an n and a p tap.  The cell is sampled every 0.1 um and at its ends;
# a point must be within LU - 0.05 um (the sampling error).
proc ::ab::lu {rows} {
  set tp {}
  foreach r $rows {
    set t {}
    foreach c [lindex $r 2] { if {[lindex $c 0] in $::ab::taps} { lappend t [lrange $c 1 2] } }
    lappend tp $t
  }
  set nr [llength $rows]
  set lim [expr {$::ab::LU - 50}]
  set bad {}
  for {set i 0} {$i < $nr} {incr i} {
    lassign [lindex $rows $i] o y cells
    set up [expr {$i + 1 < $nr ? $i + 1 : -1}]
    set dn [expr {$i - 1}]
    # neighbour row sharing the nwell, the pwell (-1: none)
    if {$o eq "N"} { set nb [list $up $dn] } else { set nb [list $dn $up] }
    foreach c $cells {
      lassign $c n x1 x2
      if {$n in $::ab::taps} continue
      set worst 0
      set pts [list $x1 $x2]
      for {set p [expr {$x1 + 100}]} {$p < $x2} {incr p 100} { lappend pts $p }
      # only taps that can be within LU of the cell
      set near {}
      foreach j [concat $i $nb] {
        if {$j < 0} continue
        dict set near $j [lmap t [lindex $tp $j] {
          expr {[lindex $t 1] > $x1 - $::ab::LU && [lindex $t 0] < $x2 + $::ab::LU ? $t : [continue]}
        }]
      }
      foreach p $pts {
        set own [::ab::dx $p [dict get $near $i]]
        foreach j $nb {
          set d $own
          if {$j >= 0} {
            set dxn [::ab::dx $p [dict get $near $j]]
            set d [expr {min($d, hypot($dxn, 2 * $::ab::H))}]
          }
          set worst [expr {max($worst, $d)}]
        }
      }
      if {$worst >= $lim} {
        set far [expr {$worst > 1e9 ? "more than [::icary::um $::ab::LU]" : [::icary::um [expr {round($worst)}]]}]
        lappend bad "y $y: $n at $x1..$x2 is $far um from a tap"
      }
    }
  }
  return $bad
}
# horizontal distance from P to the nearest of the intervals TAPS (Inf: none)
proc ::ab::dx {p taps} {
  set d Inf
  foreach t $taps {
    lassign $t a b
    set d [expr {min($d, $p < $a ? $a - $p : ($p > $b ? $p - $b : 0))}]
  }
  return $d
}

set rows [::ab::rows [::t::gds row_abut] row_abut]

test abut-1.1 {row_abut: Magic drc(full) and KLayout sky130A_mr.drc (feol, beol, offgrid) report zero} -body {
  list [dict get [::t::report [::t::rpt drc row_abut.magic]] total] \
       [dict get [::t::report [::t::rpt drc row_abut.klayout]] total]
} -result {0 0}

test abut-2.1 {rows abut without gap or overlap, stacked on 3.33 um, N and MX alternating (shared rails)} -body {
  list [expr {[llength $rows] == [llength [::abut::rows]] && [llength $rows] >= 4}] [::ab::placement $rows]
} -result {1 {}}

test abut-2.2 {the GDS holds the rows the row file asks for} -body {
  set got [lmap r $rows {list [lindex $r 0] [lmap c [lindex $r 2] {lindex $c 0}]}]
  expr {$got eq [::abut::rows]}
} -result 1

test abut-2.3 {every ICARY cell abuts every ICARY cell, kit inv_1 and kit tap on both sides, in N and in MX rows} -body {
  ::ab::missing $rows
} -result {}

test abut-2.4 {the coverage check catches a damaged copy: one cell taken out of a row} -body {
  # drop the first iso1p_1 of the first MX row that has one, and (second
  # copy) the first kit dfxtp_1 of the first N row that has one
  set out {}
  foreach {o victim} [list MX sky130_icary_sc_hsr__iso1p_1 N $::abut::kitflop] {
    set k 0
    foreach r $rows {
      set cells [lindex $r 2]
      set i [lsearch -exact [lmap c $cells {lindex $c 0}] $victim]
      if {[lindex $r 0] eq $o && $i >= 0} break
      incr k
    }
    set damaged [lreplace $rows $k $k [list $o [lindex $r 1] [lreplace $cells $i $i]]]
    lappend out [expr {$k < [llength $rows] && [llength [::ab::missing $damaged]] > 0}]
  }
  set out
} -result {1 1}

test abut-3.1 {every non-tap cell is within 15 um of a well tap in its row (LU.2/LU.3)} -body {
  ::ab::lu $rows
} -result {}

test abut-3.2 {the tap-distance check catches damaged copies: taps taken out of the bottom row; taps taken out of the row above a flipped wide row} -body {
  # taps out of a row (all but one at its left end)
  proc notaps {rows k} {
    lassign [lindex $rows $k] o y cells
    set cells [lmap c $cells {expr {[lindex $c 0] in $::ab::taps && [lindex $c 1] > 0 ? [continue] : $c}}]
    lreplace $rows $k $k [list $o $y $cells]
  }
  # the first MX row with a flip-flop, and the row above it (which shares its pwell)
  set k 0
  foreach r $rows {
    if {[lindex $r 0] eq "MX" && [lsearch -glob [lmap c [lindex $r 2] {lindex $c 0}] *__srdf*] >= 0} break
    incr k
  }
  set bottom [::ab::lu [notaps $rows 0]]
  set above [::ab::lu [notaps $rows [expr {$k + 1}]]]
  # the wide row itself must be reported, not only the damaged one
  set wy [lindex $rows $k 1]
  list [expr {[llength $bottom] > 0}] [expr {[llength [lsearch -all -glob $above "y $wy: *"]] > 0}]
} -result {1 1}

# Canaries stand in the rows for fewer pairs than the other cells because
# they differ from their core cell only inside: within 2 um of either edge
# (more than any rule's reach across an abutment: nwell spacing 1.27 um)
# every layer of the canary's GDS is the core cell's, and so is the width.
proc ::ab::edges {c} {
  set g [::icary::gds::read [file join $::t::B gds $c.gds]]
  set f [::icary::gds::flatten $g $c]
  lassign [lindex [dict get $f 235/4] 0] x1 y1 x2 y2
  set D 2000
  set win [list [list [expr {$x1 - 1000}] [expr {$y1 - 1000}] [expr {$x1 + $D}] [expr {$y2 + 1000}]] \
               [list [expr {$x2 - $D}] [expr {$y1 - 1000}] [expr {$x2 + 1000}] [expr {$y2 + 1000}]]]
  set out [list width [expr {$x2 - $x1}]]
  foreach l [lsort [dict keys $f]] {
    set r [::icary::geom::merge [::icary::geom::and [dict get $f $l] $win]]
    if {[llength $r]} { dict set out $l [lsort $r] }
  }
  return $out
}
test abut-5.1 {every canary's edges (2 um on each side, every layer) and width are its core cell's} -body {
  set bad {}
  dict for {c k} $::abut::canaries {
    if {[::ab::edges $c] ne [::ab::edges $k]} { lappend bad $c }
  }
  list [dict size $::abut::canaries] $bad
} -result [list [dict size $::abut::canaries] {}]

test abut-5.2 {the edge comparison sees a difference at an edge (a cell against another of other width)} -body {
  expr {[::ab::edges sky130_icary_sc_hsr__srdfxtp_1] eq [::ab::edges sky130_icary_sc_hsr__srdfrtp_1]}
} -result 0

# A budget for CI time (the two DRC runs of the row), not a correctness
# check.  The set grows with the square of the cell count (every ordered
# pair, both orientations) and each flip-flop adds wide rows padded with
# fill: 1512 instances with 13 cells and two flip-flops, 2562 with 14 cells
# and three (the budget was 2500 until the third flip-flop); 2798 with the
# eight canaries in a ring (every pair would be 10198).
test abut-4.1 {size of the row set (kept small: under 3000 instances, rows under 700 um)} -body {
  set n 0; set w 0
  foreach r $rows { incr n [llength [lindex $r 2]]; set w [expr {max($w, [lindex $r 2 end 2])}] }
  puts "row_abut: [llength $rows] rows, $n instances, widest [::icary::um $w] um"
  expr {$n < 3000 && $w < 700000}
} -result 1

::t::finish
