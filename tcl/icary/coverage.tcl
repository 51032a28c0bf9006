# coverage.tcl -- which routed block uses each library cell and each canary
# bank (issue 23: the brief's landing check asks for a routed block that
# uses every cell).  A routed block is known by its committed report
# (reports/domain-<design>.txt, scripts/domain.tcl report): its table of
# routed cells by type (from the final odb) and its table of the cells
# inside the macros it places (a canary bank's canaries and taps, from
# bank/banks.tcl, checked by the block's LVS).  Kept free of tools so that
# tests/coverage.test can call it on made-up reports.
#
#   ::icary::coverage::used text          -> {cell count ...} of one report
#   ::icary::coverage::table want reports -> {cell {blocks {name count ...}} ...}
#   ::icary::coverage::verdict table      -> {ok 0|1 unused {cells}}

namespace eval ::icary::coverage {}

# used --  the cells one block report lists: the routed cells table
# ("# routed cells by type" then lines "  <cell> <count> <area>") and the
# macros' contents ("# cells inside the routed macros" then lines
# "  <cell> <count> in <macro>"), summed.  A report without the routed
# table, or a line in a table that is not of its form, is an error.
proc ::icary::coverage::used {text {who report}} {
  set out [dict create]
  set sect ""
  set seen 0
  foreach l [split $text \n] {
    if {[regexp {^# routed cells by type} $l]} { set sect routed; set seen 1; continue }
    if {[regexp {^# cells inside the routed macros} $l]} { set sect macro; continue }
    if {[string match "#*" $l] || [string trim $l] eq ""} { if {[string match "#*" $l]} { set sect "" }; continue }
    if {$sect eq ""} continue
    if {$sect eq "routed" && [regexp {^\s+(\S+)\s+(\d+)\s+[0-9.]+$} $l -> c n]} {
      dict incr out $c $n
    } elseif {$sect eq "macro" && [regexp {^\s+(\S+)\s+(\d+)\s+in\s+\S+$} $l -> c n]} {
      dict incr out $c $n
    } else {
      ::icary::fail [list COVERAGE LINE $who] "coverage: $who: cannot read the line \"$l\""
    }
  }
  if {!$seen} { ::icary::fail [list COVERAGE TABLE $who] "coverage: $who has no \"# routed cells by type\" table" }
  return $out
}

# table --  for each wanted cell (library cells and banks), the blocks
# that use it and how many times.  reports: {block text ...}
proc ::icary::coverage::table {want reports} {
  set u [dict create]
  foreach {b text} $reports { dict set u $b [used $text $b] }
  set out [dict create]
  foreach c $want {
    set bl {}
    dict for {b d} $u { if {[dict exists $d $c]} { lappend bl $b [dict get $d $c] } }
    dict set out $c [dict create blocks $bl]
  }
  return $out
}

# verdict --  ok when every wanted cell is used by one block at least
proc ::icary::coverage::verdict {table} {
  set unused {}
  dict for {c d} $table { if {![llength [dict get $d blocks]]} { lappend unused $c } }
  return [dict create ok [expr {![llength $unused]}] unused $unused]
}
