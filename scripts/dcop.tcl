# scripts/dcop.tcl -- retention voltage by independent operating points, the
# second DC method that checks make retention's figures (tcl/icary/dcop.tcl).
#   tclsh scripts/dcop.tcl run CELL CORNER RC PRIMARY_REPORT OUT
#       both states of CELL at CORNER on the RC extraction RC, each at the
#       worst combination of the primary report (worst1 / worst0); OUT gets
#       "key value" lines (method cell corner hold1 hold0 combo1 combo0 ops
#       top_held1 top_held0 again1 again0 warnings warning_kinds fallbacks wall_ms); decks, the
#       reduced netlist and the levels in OUT's .d/
# Exit 0 when the report was written, 1 on a tool error.
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require icary
source [file join $::icary::root tcl icary dcop.tcl]

proc usage {} { return "usage: tclsh scripts/dcop.tcl run CELL CORNER RC PRIMARY_REPORT OUT" }

if {[catch {
  switch -- [lindex $argv 0] {
    run {
      if {[llength $argv] != 6} { error [usage] }
      lassign $argv - cell corner rc primary out
      set r [::icary::dcop::run $cell $corner $rc $primary [file rootname $out].d]
      ::icary::writefile $out [::icary::dcop::report $r]
    }
    default { error [usage] }
  }
} msg]} {
  puts stderr "ERROR dcop.tcl: $msg"
  exit 1
}
exit 0
