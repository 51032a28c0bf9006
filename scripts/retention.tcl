# scripts/retention.tcl -- retention voltage of the retention flip-flops.
#   tclsh scripts/retention.tcl list
#       cells with a retention key in their definition
#   tclsh scripts/retention.tcl corners
#   tclsh scripts/retention.tcl table | table-ci
#       the corner table's points (make corners); those make test runs
#   tclsh scripts/retention.tcl cornertable OUT REPORT...
#       reports/retention-corners.txt
#   tclsh scripts/retention.tcl run CELL CORNER RC REPORT
#       DC sweep, floor, transient confirmation on the RC extraction; the
#       report is "ok 0|1" then "key value" lines (decks in REPORT's .d/)
#   tclsh scripts/retention.tcl sizing VARIANT RC REPORT
#       DC sweep (both states, inputs 0 V, tt) of a sizing variant
#       (char/retention.tcl sizing; RC from build/gds/var_VARIANT.gds)
#   tclsh scripts/retention.tcl mutant CASE GDS REPORT
#       a damaged copy (tests/cases/mutants-ret/CASE.tcl, drawn into GDS):
#       extract, LVS against the cell's LVS schematic, the retention run;
#       report lvs_match, ret_caught and why
#   tclsh scripts/retention.tcl variants
#       the sizing variants: NAME CELL PARAMS per line
#   tclsh scripts/retention.tcl summary OUT REPORT...
#       the committed table reports/retention.txt
# Exit 0 when the report was written (whatever it says), 1 on a tool error.
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require icary
source [file join $::icary::root tcl icary retention.tcl]

proc usage {} { return "usage: tclsh scripts/retention.tcl list | corners | variants | table | table-ci | cornertable OUT REPORT... | run CELL CORNER RC REPORT | sizing VARIANT RC REPORT | mutant CASE GDS REPORT | summary OUT REPORT..." }

if {[catch {
  switch -- [lindex $argv 0] {
    list    { puts [join [::icary::ret::cells] \n] }
    corners { puts [join [dict keys [::icary::ret::config corners]] \n] }
    table   { puts [join [::icary::ret::tablecorners] \n] }
    table-ci { puts [join [::icary::ret::config table ci] \n] }
    cornertable {
      if {[llength $argv] < 3} { error [usage] }
      ::icary::writefile [lindex $argv 1] [::icary::ret::cornertable [lrange $argv 2 end]]
    }
    run {
      if {[llength $argv] != 5} { error [usage] }
      lassign $argv - cell corner rc out
      set r [::icary::ret::run $cell $corner $rc [file rootname $out].d]
      ::icary::writefile $out [::icary::ret::report $r]
    }
    variants {
      dict for {n v} [::icary::ret::config sizing] { puts "$n [dict get $v cell] [list [dict get $v params]]" }
    }
    sizing {
      if {[llength $argv] != 4} { error [usage] }
      lassign $argv - var rc out
      set v [::icary::ret::config sizing $var]
      set base [dict get $v cell]
      set d [file rootname $out].d
      file mkdir $d
      set rc2 [::icary::ret::asbase $rc var_$var $base [file join $d base.spice]]
      set r [::icary::ret::dconly $base $rc2 tt_025C $d]
      set t "variant $var\ncell $base\nparams [dict get $v params]\nnote [dict get $v note]\n"
      dict for {k x} $r { append t "$k $x\n" }
      ::icary::writefile $out $t
    }
    mutant {
      if {[llength $argv] != 4} { error [usage] }
      lassign $argv - case gds out
      set base [apply {{f} { set base ""; regexp -line {^set base (\S+)} [::icary::readfile $f] -> base; return $base }} $case]
      if {$base eq ""} { error "mutant $case: no 'set base <cell>' line" }
      set name [file rootname [file tail $case]]
      set top mut_$name
      set d [file rootname $out].d
      file mkdir $d
      set e [::icary::tools::extract $gds $top [file join $d ext]]
      set ci [::icary::ret::cellinfo $base]
      set l [::icary::tools::lvs [dict get $e lvs] $top [dict get $ci schematic] $base [file join $d lvs]]
      set rc2 [::icary::ret::asbase [dict get $e rc] $top $base [file join $d base.spice]]
      # caught: the run fails, or any state is not kept at hold + 1 step
      if {[catch {::icary::ret::run $base tt_025C $rc2 [file join $d run] extremes} r]} {
        set caught 1
        set why [lindex [split $r \n] 0]
      } else {
        set caught [expr {![dict get $r ok]}]
        set why "ok [dict get $r ok]: hold1 [dict get $r hold1] hold0 [dict get $r hold0]"
      }
      # a canary: the order check with the damaged copy's figures in place
      # of the canary's, against the other cells of its ladder at tt_025C
      # (make retention's reports beside this one)
      set order ""
      set cn [::icary::ret::canary $base]
      if {$cn ne "" && !$caught} {
        set figs {}
        set core [dict get $cn core]
        foreach c [::icary::ret::cells] {
          set x [::icary::ret::canary $c]
          if {$c ne $core && ($x eq "" || [dict get $x core] ne $core)} continue
          set f [file join [file dirname $out] $c.tt_025C.txt]
          if {![file exists $f]} { error "mutant $name: no report $f (make retention)" }
          set d {}
          foreach ln [split [::icary::readfile $f] \n] { if {[regexp {^(\S+)\s+(.*)$} $ln -> k v]} { dict set d $k $v } }
          dict set figs $c tt_025C [dict create hold1 [dict get $d hold1] hold0 [dict get $d hold0]]
        }
        dict set figs $base tt_025C [dict create hold1 [dict get $r hold1] hold0 [dict get $r hold0]]
        set st [dict get $cn state]
        foreach lad [::icary::ret::ladder $figs] {
          if {[dict get $lad state] == $st && ![dict get $lad ok]} { set order [dict get $lad why] }
        }
        set caught [expr {$order ne ""}]
        set why "order check: [expr {$caught ? $order : "ladder still in order"}] (hold1 [dict get $r hold1] hold0 [dict get $r hold0])"
      }
      regsub -all {/\S*/} $why {} why
      ::icary::writefile $out "mutant $name\nbase $base\nlvs_match [dict get $l match]\nret_caught $caught\nwhy $why\n"
    }
    summary {
      if {[llength $argv] < 3} { error [usage] }
      ::icary::writefile [lindex $argv 1] [::icary::ret::summary [lrange $argv 2 end]]
    }
    default { error [usage] }
  }
} msg]} {
  puts stderr "ERROR retention.tcl: $msg"
  exit 1
}
exit 0
