# scripts/loop.tcl -- closed-loop standby voltage scaling with the canary
# ladders, played by a testbench (tcl/icary/loop.tcl; settings in
# char/retention.tcl, loop).
#   tclsh scripts/loop.tcl cores
#       the core cells the loop runs for
#   tclsh scripts/loop.tcl run CORE CORNER EXTDIR RETDIR REPORT
#       the loop at CORNER: canaries and core from EXTDIR/<cell>.rc.spice,
#       the core's retention voltages from RETDIR/<cell>.<corner>.txt
#       (make retention); "key value" lines (decks in REPORT's .d/)
#   tclsh scripts/loop.tcl summary OUT REPORT...
#       the committed table reports/closed-loop.txt
# Exit 0 when the report was written, 1 on an error (named).
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require icary
source [file join $::icary::root tcl icary retention.tcl]
source [file join $::icary::root tcl icary loop.tcl]

proc usage {} { return "usage: tclsh scripts/loop.tcl cores | run CORE CORNER EXTDIR RETDIR REPORT | summary OUT REPORT..." }

if {[catch {
  switch -- [lindex $argv 0] {
    cores { puts [join [::icary::loop::config cores] \n] }
    run {
      if {[llength $argv] != 6} { error [usage] }
      lassign $argv - core corner ext retdir out
      set r [::icary::loop::run $core $corner $ext $retdir [file rootname $out].d]
      ::icary::writefile $out [::icary::loop::report $r]
    }
    summary {
      if {[llength $argv] < 3} { error [usage] }
      ::icary::writefile [lindex $argv 1] [::icary::loop::summary [lrange $argv 2 end]]
    }
    default { error [usage] }
  }
} msg]} {
  puts stderr "ERROR loop.tcl: $msg"
  exit 1
}
exit 0
