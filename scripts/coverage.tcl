# scripts/coverage.tcl -- the coverage check (issue 23): every library cell
# (cells/cells.tcl) and every canary bank (bank/banks.tcl) used by one routed
# block at least, from the blocks' reports (tcl/icary/coverage.tcl).
#   tclsh scripts/coverage.tcl ?-expect pass|fail? OUT REPORT...
#     REPORT  reports/domain-<design>.txt of each routed block
#     OUT     a table: each cell, the blocks that use it (count), yes or
#             UNUSED; then "unused N", "unused_cells ..." and
#             "verdict pass|fail" (fail: a cell used by no block)
# Without -expect the verdict is reported, not gated.  make test gates it:
# reports/coverage.txt with -expect pass (every cell used), the damaged
# designs' list with -expect fail; exit 1 when the verdict is not the one
# expected, the report left naming the cells no block uses.  A report missing or
# unreadable is an error either way: exit 1 and OUT removed.
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require icary
source [file join $::icary::root tcl icary coverage.tcl]
source [file join $::icary::root tcl icary bank.tcl]

set expect ""
set args $argv
if {[lindex $args 0] eq "-expect"} {
  set expect [lindex $args 1]
  set args [lrange $args 2 end]
}
set out [lindex $args 0]
set reports [lrange $args 1 end]
file delete -force $out
if {[catch {
  if {$expect ni {"" pass fail} || $out eq "" || ![llength $reports]} {
    error "usage: tclsh scripts/coverage.tcl ?-expect pass|fail? OUT REPORT..."
  }
  set want [concat [::icary::char::cellnames] [dict keys [::icary::bank::banks]]]
  set rl {}
  foreach r $reports {
    if {![file isfile $r]} { error "coverage: report $r is missing" }
    regexp {domain-(.+)\.txt$} [file tail $r] -> b
    if {![info exists b]} { set b [file rootname [file tail $r]] }
    lappend rl $b [::icary::readfile $r]
    unset b
  }
  set tab [::icary::coverage::table $want $rl]
  set v [::icary::coverage::verdict $tab]
  set L [list "# Every library cell and canary bank in a routed block (scripts/coverage.tcl, make test)" \
      "# reports read: [join [lmap r $reports { file tail $r }] { }]" \
      [format "%-38s %-7s %s" cell used "blocks (count)"]]
  dict for {c d} $tab {
    set bl [dict get $d blocks]
    lappend L [format "%-38s %-7s %s" $c [expr {[llength $bl] ? "yes" : "UNUSED"}] \
        [join [lmap {b n} $bl { string cat $b " (" $n ")" }] {, }]]
  }
  set ok [dict get $v ok]
  lappend L "cells [dict size $tab]" "unused [llength [dict get $v unused]]" \
      "unused_cells [expr {$ok ? "none" : [join [dict get $v unused] { }]}]" \
      "expect [expr {$expect eq "" ? "none (reported, not gated)" : $expect}]" "verdict [expr {$ok ? "pass" : "fail"}]"
  ::icary::writefile $out [join $L \n]\n
  puts "coverage: [dict size $tab] cells, [llength [dict get $v unused]] unused[expr {$ok ? "" : " ([join [dict get $v unused] { }])"}], verdict [expr {$ok ? "pass" : "fail"}] (expected [expr {$expect eq "" ? "none" : $expect}])"
  if {$expect ne "" && ($ok ? "pass" : "fail") ne $expect} {
    # the report stays: it names the cells no block uses
    puts stderr "coverage: verdict [expr {$ok ? "pass" : "fail"}], expected $expect[expr {$ok ? "" : " (used by no routed block: [join [dict get $v unused] { }])"}] ($out)"
    exit 1
  }
} msg]} {
  # the check could not run: no report of it is left
  file delete -force $out
  puts stderr $msg
  exit 1
}
