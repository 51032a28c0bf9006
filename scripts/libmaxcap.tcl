# scripts/libmaxcap.tcl -- the max_capacitance check of our Liberty (issue
# 47; make test, mk/char.mk): every output pin's max_capacitance in each
# file is where the pin stops, the load at which its transition (the worse
# of rise and fall, the worst arc and input slew of its tables) reaches the
# file's default_max_transition, or its tables' last load where it never
# does.  Checked forward (::icary::libtable::checkmax: the transition
# interpolated at the stated load), apart from the writer's inverse
# (::icary::libtable::maxcap).
#   tclsh scripts/libmaxcap.tcl ?-expect pass|fail? OUT LIB...
#     OUT  a table: file, cell, pin, max_capacitance, last load, the worst
#          transition there, its verdict (ok, past: a transition above
#          max_transition, short: stops below it before the last load,
#          beyond: past the last load); then "pins N", "failed N" and
#          "verdict pass|fail"
# With -expect, exit 1 when the verdict is not the one expected (a damaged
# copy must give fail).  A file missing, unreadable or with no output pin,
# or a table that does not parse, is an error: exit 1 and no OUT.
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require icary

# the tolerance of "reaches": the written figures' rounding (6 significant
# digits) is far below it; the interpolation's own error is not in it
set rel 0.005
set expect ""
set args $argv
if {[lindex $args 0] eq "-expect"} {
  set expect [lindex $args 1]
  set args [lrange $args 2 end]
}
set out [lindex $args 0]
set libs [lrange $args 1 end]
if {$out ne ""} { file delete -force $out }
if {[catch {
  if {$expect ni {"" pass fail} || $out eq "" || ![llength $libs]} {
    error "usage: tclsh scripts/libmaxcap.tcl ?-expect pass|fail? OUT LIB..."
  }
  set L [list "# Every output's max_capacitance where its transition reaches the file's max_transition (scripts/libmaxcap.tcl, make test)" \
      "# ok: reaches it within [expr {$rel * 100}] % at the stated load, or stays under it at the tables' last load" \
      [format "%-50s %-14s %-4s %9s %9s %9s %8s %s" file cell pin max_cap last_load worst_ns max_tr verdict]]
  set n 0; set bad {}
  foreach f $libs {
    if {![file isfile $f] || ![file readable $f]} { error "libmaxcap: $f is missing or unreadable" }
    set o [::icary::libtable::outputs [::icary::readfile $f] $f]
    set maxtr [dict get $o "" maxtr]
    set np 0
    dict for {c pd} $o {
      if {$c eq ""} continue
      dict for {p d} $pd {
        set mc [dict get $d maxcap]
        if {$mc eq ""} { error "libmaxcap: $f: $c pin $p has transition tables and no max_capacitance" }
        set r [::icary::libtable::checkmax [dict get $d arcs] $mc $maxtr $rel]
        incr n; incr np
        if {[dict get $r verdict] ne "ok"} { lappend bad "[file tail $f] $c $p ([dict get $r verdict])" }
        lappend L [format "%-50s %-14s %-4s %9.5g %9.5g %9.4f %8.4g %s" [file tail $f] [string map {sky130_icary_sc_hsr__ {}} $c] $p \
            $mc [dict get $r last] [dict get $r worst] $maxtr [dict get $r verdict]]
      }
    }
    if {!$np} { error "libmaxcap: $f has no output pin with transition tables" }
  }
  set ok [expr {![llength $bad]}]
  lappend L "pins $n" "failed [llength $bad][expr {$ok ? "" : ": [join $bad {; }]"}]" \
      "expect [expr {$expect eq "" ? "none" : $expect}]" "verdict [expr {$ok ? "pass" : "fail"}]"
  ::icary::writefile $out [join $L \n]\n
  puts "libmaxcap: $n pins in [llength $libs] files, [llength $bad] failed, verdict [expr {$ok ? "pass" : "fail"}] (expected [expr {$expect eq "" ? "none" : $expect}])"
  if {$expect ne "" && ($ok ? "pass" : "fail") ne $expect} {
    puts stderr "libmaxcap: verdict [expr {$ok ? "pass" : "fail"}], expected $expect ($out)"
    exit 1
  }
} msg]} {
  if {$out ne ""} { file delete -force $out }
  puts stderr $msg
  exit 1
}
