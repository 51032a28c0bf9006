# cells.test -- the cell scripts and the logic generator refuse bad input
# with messages naming the cell, the parameter and the allowed range, and
# compute the intended sizes (plain tclsh: painting is off).
# Run: tclsh tests/cells.test
source [file join [file dirname [file normalize [info script]]] lib testlib.tcl]
package require icary::draw
namespace eval ::icary::cells {}
source [file join $::t::root cells cells.tcl]
foreach {n f m p} $::icary::cells {
  if {[info commands ::icary::cells::$f] eq ""} {
    source [file join $::t::root cells $f layout.tcl]
  }
}
proc ::t::cellerr {script} {
  set rc [catch {uplevel 1 $script} msg]
  list $rc $msg
}

test cells-1.1 {every listed cell has a layout proc, a definition and an LVS schematic written apart from the layout} -body {
  set bad {}
  foreach {n f m p} $::icary::cells {
    if {[info commands ::icary::cells::$f] eq ""} { lappend bad "$n: no proc" }
    if {![file isfile $::t::root/cells/$f/definition.tcl]} { lappend bad "$n: no definition" }
    if {![file isfile $::t::root/cells/$f/$n.spice]} { lappend bad "$n: no schematic" }
    if {![string match $::icary::library\__* $n]} { lappend bad "$n: name" }
  }
  set bad
} -result {}

test cells-1.2 {drive and size parameters are checked} -body {
  list [::t::cellerr {::icary::cells::bufkapwr {drive 0}}] \
       [::t::cellerr {::icary::cells::hvthdr {fingers 100}}] \
       [::t::cellerr {::icary::cells::iso0n {drive 2}}]
} -result {{1 {cells::bufkapwr: parameter drive=0 is below the minimum 1; allowed 1..16 (integer)}} {1 {cells::hvthdr: parameter fingers=100 is above the maximum 64; allowed 1..64 (integer)}} {1 {cells::iso0n: unknown parameter "drive"; it takes no parameters}}}

test cells-2.1 {logic generator: segment errors name the segment and the rule} -body {
  list [lindex [::t::cellerr {::icary::logic::draw {segments {{gates {A} n {VGND}}}}}] 1] \
       [lindex [::t::cellerr {::icary::logic::draw {segments {{gates {A B A} n {VGND Y VGND Y}}}}}] 1] \
       [lindex [::t::cellerr {::icary::logic::draw {segments {{gates {A} n {- Y}}}}}] 1] \
       [lindex [::t::cellerr {::icary::logic::draw {segments {{gates {A} n {VGND Y}}} wn 0.95}}] 1]
} -result {{logic::draw: segment 1: n has 1 strips, 1 gates need 2} {logic::draw: segment 1: gates A B A form 3 groups; at most 2 (pads left and right)} {logic::draw: segment 1: n end strips must be contacted (not "-")} {logic::draw: parameter wn=0.95 is above the maximum 0.93; allowed 0.42..0.93 on a 0.005 um grid}}

test cells-3.1 {widths are whole sites and grow with drive} -body {
  set w {}
  foreach d {2 4 8} { lappend w [dict get [::icary::cells::bufkapwr [list drive $d]] sites] }
  list [expr {[lindex $w 0] < [lindex $w 1] && [lindex $w 1] < [lindex $w 2]}] \
       [expr {[dict get [::icary::cells::bufkapwr {drive 2}] width] % 480}]
} -result {1 0}

test cells-3.2 {header devices follow the finger count; all pfet_01v8_hvt 1.12 um, S/D on KAPWR and VPWR} -body {
  set d [dict get [::icary::cells::hvthdr {fingers 8}] devices]
  list [llength $d] [lsort -unique [lmap x $d {lindex $x 0}]] [lsort -unique [lmap x $d {lindex $x 1}]] \
    [lsort -unique [concat {*}[lmap x $d {list [lindex $x 3] [lindex $x 5]}]]]
} -result {8 sky130_fd_pr__pfet_01v8_hvt 1.120 {KAPWR VPWR}}

::t::finish
