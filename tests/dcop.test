# dcop.test -- the second DC method (tcl/icary/dcop.tcl): independent
# operating points from the stored state.  Its pieces on made-up data (the
# figure reader, the combination names, the netlist reducer, the gate),
# then make dcop's figures against make retention's: every retention cell at
# every corner and table ci point within char/retention.tcl opcheck agree.
# Run: tclsh tests/dcop.test
source [file join [file dirname [file normalize [info script]]] lib testlib.tcl]
source [file join $::t::root tcl icary dcop.tcl]

# scratch files under build/ (tcltest's default temporary directory is the
# current one, which would leave files in the working tree)
file mkdir [file join $::t::B tmp dcop]
::tcltest::temporaryDirectory [file join $::t::B tmp dcop]

namespace eval ::t::op {
  variable L sky130_icary_sc_hsr
  variable xtp ${L}__srdfxtp_1
  variable rtp ${L}__srdfrtp_1
  # made-up rows {v one zero}: per level 1 (the stored state at full swing)
  # or 0 (the pair merged at half the level)
  proc rows {state pairs} {
    lmap {v ok} $pairs {
      if {$ok} {
        expr {$state ? [list $v $v 0.0] : [list $v 0.0 $v]}
      } else {
        list $v [expr {$v / 2}] [expr {$v / 2}]
      }
    }
  }
  # the coarse scan from vstart: held down to and including `low`, then the
  # flags of the levels below it
  proc coarse {state low below} {
    set lv [::icary::dcop::levels [::icary::dcop::config vstart] [::icary::dcop::config opcheck coarse] 0]
    set i [lsearch -exact $lv $low]
    set p {}
    foreach v [lrange $lv 0 $i] { lappend p $v 1 }
    foreach v [lrange $lv [expr {$i + 1}] end] b $below { lappend p $v $b }
    return [rows $state $p]
  }
  proc err {script} { list [catch {uplevel 1 $script} m] $m }
}

# ---- levels, corners, the held test

test dcop-1.1 {levels: coarse from vstart down to 0 V exclusive; fine strictly inside a window} -body {
  set c [::icary::dcop::levels 1.8 0.05 0]
  set f [lrange [::icary::dcop::levels 0.1 0.005 0.05] 1 end]
  list [llength $c] [lrange $c 0 1] [lindex $c end] $f
} -result {36 {1.8 1.75} 0.05 {0.095 0.09 0.085 0.08 0.075 0.07 0.065 0.06 0.055}}

test dcop-1.2 {corners: the three corners and every table point by name; an unknown name lists the allowed ones} -body {
  list [::icary::dcop::corner ss_100C] [::icary::dcop::corner ss_125C] [::icary::dcop::corner ff_125C] \
       [::icary::dcop::corner tt_025C] [lindex [::t::op::err {::icary::dcop::corner xx_025C}] 1]
} -match glob -result {{section ss temp 100} {section ss temp 125} {section ff temp 125} {section tt temp 25} {::icary::dcop::corner: unknown corner "xx_025C"; allowed: tt_025C, ss_025C, ss_100C and the table's tt_025C, tt_125C, *, fs_125C}}

test dcop-1.3 {held: the pair in the stored polarity at least separation x KAPWR apart; never at 0 V} -body {
  set sep [::icary::dcop::config separation]
  list [::icary::dcop::held 1 0.1 [expr {$sep * 0.1}] 0] [::icary::dcop::held 1 0.1 [expr {$sep * 0.1 - 1e-4}] 0] \
       [::icary::dcop::held 0 0.1 0 [expr {$sep * 0.1}]] [::icary::dcop::held 0 0.1 0.1 0] [::icary::dcop::held 1 0 0.1 0]
} -result {1 0 1 0 0}

# ---- the figure reader on made-up scans

test dcop-2.1 {figure, a clean case: lost at the last coarse level, the fine scan inside the window held down to 75 mV} -body {
  set c [::t::op::coarse 1 0.1 {0}]
  set f [::t::op::rows 1 {0.095 1 0.09 1 0.085 1 0.08 1 0.075 1 0.07 0 0.065 0 0.06 0 0.055 0}]
  ::icary::dcop::figure $::t::op::xtp 1 $c $f
} -result {hold 0.075 top_held 0 again {}}

test dcop-2.2 {figure: a state lost in the coarse scan between two coarse levels (150 held, 100 not): the fine scan decides, down to its last level or not below the coarse level} -body {
  set c [::t::op::coarse 0 0.15 {0 0}]
  set all [::t::op::rows 0 {0.145 1 0.14 1 0.135 1 0.13 1 0.125 1 0.12 1 0.115 1 0.11 1 0.105 1}]
  set none [::t::op::rows 0 {0.145 0 0.14 0 0.135 0 0.13 0 0.125 0 0.12 0 0.115 0 0.11 0 0.105 0}]
  list [::icary::dcop::figure $::t::op::xtp 0 $c $all] [::icary::dcop::figure $::t::op::xtp 0 $c $none] \
       [::icary::dcop::window $::t::op::xtp 0 $c]
} -result {{hold 0.105 top_held 0 again {}} {hold 0.15 top_held 0 again {}} {top 0.15 bottom 0.1}}

test dcop-2.3 {figure, a glitch: a level held again below a failure (coarse and fine) does not lower the figure and is listed} -body {
  set c [::t::op::coarse 1 0.15 {0 1}]
  set f [::t::op::rows 1 {0.145 1 0.14 1 0.135 0 0.13 1 0.125 0 0.12 0 0.115 0 0.11 0 0.105 0}]
  ::icary::dcop::figure $::t::op::xtp 1 $c $f
} -result {hold 0.14 top_held 0 again {0.05 0.13}}

test dcop-2.4 {figure: held at every coarse level and no fine level below it is reported as held at the lowest, with top_held} -body {
  ::icary::dcop::figure $::t::op::xtp 0 [::t::op::coarse 0 0.05 {}] {}
} -result {hold 0.05 top_held 1 again {}}

test dcop-2.5 {figure: a state not held at vstart is an error naming the cell, the state and the separation} -body {
  set c [::t::op::rows 1 {1.8 0 1.75 1}]
  ::icary::dcop::figure $::t::op::xtp 1 $c {}
} -returnCodes error -result {::icary::dcop::window: sky130_icary_sc_hsr__srdfxtp_1 does not hold a stored 1 at KAPWR = 1.8 V (vstart): v(one) - v(zero) = 0 V, needs >= separation 0.25 x 1.8 V}

test dcop-2.6 {figure: a fine level outside the window is an error} -body {
  set c [::t::op::coarse 1 0.1 {0}]
  ::icary::dcop::figure $::t::op::xtp 1 $c [::t::op::rows 1 {0.1 1}]
} -returnCodes error -result {::icary::dcop::figure: sky130_icary_sc_hsr__srdfxtp_1 state 1: fine level 0.1 V is not below 0.1 V inside the window 0.05..0.1 V}

# ---- the combination names of the primary report

test dcop-3.1 {combination names: state, then every hold input lower-cased with its value} -body {
  list [::icary::dcop::combo $::t::op::xtp h1_clk0_d1] [::icary::dcop::combo $::t::op::rtp h0_clk1_d0_reset_b1]
} -result {{state 1 inputs {CLK 0 D 1}} {state 0 inputs {CLK 1 D 0 RESET_B 1}}}

test dcop-3.2 {combination names: a wrong pin, a missing pin, a value 2: errors naming the cell and its hold inputs} -body {
  list [::t::op::err {::icary::dcop::combo $::t::op::xtp h1_clk0_x0}] \
       [::t::op::err {::icary::dcop::combo $::t::op::rtp h1_clk0_d0}] \
       [lindex [::t::op::err {::icary::dcop::combo $::t::op::xtp h0_clk0_d2}] 0]
} -result {{1 {::icary::dcop::combo: "h1_clk0_x0" is not a combination of sky130_icary_sc_hsr__srdfxtp_1: allowed the hold inputs CLK, D in that order, each 0 or 1 (h<state>_clk<0|1>_d<0|1>)}} {1 {::icary::dcop::combo: "h1_clk0_d0" is not a combination of sky130_icary_sc_hsr__srdfrtp_1: allowed the hold inputs CLK, D, RESET_B in that order, each 0 or 1 (h<state>_clk<0|1>_d<0|1>_reset_b<0|1>)}} 1}

# ---- the netlist reducer

namespace eval ::t::op {
  variable small {* made-up extraction
.subckt c A B KAPWR VGND VPB VNB
X0 qs.t0 sb.t1 KAPWR.t2 VPB.t0 sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1
+ w=0.42 l=0.15
X1 qbs.t3 qs.t1 n1.t0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
R0 qs.n2 qs.t0 12.5
R1 qs.t1 qs 3.1
R2 KAPWR KAPWR.t2 40
C0 qs.n2 VGND 0.3f
C1 qbs.t3 0 0.1f
.ends
}
  proc reduce {text} {
    set d [::tcltest::temporaryDirectory]
    ::icary::writefile [file join $d small.spice] $text
    try {
      ::icary::dcop::reduce [file join $d small.spice] c [file join $d small.dc.spice]
      return [lrange [split [string trim [::icary::readfile [file join $d small.dc.spice]]] \n] 1 end]
    } on error {m o} {
      return -code error [string map [list [file join $d small.spice] FILE] $m]
    } finally {
      file delete -force [file join $d small.spice] [file join $d small.dc.spice]
    }
  }
}

test dcop-4.1 {reducer: C lines dropped, R shorted, segments merged into their net, a continuation joined} -body {
  ::t::op::reduce $::t::op::small
} -result {{* made-up extraction} {.subckt c A B KAPWR VGND VPB VNB} {X0 qs sb KAPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1 w=0.42 l=0.15} {X1 qbs qs n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15} .ends}

test dcop-4.2 {reducer: an R between two nets, a continuation of an R line, another element: errors} -body {
  lmap t [list [string map {{R1 qs.t1 qs 3.1} {R1 qs.t1 qbs.n4 3.1}} $::t::op::small] \
               [string map {{R2 KAPWR KAPWR.t2 40} "R2 KAPWR KAPWR.t2\n+ 40"} $::t::op::small] \
               [string map {{C1 qbs.t3 0 0.1f} {L1 qbs.t3 0 1n}} $::t::op::small]] {
    lindex [::t::op::err {::t::op::reduce $t}] 1
  }
} -result {{::icary::dcop::reduce: FILE: R1 joins two different nets qs and qbs (R1 qs.t1 qbs.n4 3.1); a real resistor cannot be shorted} {::icary::dcop::reduce: FILE line 9: continuation line after "R2 KAPWR KAPWR.t2" (only .subckt and device lines are joined): + 40} {::icary::dcop::reduce: FILE: element "L1" is not handled (X, M, R, C only): L1 qbs.t3 0 1n}}

test dcop-4.3 {reducer: a netlist without the cell's .subckt is an error} -body {
  ::t::op::reduce [string map {{.subckt c } {.subckt d }} $::t::op::small]
} -returnCodes error -result {::icary::dcop::reduce: FILE has no .subckt c}

# ---- the deck
# (a netlist file the deck's models are binned for: one device)
set ::t::op::net [file join $::t::B tmp dcop net.spice]
::icary::writefile $::t::op::net "* one device\nX1 a b c d sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"

test dcop-5.1 {deck: the bench, the instance in port order, the nodeset of the stored state at the deck's level} -body {
  set t [::icary::dcop::deck $::t::op::rtp tt_025C $::t::op::net {VGND VPWR VPB VNB KAPWR CLK D SLEEP_B Q RESET_B} {CLK 1 D 0 RESET_B 1} 0 0.1 {0.095 0.09}]
  lmap l [split $t \n] { expr {[regexp {^(V|x1 |\.nodeset|\.option|\.temp|alter)} $l] ? $l : [continue]} }
} -result {{.temp 25} {.option gmin=1e-18 abstol=1e-18 reltol=1e-3 itl2=1000 noinit klu} {VK KAPWR 0 DC 0.095} {VVPWR VPWR 0 DC 0} {VSLEEP_B SLEEP_B 0 DC 0} {VCLK CLK 0 DC 1.8} {VD D 0 DC 0} {VRESET_B RESET_B 0 DC 1.8} {x1 0 VPWR KAPWR 0 KAPWR CLK D SLEEP_B Q RESET_B sky130_icary_sc_hsr__srdfrtp_1} {.nodeset v(x1.qs)=0 v(x1.qbs)=0.1 v(x1.ckn)=0.1 v(x1.cks)=0 v(x1.sb)=0.1 v(x1.rb)=0.1 v(x1.rs)=0.1 v(x1.m)=0 v(x1.mb)=0} {alter VK dc = 0.095} {alter VK dc = 0.09}}

test dcop-5.2 {deck: a port the bench cannot drive is an error} -body {
  ::icary::dcop::deck $::t::op::rtp tt_025C $::t::op::net {VGND VPWR VPB VNB KAPWR CLK D SLEEP_B Q RESET_B} {CLK 1 D 0} 0 0.1 {0.095}
} -returnCodes error -result {::icary::dcop::deck: sky130_icary_sc_hsr__srdfrtp_1: port RESET_B is neither a supply, SLEEP_B, a hold input (CLK, D) nor an output; the bench cannot drive it}

# ---- the gate: op figures within opcheck agree of the primary's

namespace eval ::t::op {
  # a made-up pair of reports: state s's op figure off the primary's by d
  proc pair {s d} {
    set p [dict create hold1 0.075 hold0 0.085]
    set o $p
    dict set o hold$s [format %.6g [expr {[dict get $p hold$s] + $d}]]
    list $p $o
  }
}

test dcop-6.1 {agree: a difference of exactly opcheck agree passes, one step more fails; op above and below the primary, each state} -body {
  set a [::icary::dcop::config opcheck agree]
  set st [::icary::dcop::config step]
  set out {}
  foreach s {1 0} {
    foreach d [list $a [expr {-$a}] [expr {$a + $st}] [expr {-$a - $st}]] {
      lappend out [llength [::icary::dcop::agree {*}[::t::op::pair $s $d]]]
    }
  }
  list $out [::icary::dcop::agree {*}[::t::op::pair 0 [expr {-$a - $st}]]]
} -result {{0 0 1 1 0 0 1 1} {{hold0: op 75.0 mV, primary 85.0 mV: -10.0 mV, allowed +-5.0 mV}}}

test dcop-6.2 {agree: a missing or non-numeric figure is a problem} -body {
  ::icary::dcop::agree {hold1 0.075 hold0 -} {hold1 0.075}
} -result {{hold0: primary "-", op "": not both numbers}}

# ---- make dcop against make retention

::t::need dcop
namespace eval ::t::op {
  variable cells [exec [info nameofexecutable] [file join $::t::root scripts retention.tcl] list]
  variable points [lsort -unique [concat [dict keys [::icary::dcop::config corners]] [::icary::dcop::config table ci]]]
}

test dcop-7.1 {every retention cell at every corner and table ci point: both op figures within opcheck agree of the primary report's hold1 / hold0} -body {
  set bad {}
  foreach c $::t::op::cells {
    foreach k $::t::op::points {
      set p [::t::report [::t::rpt retention $c.$k]]
      set o [::t::report [::t::rpt retention $c.$k.op]]
      foreach b [::icary::dcop::agree $p $o] { lappend bad "$c $k: $b" }
    }
  }
  set bad
} -result {}

test dcop-7.2 {every op report ran the primary report's worst combinations, on both states} -body {
  set bad {}
  foreach c $::t::op::cells {
    foreach k $::t::op::points {
      set p [::t::report [::t::rpt retention $c.$k]]
      set o [::t::report [::t::rpt retention $c.$k.op]]
      foreach s {1 0} {
        if {[dict get $o combo$s] ne [dict get $p worst$s]} { lappend bad "$c $k: combo$s [dict get $o combo$s], primary worst$s [dict get $p worst$s]" }
      }
      if {[dict get $o method] ne "op" || [dict get $o cell] ne $c || [dict get $o corner] ne $k} { lappend bad "$c $k: report names [dict get $o cell] [dict get $o corner]" }
    }
  }
  set bad
} -result {}

::t::finish
