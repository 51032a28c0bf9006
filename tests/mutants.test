# mutants.test -- each checker is shown to catch a fault on a damaged copy of a
# real primitive layout (tests/cases/mutants/*.tcl, built by `make mutants`).
# Run: tclsh tests/mutants.test
source [file join [file dirname [file normalize [info script]]] lib testlib.tcl]
set need {}
foreach n {spacing contact relaxed} {
  lappend need build/reports/drc/mut_$n.magic.txt build/reports/drc/mut_$n.klayout.txt \
    build/reports/lvs/mut_$n.txt build/reports/cuts/mut_$n.txt
}
::t::need {*}$need

proc ::t::rules {file} {
  set r {}
  foreach line [lrange [split [::icary::readfile $file] \n] 1 end] {
    if {[regexp {^(\d+)\t(.*)$} $line -> n why]} { lappend r $why }
  }
  return $r
}

test mutants-1.1 {met1 gap cut below m1.2: Magic flags met1.2 and nothing else} -body {
  set f [::t::rpt drc mut_spacing.magic]
  list [expr {[dict get [::t::report $f] total] > 0}] [lsort -unique [lmap w [::t::rules $f] {lindex [regexp -inline {\(\S+\)} $w] 0}]]
} -result {1 (met1.2)}

test mutants-1.2 {met1 gap cut below m1.2: KLayout flags m1.2 and nothing else} -body {
  set f [::t::rpt drc mut_spacing.klayout]
  list [dict get [::t::report $f] total] [::t::rules $f]
} -result {1 m1.2}

test mutants-2.1 {the only cut of a drain removed: LVS fails} -body {
  set r [::t::report [::t::rpt lvs mut_contact]]
  dict get $r match
} -result 0

test mutants-2.2 {... while the layout stays DRC clean (only LVS can see it)} -body {
  list [dict get [::t::report [::t::rpt drc mut_contact.magic]] total] \
       [dict get [::t::report [::t::rpt drc mut_contact.klayout]] total]
} -result {0 0}

test mutants-3.1 {relaxed node left with one cut: the relaxed cut check flags exactly that node} -body {
  set r [::t::report [::t::rpt cuts mut_relaxed]]
  list [dict get $r mincuts] [dict get $r few]
} -result {2 1}

test mutants-3.2 {... which DRC and LVS both pass (only the relaxed check can see it)} -body {
  list [dict get [::t::report [::t::rpt drc mut_relaxed.magic]] total] \
       [dict get [::t::report [::t::rpt drc mut_relaxed.klayout]] total] \
       [dict get [::t::report [::t::rpt lvs mut_relaxed]] match]
} -result {0 0 1}

test mutants-4.1 {every damaged copy of the suite (layouts, cells, views, Liberty, block) is caught} -body {
  ::t::need reports/mutants.txt
  set rows 0
  set missed {}
  foreach line [lrange [split [::icary::readfile $::t::root/reports/mutants.txt] \n] 2 end] {
    if {$line eq ""} continue
    incr rows
    if {[string match *MISSED* $line]} { lappend missed $line }
  }
  list [expr {$rows >= 20}] $missed
} -result {1 {}}

::t::finish
