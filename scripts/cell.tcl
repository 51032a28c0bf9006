# scripts/cell.tcl -- Magic batch: draw one library cell and write its GDS.
#   ICARY_CELL  cell name (from cells/cells.tcl)
#   ICARY_OUT   output directory (absolute)
if {[catch {
  lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
  package require icary::draw
  source [file join $::icary::root scripts lib build.tcl]
  source [file join $::icary::root cells cells.tcl]
  set cell [::icary::build::env ICARY_CELL [lmap {n f m p} $::icary::cells {set n}]]
  set out [::icary::build::env ICARY_OUT]
  foreach {n func mode params} $::icary::cells {
    if {$n eq $cell} break
  }
  namespace eval ::icary::cells {}
  source [file join $::icary::root cells $func layout.tcl]
  ::icary::rules::mode $mode
  ::icary::build::newcell $cell
  ::icary::cells::$func $params
  ::icary::build::finish $cell $out {}
} msg opts]} {
  puts stderr "ERROR cell.tcl: $msg\n$::errorInfo"
  exit 1
}
exit 0
