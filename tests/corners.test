# corners.test -- the retention table over every corner and temperature
# (make corners, reports/retention-corners.txt; tcl/icary/retention.tcl
# cornertable): its pieces on made-up data, the committed table complete,
# and the points make test regenerates equal to it, order checks included.
# Run: tclsh tests/corners.test
source [file join [file dirname [file normalize [info script]]] lib testlib.tcl]
source [file join $::t::root tcl icary retention.tcl]

file mkdir [file join $::t::B tmp corners]
::tcltest::temporaryDirectory [file join $::t::B tmp corners]

namespace eval ::t::crn {
  variable lib sky130_icary_sc_hsr
  variable dir [file join $::t::B tmp corners-reports]
  file mkdir $dir
  # a made-up retention report of one cell at one point
  proc rpt {cell k h1 h0} {
    variable dir
    set f [file join $dir $cell.$k.txt]
    ::icary::writefile $f "ok 1\ncell $cell\ncorner $k\nhold1 $h1\nhold0 $h0\ntran1_above_kept 1\ntran0_above_kept 1\n"
    return $f
  }
}

test crn-1.1 {the table's points: every section at every temperature (25 and 125 C; -40 C not measured); each resolves; an unknown point is an error listing them} -body {
  set p [::icary::ret::tablecorners]
  list [llength $p] [lrange $p 0 2] [::icary::ret::corner fs_125C] [catch {::icary::ret::corner tt_n41C} m] \
       [string match {*unknown corner "tt_n41C"*the table's tt_025C, tt_125C, ss_025C*} $m]
} -result {10 {tt_025C tt_125C ss_025C} {section fs temp 125} 1 1}

# the table shows a broken ladder and a missing point, never drops them
test crn-1.2 {cornertable: a step out of order is BROKEN and counted, a missing point shows "-" and is counted} -body {
  set l $::t::crn::lib
  set fs {}
  foreach k [::icary::ret::tablecorners] {
    if {$k eq "ss_125C"} continue
    lappend fs [::t::crn::rpt ${l}__srdfxtp_1 $k 0.10 0.10]
    # step 1 of the hold-1 ladder fails below the core at ff_125C only
    lappend fs [::t::crn::rpt ${l}__srdfxtpc1s1_1 $k [expr {$k eq "ff_125C" ? 0.09 : 0.12}] 0.10]
  }
  set t [::icary::ret::cornertable $fs]
  list [regexp -all -line {BROKEN} $t] [regexp -line "^${l}__srdfxtp_1 +hold1 +ff_125C +100 +90 +-10 +BROKEN: step 1 \\(90 mV\\) not 5 mV above the core cell \\(100 mV\\)$" $t] \
       [regexp -line {^points 10 cells 2 missing 2 order_checks \d+ order_broken 1$} $t] \
       [regexp -line "^section ss +25 C +125 C$" $t] [regexp -line {^# Not measured at -40 C: } $t]
} -result {1 1 1 1 1}

# ---- the committed table
set ::tab [::icary::readfile [file join $::t::root reports retention-corners.txt]]

test crn-2.1 {the committed table: every cell at every point, no point missing, every broken order listed} -body {
  regexp -line {^points (\d+) cells (\d+) missing (\d+) order_checks (\d+) order_broken (\d+)$} $::tab -> np nc nm no nb
  list $np $nc $nm [expr {$nb == [regexp -all -line {BROKEN} $::tab]}] [expr {$no > 0}] [regexp {/work/|/home/|/tmp/} $::tab]
} -result [list 10 [llength [::icary::ret::cells]] 0 1 1 0]

# ---- the points make test regenerates: tt_025C, ss_025C (make retention)
# and char/retention.tcl table ci
::t::need retention-table-ci
set ::pts [concat [lmap k [dict keys [::icary::ret::config corners]] {expr {$k in [::icary::ret::tablecorners] ? $k : [continue]}}] \
                  [::icary::ret::config table ci]]

test crn-2.2 {the committed table equals this build at the points make test runs (figures and the order verdicts)} -body {
  set files {}
  foreach c [::icary::ret::cells] {
    foreach k $::pts { lappend files [file join $::t::B reports retention $c.$k.txt] }
  }
  set now [::icary::ret::cornertable $files]
  set bad {}
  foreach k $::pts {
    # the order lines of this point
    foreach l [split $now \n] {
      if {[regexp "^\\S+ +hold\[01\] +$k " $l] && $l ni [split $::tab \n]} { lappend bad "order: $l" }
    }
  }
  # the figures: each cell's value at each point, from its section block
  foreach c [::icary::ret::cells] {
    foreach k $::pts {
      set r [::t::report [file join $::t::B reports retention $c.$k.txt]]
      set want "[::icary::ret::_mv [dict get $r hold1]]/[::icary::ret::_mv [dict get $r hold0]]"
      set sec [lindex [split $k _] 0]
      set block ""
      foreach b [split [string map [list \n\n \x01] $::tab] \x01] {
        if {[string match "section $sec *" $b]} { set block $b }
      }
      set i [lsearch [::icary::ret::config table temps] [dict get [::icary::ret::corner $k] temp]]
      set cols {}
      regexp -line "^$c +(.*)$" $block -> cols
      set got [string map {d {} r {} t {}} [lindex $cols $i]]
      if {$got ne $want} { lappend bad "$c $k: committed $got, now $want" }
    }
  }
  list [expr {[llength $::pts] >= 3}] $bad
} -result {1 {}}

::t::finish
