# tests/lib/testlib.tcl -- shared setup of the ICARY test files.
#   source [file join [file dirname [file normalize [info script]]] lib testlib.tcl]
# Gives: tcltest imported, package icary loaded, ::t::root, ::t::need (make
# targets a test file depends on, so each file runs alone), ::t::report (read
# a "key value" report), ::t::finish (exit non-zero on any failure).
package require tcltest 2
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require icary

namespace eval ::t {
  variable root $::icary::root
  variable B [file join $root build]
}

# ::t::need target ... -- bring make targets up to date (no-op under `make test`).
proc ::t::need {args} {
  variable root
  set env [array get ::env]
  # a child make must not inherit the parent's jobserver
  foreach v {MAKEFLAGS MAKELEVEL MFLAGS} { catch {unset ::env($v)} }
  try {
    exec make -s -C $root {*}$args >@ stdout 2>@ stderr
  } finally {
    array set ::env $env
  }
}

# ::t::report path -- dict of the leading "key value..." lines of a report
# (up to the first line that is not of that form).
proc ::t::report {path} {
  set d {}
  foreach line [split [::icary::readfile $path] \n] {
    if {![regexp {^([A-Za-z_]\w*) (.*)$} $line -> k v]} break
    dict set d $k $v
  }
  return $d
}

proc ::t::gds {name} { variable B; return [file join $B gds $name.gds] }
proc ::t::rpt {kind name} { variable B; return [file join $B reports $kind $name.txt] }

proc ::t::finish {} {
  set failed $::tcltest::numTests(Failed)
  cleanupTests
  exit [expr {$failed > 0}]
}
