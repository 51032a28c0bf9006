# layouts.test -- every generated layout (primitive arrays in both rule
# modes, library cells, test rows) is clean in both DRC decks, matches its
# reference netlist, and meets its mode's cut count; relaxed mode leaves no
# unexplained edge at a minimum.  Run: tclsh tests/layouts.test
source [file join [file dirname [file normalize [info script]]] lib testlib.tcl]
source [file join $::t::root cells cells.tcl]

set prims {}
foreach k {nfet pfet tap ring via} { foreach m {min relaxed} { lappend prims prim_${k}_$m } }
set cells [lmap {n f m p} $::icary::cells {set n}]
set rows [lmap f [glob $::t::root/tests/cases/rows/*.tcl] {string cat row_ [file rootname [file tail $f]]}]
set tapped [lmap c $cells {string cat tapped_ $c}]
set need {}
foreach n [concat $prims $tapped $rows] {
  lappend need build/reports/drc/$n.magic.txt build/reports/drc/$n.klayout.txt
}
foreach n [concat $prims $cells] { lappend need build/reports/lvs/$n.txt }
foreach n [concat $prims row_taps $tapped] { lappend need build/reports/cuts/$n.txt }
foreach n $prims { lappend need build/reports/minedges/$n.txt }
::t::need {*}$need

set i 0
foreach n [concat $prims $tapped $rows] {
  test layouts-1.[incr i] "$n: Magic drc(full) and KLayout sky130A_mr.drc report zero errors" -body {
    list [dict get [::t::report [::t::rpt drc $n.magic]] total] \
         [dict get [::t::report [::t::rpt drc $n.klayout]] total]
  } -result {0 0}
}

set i 0
foreach n [concat $prims $cells] {
  test layouts-2.[incr i] "$n: extraction matches the reference netlist (netgen or ports), device tally equal" -body {
    set r [::t::report [::t::rpt lvs $n]]
    list [dict get $r match] [dict get $r tally]
  } -result {1 1}
}

test layouts-2.90 {MOS arrays: the extracted devices are the intended ones (name, w, l, count)} -body {
  set bad {}
  foreach n {prim_nfet_min prim_nfet_relaxed prim_pfet_min prim_pfet_relaxed} {
    set n_dev 0
    foreach line [split [::icary::readfile [::t::rpt lvs $n]] \n] {
      if {[regexp {^\{?(sky130_fd_pr__\S+) (\S+) (\S+)\}? : (\d+) (\d+)$} $line -> model w l a b]} {
        incr n_dev $a
        if {$a != $b} { lappend bad "$n $model w=$w l=$l: $a extracted, $b intended" }
        set want [expr {[string match *nfet* $n] ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8_hvt"}]
        if {$model ne $want} { lappend bad "$n: $model" }
      }
    }
    if {$n_dev == 0} { lappend bad "$n: no devices read" }
  }
  set bad
} -result {}

set i 0
foreach n [concat $prims row_taps $tapped] {
  test layouts-3.[incr i] "$n: every node has the mode's number of cuts, no cut lands on nothing" -body {
    set r [::t::report [::t::rpt cuts $n]]
    list [dict get $r mincuts] [dict get $r few] [expr {[dict get $r nodes] > 0}]
  } -result [list [expr {[string match *relaxed* $n] ? 2 : 1}] 0 1]
}

test layouts-4.1 {relaxed arrays: no edge below a minimum, none at one without a stated reason} -body {
  ::t::need reports/minedges.txt
  set bad {}
  set cur ""
  foreach line [split [::icary::readfile $::t::root/reports/minedges.txt] \n] {
    if {[regexp {^(\S+) \((\w+) mode\): (\d+) exact, (\d+) below} $line -> cur mode ex be]} {
      if {$be} { lappend bad "$cur: $be below" }
      continue
    }
    if {[string match *UNEXPLAINED* $line]} { lappend bad "$cur: [string trim $line]" }
  }
  set bad
} -result {}

test layouts-4.2 {min arrays do sit at the minimums (the report is not empty by accident)} -body {
  set r [::t::report [::t::rpt minedges prim_nfet_min]]
  expr {[dict get $r exact] > 100}
} -result 1

::t::finish
