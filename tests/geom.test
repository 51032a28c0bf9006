# geom.test -- rectangle helpers (::icary::geom).  Run: tclsh tests/geom.test
package require tcltest 2
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require icary

namespace eval ::geomtest {
  namespace import ::tcltest::*
  namespace path ::icary::geom

  # total area of a list of rectangles
  proc sumarea {rects} {
    set a 0
    foreach r $rects { incr a [area $r] }
    return $a
  }
  # 1 if no two rectangles of the list overlap
  proc disjoint {rects} {
    for {set i 0} {$i < [llength $rects]} {incr i} {
      for {set j [expr {$i + 1}]} {$j < [llength $rects]} {incr j} {
        if {[overlap [lindex $rects $i] [lindex $rects $j]]} { return 0 }
      }
    }
    return 1
  }

  test geom-1.1 {overlap needs positive area} {
    list [overlap {0 0 10 10} {5 5 15 15}] [overlap {0 0 10 10} {10 0 20 10}] \
         [overlap {0 0 10 10} {20 20 30 30}]
  } {1 0 0}
  test geom-1.2 {touch: shared edge yes, corner only no, gap no} {
    list [touch {0 0 10 10} {10 0 20 10}] [touch {0 0 10 10} {10 10 20 20}] \
         [touch {0 0 10 10} {11 0 20 10}] [touch {0 0 10 10} {2 2 3 3}]
  } {1 0 0 1}
  test geom-1.3 {intersect} {
    list [intersect {0 0 10 10} {5 -5 15 5}] [intersect {0 0 10 10} {10 0 20 10}]
  } {{5 0 10 5} {}}
  test geom-1.4 {bbox and area} {
    list [bbox {{0 0 10 10} {-5 3 2 20}}] [area {0 0 10 20}] [bbox {}]
  } {{-5 0 10 20} 200 {}}

  test geom-2.1 {subtract a hole leaves four disjoint pieces of the right area} {
    set p [subtract {0 0 10 10} {4 4 6 6}]
    list [llength $p] [sumarea $p] [disjoint $p]
  } {4 96 1}
  test geom-2.2 {subtract: no overlap returns a, full cover returns nothing} {
    list [subtract {0 0 10 10} {20 0 30 10}] [subtract {0 0 10 10} {-1 -1 11 11}]
  } {{{0 0 10 10}} {}}
  test geom-2.3 {subtract a side notch} {
    lsort [subtract {0 0 10 10} {5 -1 11 4}]
  } {{0 0 5 4} {0 4 10 10}}
  test geom-2.4 {subtractall and covers} {
    set r [subtractall {{0 0 10 10}} {{0 0 5 10} {5 0 10 5}}]
    list $r [covers {{0 0 5 10} {5 0 10 5}} {0 0 10 10}] \
         [covers {{0 0 5 10} {5 0 10 10}} {0 0 10 10}]
  } {{{5 5 10 10}} 0 1}
  test geom-2.5 {and of two layers is merged} {
    and {{0 0 10 10}} {{5 0 20 4} {5 4 20 10}}
  } {{5 0 10 10}}

  test geom-3.1 {merge of overlapping rectangles: disjoint, same union area} {
    set m [merge {{0 0 10 10} {5 5 15 15} {0 0 10 10}}]
    list [sumarea $m] [disjoint $m]
  } {175 1}
  test geom-3.2 {merge joins equal strips vertically} {
    merge {{0 0 10 5} {0 5 10 10}}
  } {{0 0 10 10}}
  test geom-3.3 {merge keeps separate shapes} {
    lsort [merge {{0 0 10 10} {20 0 30 10}}]
  } {{0 0 10 10} {20 0 30 10}}

  test geom-4.1 {components: touching rectangles join, corner contact does not} {
    set c [components {{0 0 10 10} {10 0 20 10} {20 10 30 20} {100 0 110 10}}]
    lsort [lmap g $c { llength $g }]
  } {1 1 2}
  test geom-4.2 {components: chain through overlap in any order} {
    llength [components {{40 0 50 10} {0 0 10 10} {20 0 30 10} {5 5 45 6}}]
  } 1

  test geom-5.1 {vedges of an L shape} {
    set e [vedges {{0 0 10 30} {10 0 30 10}}]
    list [lsort [dict get $e L]] [lsort [dict get $e R]]
  } {{{0 0 30}} {{10 10 30} {30 0 10}}}
  test geom-5.2 {vedges of a transposed shape are its horizontal edges} {
    set e [vedges [transpose {{0 0 10 30} {10 0 30 10}}]]
    list [lsort [dict get $e L]] [lsort [dict get $e R]]
  } {{{0 0 30}} {{10 10 30} {30 0 10}}}
  test geom-5.3 {vedges of overlapping rectangles see only the union outline} {
    set e [vedges {{0 0 10 10} {5 0 20 10}}]
    list [dict get $e L] [dict get $e R]
  } {{{0 0 10}} {{20 0 10}}}

  test geom-6.1 {interval union and difference} {
    list [iunion {{5 8} {0 2} {2 3} {7 9} {4 4}}] [isub {{0 10}} {{2 3} {5 12}}]
  } {{{0 3} {5 9}} {{0 2} {3 5}}}
  test geom-6.2 {fromslabs} {
    lsort [fromslabs {0 5 {{0 10}} 5 10 {{0 10} {20 30}} 10 12 {}}]
  } {{0 0 10 10} {20 5 30 10}}
}

set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed} { exit 1 }
