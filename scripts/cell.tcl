# scripts/cell.tcl -- Magic batch: draw one library cell and write its GDS.
#   ICARY_CELL  cell name (from cells/cells.tcl, or a canary bank's own cell
#               from bank/banks.tcl)
#   ICARY_OUT   output directory (absolute)
#   ICARY_VARIANT  optional: name of a sizing variant of the cell, drawn with
#               ICARY_PARAMS (merged over the cell's parameters) and
#               written as var_<name> (the retention sizing study)
#   ICARY_FUNC, ICARY_PROC  optional: a layout proc of a function folder
#               that is not a library cell yet (cells/<func>/layout.tcl),
#               drawn with no parameters as ICARY_CELL (mk/dense.mk)
if {[catch {
  lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
  package require icary::draw
  source [file join $::icary::root scripts lib build.tcl]
  source [file join $::icary::root cells cells.tcl]
  # the library cells and the canary banks' own cells (bank/banks.tcl)
  source [file join $::icary::root tcl icary bank.tcl]
  set all $::icary::cells
  foreach {n f p} [::icary::bank::cells] { lappend all $n $f min $p }
  set out [::icary::build::env ICARY_OUT]
  if {[info exists ::env(ICARY_PROC)] && $::env(ICARY_PROC) ne ""} {
    set cell [::icary::build::env ICARY_CELL]
    set func [::icary::build::env ICARY_FUNC]
    set proc [::icary::build::env ICARY_PROC]
    set mode min
    set params {}
  } else {
    set cell [::icary::build::env ICARY_CELL [lmap {n f m p} $all {set n}]]
    foreach {n func mode params} $all {
      if {$n eq $cell} break
    }
    set proc $func
  }
  namespace eval ::icary::cells {}
  source [file join $::icary::root cells $func layout.tcl]
  ::icary::rules::mode $mode
  set top $cell
  if {[info exists ::env(ICARY_VARIANT)] && $::env(ICARY_VARIANT) ne ""} {
    set top var_$::env(ICARY_VARIANT)
    set params [dict merge $params [::icary::build::env ICARY_PARAMS]]
  }
  ::icary::build::newcell $top
  ::icary::cells::$proc $params
  ::icary::build::finish $top $out {}
} msg opts]} {
  puts stderr "ERROR cell.tcl: $msg\n$::errorInfo"
  exit 1
}
exit 0
