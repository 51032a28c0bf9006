# scripts/pex.tcl -- the RC netlists' capacitance gate (mk/pex.mk).
#   tclsh scripts/pex.tcl cell CELL EXTDIR OUT
#       EXTDIR/CELL.{rc,c,rcraw}.spice (written by ::icary::tools::extract):
#       the RC netlist against the C-only extraction at spec/signoff.tcl pex
#       (must pass), and two planted faults that must fail the same check:
#       Magic's extresist netlist as written (the recipe before this gate:
#       couplings counted twice or dropped) and a copy of the RC netlist
#       with its largest capacitor between two nets removed.  OUT: "key
#       value" lines; ok 1 when all three verdicts are as expected.
#   tclsh scripts/pex.tcl summary OUT REPORT...
#       reports/pex.txt: one row a cell
# Exit 0 when the report was written (whatever it says), 1 on an error.
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require icary

namespace eval ::pexmain {}

# the netlist text without its largest capacitor between two signal nets
# (neither a supply), or between two nets if the cell has no such pair
proc ::pexmain::dropone {rtext ctext} {
  set r [::icary::pex::parse $rtext]
  set map [::icary::pex::netmap [::icary::pex::parse $ctext] $r]
  set best ""; set bv -1; set sig 0
  foreach line [split $rtext \n] {
    if {![regexp {^(C\S*)\s+(\S+)\s+(\S+)\s+(\S+)$} $line -> n a b v]} continue
    set na [dict get $map $a]; set nb [dict get $map $b]
    if {$na eq $nb} continue
    set s [expr {$na ni $::icary::pex::supplies && $nb ni $::icary::pex::supplies}]
    set f [::icary::pex::_num $v drop]
    if {$s > $sig || ($s == $sig && $f > $bv)} { set bv $f; set best $line; set sig $s }
  }
  if {$best eq ""} { error "pex: no capacitor between two nets to drop" }
  set out [lmap l [split $rtext \n] { expr {$l eq $best ? [continue] : $l} }]
  return [list [join $out \n] $best]
}

proc ::pexmain::cell {cell dir out} {
  set f {}
  foreach k {rc c rcraw} {
    dict set f $k [file join $dir $cell.$k.spice]
    if {![file readable [dict get $f $k]]} { error "pex: $cell: [dict get $f $k] is missing (make pex)" }
  }
  set tol [::icary::pex::tolerance]
  set ctext [::icary::readfile [dict get $f c]]
  set rtext [::icary::readfile [dict get $f rc]]
  set good [::icary::pex::check $rtext $ctext $tol]
  set raw [::icary::pex::check [::icary::readfile [dict get $f rcraw]] $ctext $tol]
  lassign [dropone $rtext $ctext] dtext dline
  set drop [::icary::pex::check $dtext $ctext $tol]
  # the worst ratio of a net's total, raw against C-only
  set hi 0.0; set lo 1e9
  foreach row [dict get $raw rows] {
    lassign $row n a b
    if {$b > 0.01} { set x [expr {$a / $b}]; set hi [expr {max($hi, $x)}]; set lo [expr {min($lo, $x)}] }
  }
  set ok [expr {[dict get $good ok] && ![dict get $raw ok] && ![dict get $drop ok]}]
  set L [list "ok $ok" "cell $cell" "tol_rel [dict get $tol rel]" "tol_abs_fF [dict get $tol abs]" \
      "nets [dict get $good nnets]" "pairs [dict get $good npairs]" \
      "rc_ok [dict get $good ok]" [format "rc_worst_pct %.3f" [expr {100 * [dict get $good worst]}]] \
      "raw_ok [dict get $raw ok]" "raw_bad [llength [dict get $raw bad]]" \
      [format "raw_ratio_min %.3f" $lo] [format "raw_ratio_max %.3f" $hi] \
      "drop_ok [dict get $drop ok]" "drop_line $dline"]
  foreach b [dict get $good bad] { lappend L "rc_fail $b" }
  ::icary::writefile $out.tmp [join $L \n]\n
  file rename -force $out.tmp $out
}

proc ::pexmain::summary {out args} {
  set L [list "# RC netlists: each capacitance once (make pexcheck; scripts/pex.tcl, tcl/icary/pex.tcl)" \
      "# rc: the RC netlist every simulation of a cell reads, against the C-only extraction of the same" \
      "#     layout: every net's total and every pair's coupling within tol (spec/signoff.tcl pex);" \
      "# raw: Magic's extresist netlist as written (the recipe before), a planted fault that must fail;" \
      "#     ratio = a net's total there / C-only (nets of more than 0.01 fF);" \
      "# drop: the RC netlist less its largest capacitor between two nets, must fail." ""]
  lappend L [format "%-34s %4s %5s %6s %9s %7s %12s %6s %4s" cell nets pairs rc worst_% raw raw_ratio drop ok]
  set n 0; set bad 0
  foreach f $args {
    set d [::icary::pex::_kv $f]
    foreach k {ok cell nets pairs rc_ok rc_worst_pct raw_ok raw_ratio_min raw_ratio_max drop_ok} {
      if {![dict exists $d $k]} { error "pex summary: $f has no $k" }
    }
    set v [lmap k {rc_ok raw_ok drop_ok} { expr {[dict get $d $k] ? "pass" : "fail"} }]
    lappend L [format "%-34s %4s %5s %6s %9s %7s %12s %6s %4s" [dict get $d cell] [dict get $d nets] [dict get $d pairs] \
        [lindex $v 0] [dict get $d rc_worst_pct] [lindex $v 1] "[dict get $d raw_ratio_min]-[dict get $d raw_ratio_max]" [lindex $v 2] [dict get $d ok]]
    incr n
    if {![dict get $d ok]} { incr bad }
  }
  if {$n == 0} { error "pex summary: no cell report given" }
  lappend L "" "cells $n, verdicts as expected [expr {$n - $bad}], not $bad"
  ::icary::writefile $out.tmp [join $L \n]\n
  file rename -force $out.tmp $out
  if {$bad} { puts stderr "pex: $bad cell(s) not as expected (see $out)"; exit 1 }
}

if {![llength $argv]} { puts stderr "usage: tclsh scripts/pex.tcl cell CELL EXTDIR OUT | summary OUT REPORT..."; exit 2 }
set argv [lassign $argv action]
try {
  switch -- $action {
    cell { ::pexmain::cell {*}$argv }
    summary { ::pexmain::summary {*}$argv }
    default { puts stderr "pex.tcl: unknown action $action"; exit 2 }
  }
} on error {msg} {
  puts stderr "pex.tcl: $msg"
  exit 1
}
