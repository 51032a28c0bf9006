# loop.test -- the closed-loop testbench (tcl/icary/loop.tcl): its pieces on
# made-up data, then the figures of make loop: at every corner the
# controller watching the canaries settles above the core cell's retention
# voltage and the core keeps both states there (DC hold and transient),
# while the damaged controller that ignores the canaries loses them.
# Run: tclsh tests/loop.test
source [file join [file dirname [file normalize [info script]]] lib testlib.tcl]
source [file join $::t::root tcl icary retention.tcl]
source [file join $::t::root tcl icary loop.tcl]

namespace eval ::t::loop {
  proc err {script} { list [catch {uplevel 1 $script} m] $m }
}

test loop-1.1 {staircase: 10 mV steps from 1.8 V, ending exactly at the stop level, then the settle hold} -body {
  set a [::icary::loop::levels 0.135]
  set b [::icary::loop::levels 0.14 0.15]
  list [lrange $a 0 2] [lrange $a end-1 end] [llength $a] [lrange $b end-10 end-9] [llength $b]
} -result {{1.8 1.79 1.78} {0.14 0.135} 168 {0.14 0.15} 177}

test loop-1.2 {first failure: the first level at which the pair is less than 25 % of KAPWR apart; none: ""} -body {
  set rows {{1.8 1.8 0 1} {0.2 0.19 0 1} {0.19 0.04 0 1} {0.18 0.17 0 1}}
  list [::icary::loop::firstfail $rows] [::icary::loop::firstfail [lrange $rows 0 1]] \
       [::icary::loop::last $rows] [::icary::loop::last [lrange $rows 0 2]]
} -result {0.19 {} {1 0} {0 0}}

test loop-1.3 {errors name what is wrong} -body {
  list [::t::loop::err {::icary::loop::levels 2.0}] \
       [lindex [::t::loop::err {::icary::loop::vret /nonexistent sky130_icary_sc_hsr__srdfxtp_1 tt_025C}] 1] \
       [::t::loop::err {::icary::loop::run sky130_icary_sc_hsr__srdfxtp_1 xx_025C . . .}]
} -result {{1 {loop::levels: stop level 2.0 V outside (0, 1.8]}} {loop: no retention report /nonexistent/sky130_icary_sc_hsr__srdfxtp_1.tt_025C.txt (make retention)} {1 {ret::corner: unknown corner "xx_025C"; allowed: tt_025C, ss_025C, ss_100C and the table's tt_025C, tt_125C, ss_025C, ss_125C, ff_025C, ff_125C, sf_025C, sf_125C, fs_025C, fs_125C}}}

# ---- the figures of make loop
::t::need loop
set corners [dict keys [::icary::ret::config corners]]
set cores [::icary::loop::config cores]

test loop-2.1 {every corner: the controller watching the canaries (first, step1) settles above the core's retention voltage, and the core keeps both states there (DC hold and transient)} -body {
  set bad {}
  foreach c $cores {
    foreach k $corners {
      set r [::t::report [::t::rpt loop $c.$k]]
      foreach pol {first step1} {
        if {!([dict get $r ${pol}_settle] > [dict get $r vret])} { lappend bad "$k $pol: settles at [dict get $r ${pol}_settle], core [dict get $r vret]" }
        foreach x {held1 held0 tran1 tran0} {
          if {[dict get $r ${pol}_$x] != 1} { lappend bad "$k $pol: $x [dict get $r ${pol}_$x]" }
        }
        if {[dict get $r ${pol}_trigger] eq "none"} { lappend bad "$k $pol: no canary stopped it" }
      }
    }
  }
  set bad
} -result {}

test loop-2.2 {the damaged controller (ignores the canaries, settles one step above 50 mV) loses the core's state at every corner} -body {
  set bad {}
  foreach c $cores {
    foreach k $corners {
      set r [::t::report [::t::rpt loop $c.$k]]
      if {[dict get $r bottom_held] != 0} { lappend bad "$k: core kept both states at [dict get $r bottom_settle] V" }
    }
  }
  set bad
} -result {}

test loop-2.3 {the controller stops earlier watching every canary than watching step 1, and saves power against 1.8 V} -body {
  set bad {}
  foreach c $cores {
    foreach k $corners {
      set r [::t::report [::t::rpt loop $c.$k]]
      if {!([dict get $r first_stop] > [dict get $r step1_stop])} { lappend bad "$k: first [dict get $r first_stop] step1 [dict get $r step1_stop]" }
      if {!([dict get $r first_i] > 0 && [dict get $r first_i] < [dict get $r i18])} { lappend bad "$k: I [dict get $r first_i] at 1.8 V [dict get $r i18]" }
    }
  }
  set bad
} -result {}

test loop-2.4 {the committed table has every corner and policy and no absolute path} -body {
  set a [::icary::readfile [file join $::t::root reports closed-loop.txt]]
  set n 0
  foreach k $corners { foreach p [::icary::loop::config policies] { incr n [regexp -line "^$k +$p " $a] } }
  list [expr {$n == [llength $corners] * [llength [::icary::loop::config policies]]}] [regexp {/work/|/home/|/tmp/} $a]
} -result {1 0}

::t::finish
