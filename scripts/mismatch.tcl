# scripts/mismatch.tcl -- Monte-Carlo retention voltage (tcl/icary/mismatch.tcl).
#   tclsh scripts/mismatch.tcl cells               cells of make mismatch
#   tclsh scripts/mismatch.tcl corners             its corners
#   tclsh scripts/mismatch.tcl chunks              chunk numbers per cell and corner
#   tclsh scripts/mismatch.tcl ci                  "corner chunks cells..." of make test
#   tclsh scripts/mismatch.tcl chunk CELL CORNER RC K REPORT
#       per_deck samples (seed x 1000 + K), both states -> REPORT
#   tclsh scripts/mismatch.tcl summary OUT TITLE REPORT...
#       reports/mismatch.txt (or the make test run's reports/mismatch-ci.txt)
#   tclsh scripts/mismatch.tcl plot DIR REPORT...
#       DIR/mismatch-hold1.png and DIR/mismatch-hold0.png (gnuplot)
# Exit 1 with a message naming the problem on any error.
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require icary
source [file join $::icary::root tcl icary retention.tcl]
source [file join $::icary::root tcl icary mismatch.tcl]
source [file join $::icary::root tcl icary mcreport.tcl]

proc usage {} { return "usage: tclsh scripts/mismatch.tcl cells | corners | chunks | ci | chunk CELL CORNER RC K REPORT | summary OUT TITLE REPORT... | plot DIR REPORT..." }

if {[catch {
  switch -- [lindex $argv 0] {
    cells   { puts [join [::icary::ret::cells] \n] }
    corners { puts [join [::icary::mc::config corners] \n] }
    chunks {
      set n [expr {int(ceil([::icary::mc::config samples] / double([::icary::mc::config per_deck])))}]
      for {set k 0} {$k < $n} {incr k} { puts $k }
    }
    ci { puts "[::icary::mc::config ci corner] [::icary::mc::config ci chunks] [::icary::mc::config ci cells]" }
    chunk {
      if {[llength $argv] != 6} { error [usage] }
      lassign $argv - cell corner rc k out
      if {$cell ni [::icary::ret::cells]} { error "mismatch: \"$cell\" is not a retention cell; allowed: [join [::icary::ret::cells] {, }]" }
      ::icary::ret::corner $corner
      set r [::icary::mc::chunk $cell $corner $rc $k [file rootname $out].d]
      ::icary::writefile $out "cell $cell\ncorner $corner\nchunk $k\nseed [dict get $r seed]\nh1 [dict get $r h1]\nh0 [dict get $r h0]\n"
    }
    summary {
      if {[llength $argv] < 4} { error [usage] }
      lassign $argv - out title
      ::icary::writefile $out [::icary::mc::summary [lrange $argv 3 end] $title]
    }
    plot {
      if {[llength $argv] < 3} { error [usage] }
      ::icary::mc::plot [lindex $argv 1] [lrange $argv 2 end]
    }
    default { error [usage] }
  }
} msg]} {
  puts stderr "ERROR mismatch.tcl: $msg"
  exit 1
}
