# scripts/primitives.tcl -- Magic batch: arrays of every primitive over a
# parameter sweep, in one rule mode.
#   ICARY_MODE  min | relaxed
#   ICARY_KIND  nfet | pfet | tap | ring | via
#   ICARY_OUT   output directory (absolute): <out>/prim_<kind>_<mode>.gds and
#               <out>/prim_<kind>_<mode>.ref.spice (written from the parameters)
# Run: magic -dnull -noconsole -rcfile $RC scripts/primitives.tcl </dev/null
if {[catch {
  lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
  package require icary::draw
  source [file join $::icary::root scripts lib build.tcl]
  set mode [::icary::build::env ICARY_MODE {min relaxed}]
  set kind [::icary::build::env ICARY_KIND {nfet pfet tap ring via}]
  set out  [::icary::build::env ICARY_OUT]
  ::icary::rules::mode $mode
  set top prim_${kind}_$mode
  ::icary::build::newcell $top
  set items [::icary::build::sweep $kind $mode]
  set devs [::icary::build::array $items]
  ::icary::build::finish $top $out $devs
} msg opts]} {
  puts stderr "ERROR primitives.tcl: $msg\n$::errorInfo"
  exit 1
}
exit 0
