# scripts/mutant.tcl -- Magic batch: draw a damaged copy (a mutant) of a real
# primitive layout, for the tests that prove each checker catches a fault.
#   ICARY_MUTANT  tests/cases/mutants/NAME.tcl: sets the rule mode, draws with
#                 the primitives, then damages the result (see each file)
#   ICARY_OUT     output directory: mut_NAME.gds, .ref.spice (the undamaged
#                 intent, written from the parameters) and .mode
if {[catch {
  lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
  package require icary::draw
  source [file join $::icary::root scripts lib build.tcl]
  set file [::icary::build::env ICARY_MUTANT]
  set out [::icary::build::env ICARY_OUT]
  set top mut_[file rootname [file tail $file]]
  ::icary::build::newcell $top
  set devs {}
  source $file
  ::icary::build::finish $top $out $devs
} msg opts]} {
  puts stderr "ERROR mutant.tcl: $msg\n$::errorInfo"
  exit 1
}
exit 0
