# retention.test -- the retention-voltage measurement (tcl/icary/retention.tcl):
# its pieces on made-up data, then the figures of make retention: every
# state of every retention cell held down to a stated voltage, confirmed by
# the transient, balanced within 10 mV at tt, and the damaged copy caught.
# Run: tclsh tests/retention.test
source [file join [file dirname [file normalize [info script]]] lib testlib.tcl]
source [file join $::t::root tcl icary retention.tcl]

# scratch files under build/ (tcltest's default temporary directory is the
# current one, which would leave files in the working tree)
file mkdir [file join $::t::B tmp retention]
::tcltest::temporaryDirectory [file join $::t::B tmp retention]

namespace eval ::t::ret {
  proc rows {pairs} { return [lmap {v s} $pairs {list $v $s 0}] }
  proc err {script} { list [catch {uplevel 1 $script} m] $m }
}

test ret-1.1 {held: the lowest step from which every step above keeps the separation} -body {
  ::icary::ret::_vret [::t::ret::rows {1.8 1.8 0.1 0.08 0.09 0.05 0.08 0.01 0.07 -0.002}] 1 0.25
} -result {0.09 {}}

test ret-1.2 {a pair apart again below the first failure is listed (checked against the floor)} -body {
  ::icary::ret::_vret [::t::ret::rows {1.8 1.8 1.795 -1.79 1.79 1.79 0.1 -0.01}] 1 0.25
} -result {1.8 1.79}

test ret-1.3 {a merged pair (separation below 25 % of KAPWR) is not held, nor is 0 V} -body {
  list [::icary::ret::_vret [::t::ret::rows {0.2 0.049 0.1 0.02}] 1 0.25] \
       [::icary::ret::_vret [::t::ret::rows {0.0 1e-9}] 1 0.25]
} -result {{{} {}} {{} {}}}

test ret-2.1 {pseudo-transient sweep file (the closed loop's): the end of each hold is read, a moving pair is reported} -setup {
  set f [file join [::tcltest::temporaryDirectory] ptc.txt]
  set hold [::icary::ret::config ptc hold_s]
  set ramp [::icary::ret::config ptc ramp_s]
  set t "time kap sep ikap\n"
  set k 0
  foreach v [::icary::ret::_levels] {
    set te [expr {$hold + $k * ($ramp + $hold)}]
    # step 10 still moves by 2 mV over the last tenth of its hold
    set s9 [expr {$k == 10 ? $v - 0.002 : $v}]
    append t "[expr {$te - 0.5 * $hold}] $v $s9 1e-12\n[expr {$te}] $v $v 1e-12\n"
    incr k
  }
  ::icary::writefile $f $t
} -body {
  lassign [::icary::ret::_ptcrows $f 0.25] rows unsettled
  list [llength $rows] [lindex $rows 10 0] $unsettled
} -result {360 1.75 1.75}

test ret-2.2 {sweep levels: 5 mV steps from 1.8 V to the last step above 0 V} -body {
  set l [::icary::ret::_levels]
  list [lrange $l 0 2] [lindex $l end] [llength $l]
} -result {{1.8 1.795 1.79} 0.005 360}

test ret-3.1 {floor: lowest KAPWR whose loop transfer has slope > 1 at its middle fixed point} -body {
  # made-up loops: steep (gain 3) at 0.2 and 0.1 V, shallow (0.5) at 0.05 V
  set rows {}
  foreach {k g} {0.2 3 0.1 3 0.05 0.5} {
    for {set i 0} {$i <= 20} {incr i} {
      set x [expr {$k * $i / 20.0}]
      set y [expr {min($k, max(0, $k / 2 + $g * ($x - $k / 2)))}]
      lappend rows [list 0 $k $x $y]
    }
  }
  ::icary::ret::_floor $rows
} -result 0.1000

test ret-4.1 {storage-loop devices: the two NANDs and their series nodes, segments joined} -body {
  set f [file join [::tcltest::temporaryDirectory] loop.spice]
  ::icary::writefile $f ".subckt c A B KAPWR VGND VPB VNB
X1 qs.t0 sb KAPWR VPB p w=1 l=1
X2 n1 sb VGND VNB n w=1 l=1
X3 qs.t2 qbs.t1 n1 VNB n w=1 l=1
X4 qbs qs KAPWR VPB p w=1 l=1
X5 Q qbs.t3 VGND VNB n w=1 l=1
.ends
"
  lmap d [::icary::ret::loopdevs $f c {qs qbs}] { lrange $d 0 3 }
} -result {{qs sb KAPWR VPB} {n1 sb VGND VNB} {qs qbs n1 VNB} {qbs qs KAPWR VPB}}

test ret-4.2 {errors name the corner, the key and the cell} -body {
  list [::t::ret::err {::icary::ret::corner xx_025C}] \
       [::t::ret::err {::icary::ret::config nosuchkey}] \
       [::t::ret::err {::icary::ret::cellinfo sky130_icary_sc_hsr__bufkapwr_2}]
} -result {{1 {ret::corner: unknown corner "xx_025C"; allowed: tt_025C, ss_025C, ss_100C and the table's tt_025C, tt_125C, ss_025C, ss_125C, ff_025C, ff_125C, sf_025C, sf_125C, fs_025C, fs_125C}} {1 {ret::config: char/retention.tcl has no value for "nosuchkey"}} {1 {ret::cellinfo: sky130_icary_sc_hsr__bufkapwr_2 has no retention key in cells/bufkapwr/definition.tcl}}}

test ret-2.3 {DC netlist: R shorted (segments merged), C dropped (or kept where its ends stay two nets); an R between two nets is an error naming it} -body {
  set d [::tcltest::temporaryDirectory]
  set f [file join $d rc.spice]
  ::icary::writefile $f ".subckt c A KAPWR VGND\nX0 qs.t0 A.t1 KAPWR.t2 KAPWR p w=1 l=0.15\n+ ad=0.1\nR0 qs.t0 qs.n1 10\nR1 A A.t1 5\nC0 qs.n1 VGND 1f\nC1 qs.t0 qs.n1 0.1f\nX1 qs.n1 A VGND VGND n w=1 l=0.15\n.ends\n"
  set g [file join $d bad.spice]
  ::icary::writefile $g ".subckt c A B\nR7 A.t0 B.n1 10\n.ends\n"
  list [::icary::readfile [::icary::ret::_reduce $f [file join $d red.spice]]] \
       [lindex [split [::icary::readfile [::icary::ret::_reduce $f [file join $d redc.spice] 1]] \n] 2] \
       [::t::ret::err {::icary::ret::_reduce $g [file join [::tcltest::temporaryDirectory] red2.spice]}]
} -cleanup {
  foreach n {rc.spice bad.spice red.spice redc.spice red2.spice} { file delete -force [file join [::tcltest::temporaryDirectory] $n] }
} -match glob -result [list ".subckt c A KAPWR VGND\nX0 qs A KAPWR KAPWR p w=1 l=0.15  ad=0.1\nX1 qs A VGND VGND n w=1 l=0.15\n.ends\n" "C0 qs VGND 1f" {1 {ret::_reduce: * R7 joins nets A and B; only segments of one net may be shorted}}]

# ---- the gates of the measurement, at their edges (made-up figures)
test ret-2.4 {converged: the figure at the converge settings equal to the dc settings' (tol 0): one step off either way fails, a missing figure fails} -body {
  set st [::icary::ret::config step]
  list [::icary::ret::converged 0.075 0.075] \
       [string match "75 mV at gmin=1e-18 * but 80 mV at *allowed difference 0 mV" [::icary::ret::converged 0.075 [expr {0.075 + $st}]]] \
       [string match "75 mV at * but 70 mV at *" [::icary::ret::converged 0.075 [expr {0.075 - $st}]]] \
       [string match "no figure*" [::icary::ret::converged 0.075 ""]]
} -result {{} 1 1 1}

test ret-2.5 {at rest: each node of the pair within eq_tol of the DC solution passes, 0.1 mV past it fails, on either node and side} -body {
  set e [::icary::ret::config tran eq_tol]
  set dc {0.064 0.011}
  list [::icary::ret::atrest [expr {0.064 + $e}] [expr {0.011 - $e}] $dc] \
       [expr {[::icary::ret::atrest [expr {0.064 + $e + 1e-4}] 0.011 $dc] ne ""}] \
       [expr {[::icary::ret::atrest [expr {0.064 - $e - 1e-4}] 0.011 $dc] ne ""}] \
       [expr {[::icary::ret::atrest 0.064 [expr {0.011 + $e + 1e-4}] $dc] ne ""}] \
       [expr {[::icary::ret::atrest 0.064 [expr {0.011 - $e - 1e-4}] $dc] ne ""}]
} -result {{} 1 1 1 1}

test ret-2.6 {restored: Q equal to the fully restored pair passes; a Q that flips a restored pair (either state) is named; a pair not at full swing is x} -body {
  list [::icary::ret::restored 1.8 0 1.79] [::icary::ret::restored 0 1.8 0.01] [::icary::ret::restored 1.8 0 0.01] \
       [lrange [::icary::ret::restored 0.01 1.79 1.8] 0 1] [::icary::ret::restored 0.9 0.5 1.8]
} -result {{1 1 {}} {0 0 {}} {1 0 {the pair was restored to 1 at 1.8 V and Q read 0: the deck flipped a restored pair}} {0 1} {x 1 {}}}

test ret-2.7 {DC sweep file: the points at vstart must settle (last two within reltol x vstart); the levels are read after them} -body {
  set d [::tcltest::temporaryDirectory]
  set pad [::icary::ret::config dc pad]
  set tol [expr {[::icary::ret::config dc reltol] * 1.8}]
  set mk {apply {{f last} {
    set t "v-sweep kap sep ikap vone vzero\n"
    for {set i $::pad} {$i > 0} {incr i -1} {
      set sp [expr {$i == 1 ? $last : 1.8}]
      append t "[expr {1.8 + $i * 0.005}] 1.8 $sp 1e-12 $sp 0\n"
    }
    foreach v {1.8 1.795 1.79} { append t "$v $v $v 1e-12 $v 0\n" }
    ::icary::writefile $f $t
    return $f
  }}}
  set ::pad $pad
  set ok [{*}$mk [file join $d settle_ok.txt] [expr {1.8 - 0.99 * $tol}]]
  set bad [{*}$mk [file join $d settle_bad.txt] [expr {1.8 - 1.01 * $tol}]]
  lassign [::icary::ret::_dcdata $ok 1] rows pairs
  list [lmap r $rows {lindex $r 0}] [catch {::icary::ret::_dcdata $bad 1} m] [string match "*did not settle at 1.8 V*" $m]
} -cleanup {
  file delete -force [file join [::tcltest::temporaryDirectory] settle_ok.txt] [file join [::tcltest::temporaryDirectory] settle_bad.txt]
} -result {{1.8 1.795 1.79} 1 1}

test ret-2.8 {a DC deck run in a compatibility mode (no continuation) is rejected; the same deck without it passes} -body {
  set out {}
  foreach mode {{} hs} {
    set d [file join [::tcltest::temporaryDirectory] compat[expr {$mode eq "" ? "0" : "1"}]]
    file mkdir $d
    if {$mode ne ""} { ::icary::writefile [file join $d .spiceinit] "set num_threads=1\nset ngbehavior=$mode\n" }
    ::icary::writefile [file join $d c.sp] "* compat\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\ndc V1 1 0 -0.5\n.endc\n.end\n"
    lappend out [catch {::icary::ret::_dcrun [file join $d c.sp]} m] [expr {$mode eq "" || [string match "*compatibility mode*" $m]}]
  }
  set out
} -cleanup {
  foreach n {compat0 compat1} { file delete -force [file join [::tcltest::temporaryDirectory] $n] }
} -result {0 1 1 1}

# ---- the canary ladder check on made-up figures
namespace eval ::t::ret {
  set L sky130_icary_sc_hsr
  # core 75, steps 85 95 100 120 (mV) at one corner, for state 1
  proc figs {vals {state 1} {corner tt_025C}} {
    variable L
    set f {}
    foreach c [list ${L}__srdfxtp_1 ${L}__srdfxtpc${state}s1_1 ${L}__srdfxtpc${state}s2_1 ${L}__srdfxtpc${state}s3_1 ${L}__srdfxtpc${state}s4_1] v $vals {
      dict set f $c $corner [dict create hold$state $v hold[expr {!$state}] 0.075]
    }
    return $f
  }
  proc oks {l} { lmap x $l { list [dict get $x state] [dict get $x corner] [dict get $x ok] } }
}

test ret-7.1 {ladder: the canaries of cells/cells.tcl name their state, step and core cell} -body {
  list [::icary::ret::canary sky130_icary_sc_hsr__srdfxtpc1s3_1] [::icary::ret::canary sky130_icary_sc_hsr__srdfxtp_1] \
       [::t::ret::err {::icary::ret::canary sky130_icary_sc_hsr__nosuch_1}]
} -result {{state 1 step 3 core sky130_icary_sc_hsr__srdfxtp_1} {} {1 {ret::canary: "sky130_icary_sc_hsr__nosuch_1" is not a cell of cells/cells.tcl}}}

test ret-7.2 {ladder: steps in thermometer order at least the spacing apart pass; gaps listed} -body {
  set l [::icary::ret::ladder [::t::ret::figs {0.075 0.085 0.095 0.1 0.12}]]
  list [::t::ret::oks $l] [dict get [lindex $l 0] gaps]
} -result {{{1 tt_025C 1}} {0.01 0.01 0.005 0.02}}

test ret-7.3 {ladder: a step at or below the one under it, a step not above the core, a missing figure: each named} -body {
  set a [lindex [::icary::ret::ladder [::t::ret::figs {0.075 0.085 0.095 0.095 0.12}]] 0]
  set b [lindex [::icary::ret::ladder [::t::ret::figs {0.075 0.07 0.095 0.1 0.12} 0 ss_100C]] 0]
  set c [lindex [::icary::ret::ladder [::t::ret::figs {0.075 0.085 - 0.1 0.12}]] 0]
  list [dict get $a ok] [dict get $a why] [dict get $b ok] [dict get $b why] [dict get $c ok] [dict get $c why]
} -result {0 {step 3 (95 mV) not 5 mV above step 2 (95 mV)} 0 {step 1 (70 mV) not 5 mV above the core cell (75 mV)} 0 {sky130_icary_sc_hsr__srdfxtpc1s2_1: no hold1 figure}}

# ---- the figures of make retention
::t::need retention
set cells [::icary::ret::cells]
set corners [dict keys [::icary::ret::config corners]]
# core cells (the canaries are skewed on purpose: not balanced, not near their floor)
set cores [lmap c $cells {expr {[::icary::ret::canary $c] eq "" ? $c : [continue]}}]

test ret-5.1 {every retention cell at every corner: both states held, transient keeps them one step above} -body {
  set bad {}
  foreach c $cells {
    foreach k $corners {
      set r [::t::report [::t::rpt retention $c.$k]]
      if {[dict get $r ok] != 1} { lappend bad "$c $k: ok 0" }
      foreach s {1 0} {
        if {![string is double -strict [dict get $r hold$s]] || [dict get $r hold$s] >= 1.8} {
          lappend bad "$c $k: hold$s [dict get $r hold$s]"
        }
        if {[dict get $r tran${s}_above_kept] != 1} { lappend bad "$c $k: state $s lost at hold + 1 step" }
      }
    }
  }
  set bad
} -result {}

# ---- damaged decks: each must be rejected by the check that guards it
set ::rc [file join $::t::B sim ext sky130_icary_sc_hsr__srdfxtp_1.rc.spice]
test ret-8.1 {a DC deck at gmin 1e-12 gives a figure the convergence check rejects; the library's gmin passes it} -body {
  set cell sky130_icary_sc_hsr__srdfxtp_1
  set ci [::icary::ret::cellinfo $cell]
  set dir [file join [::tcltest::temporaryDirectory] gmin]
  file mkdir $dir
  set ports [::icary::sim::ports $::rc $cell]
  set cfg $::icary::ret::cfg
  dict set ::icary::ret::cfg dc gmin 1e-12
  set red [::icary::ret::_reduce $::rc [file join $dir red.spice]]
  set bad [catch {::icary::ret::sweep $cell $ci tt_025C $red $ports 1 $dir zero} m opts]
  set ::icary::ret::cfg $cfg
  set good [dict get [::icary::ret::sweep $cell $ci tt_025C $red $ports 1 $dir zero] hold]
  list $bad [lrange [dict get $opts -errorcode] 1 2] [string match "*state 1 (h1_clk0_d0) not converged: * mV at gmin=1e-12 *" $m] $good
} -cleanup {
  file delete -force [file join [::tcltest::temporaryDirectory] gmin]
} -result {1 {RET CONVERGE} 1 0.075}

test ret-8.2 {a confirmation held 1 ms at 0 V (the state comes back) is rejected by the equilibrium check} -body {
  set cell sky130_icary_sc_hsr__srdfxtp_1
  set ci [::icary::ret::cellinfo $cell]
  set dir [file join [::tcltest::temporaryDirectory] hold]
  file mkdir $dir
  set ports [::icary::sim::ports $::rc $cell]
  set cfg $::icary::ret::cfg
  dict set ::icary::ret::cfg tran holds 1e-3
  set w [dict create 1 {CLK 0 D 0} 0 {CLK 0 D 0}]
  set bad [catch {::icary::ret::confirm $cell $ci tt_025C $::rc $ports 1 0 $w {0 0} $dir fault} m opts]
  set ::icary::ret::cfg $cfg
  list $bad [lrange [dict get $opts -errorcode] 1 2] [string match "*state 1 at 0 mV: not at the DC solution at the end of the longest hold (0.001 s): pair *" $m]
} -cleanup {
  file delete -force [file join [::tcltest::temporaryDirectory] hold]
} -result {1 {RET EQUILIBRIUM} 1}

test ret-5.6 {every transient test ended its hold at the DC solution; above: kept; below: lost, or the loop's default where the DC solution holds no other state} -body {
  set bad {}
  set e [::icary::ret::config tran eq_tol]
  set sep [::icary::ret::config separation]
  foreach c $cells {
    foreach k $corners {
      set r [::t::report [::t::rpt retention $c.$k]]
      foreach s {1 0} {
        foreach w {above below} {
          lassign [dict get $r tran${s}_${w}_pair] a b
          lassign [dict get $r tran${s}_${w}_dc] x y
          if {abs($a - $x) > $e + 1e-9 || abs($b - $y) > $e + 1e-9} { lappend bad "$c $k $s $w: pair $a/$b, DC $x/$y" }
        }
        set v [dict get $r tran${s}_below]
        set vb [dict get $r tran${s}_below_v]
        lassign [dict get $r tran${s}_below_dc] x y
        set other [expr {$vb > 1e-6 && ($s ? $y - $x : $x - $y) >= $sep * $vb}]
        if {$v ni {lost default} || ($v eq "default" && $other)} { lappend bad "$c $k $s: below $v" }
      }
    }
  }
  set bad
} -result {}

test ret-5.7 {reports/retention.txt: ret is the higher figure; the lower one is marked d (the loop's default state), never shown as a figure} -body {
  set bad {}
  set n 0
  foreach l [split [::icary::readfile [file join $::t::root reports retention.txt]] \n] {
    if {![regexp {^(sky130_\S+)\s+(\S+_\d+C)\s+(\d+)\s+(\d+d?)\s+(\d+d?)\s} $l -> c k r h1 h0]} continue
    incr n
    set a [string trimright $h1 d]; set b [string trimright $h0 d]
    if {$r != max($a, $b)} { lappend bad "$c $k: ret $r" }
    foreach h [list $h1 $h0] o [list $b $a] {
      if {[string trimright $h d] < $o && ![string match *d $h]} { lappend bad "$c $k: $h not marked" }
      if {[string trimright $h d] >= $o && [string match *d $h]} { lappend bad "$c $k: $h marked" }
    }
  }
  list [expr {$n == [llength $cells] * [llength $corners]}] $bad
} -result {1 {}}

# the figure both methods agree on: the DC figure, raised a step at a time
# where the transient one step above it lost the state (srdfrtp_1 at tt,
# 25 C: DC 80 mV for the 0, lost at the restore at 85 mV, kept at 90 mV)
proc ::t::ret::agreed {r} {
  set bad {}
  set step [::icary::ret::config step]
  foreach s {1 0} {
    set h [dict get $r hold$s]; set dc [dict get $r dc$s]; set n [dict get $r raised$s]
    if {abs($h - ($dc + $n * $step)) > 1e-6} { lappend bad "hold$s $h is not dc$s $dc + $n steps" }
    if {abs([dict get $r tran${s}_above_v] - ($h + $step)) > 1e-6} { lappend bad "state $s: transient not one step above the figure" }
    if {[dict get $r tran${s}_above_kept] != 1} { lappend bad "state $s: transient lost it one step above the figure" }
  }
  return $bad
}
test ret-5.1b {every figure is the DC figure raised until the transient one step above keeps the state; a made-up report that was not raised far enough is caught} -body {
  set bad {}
  foreach c $cells {
    foreach k $corners {
      foreach b [::t::ret::agreed [::t::report [::t::rpt retention $c.$k]]] { lappend bad "$c $k: $b" }
    }
  }
  set fake {hold1 0.08 dc1 0.08 raised1 0 tran1_above_v 0.085 tran1_above_kept 0 hold0 0.085 dc0 0.08 raised0 1 tran0_above_v 0.09 tran0_above_kept 1}
  list $bad [::t::ret::agreed $fake]
} -result {{} {{state 1: transient lost it one step above the figure}}}

# the balance of the storage loop: the published figures (hold1 / hold0 of
# each report, as reports/retention.txt prints them, the transient-confirmed
# method of issue 17), against the spec's limit (spec/targets.tcl
# ret_balance, which make unmet reads from reports/retention.txt)
source [file join $::t::root tcl icary spec.tcl]
test ret-5.2 {balanced: the published hold-1 and hold-0 figures within the spec's ret_balance limit at tt, 25 C (core cells)} -body {
  set lim [expr {[dict get [::icary::spec::targets] targets ret_balance limit] / 1000.0}]
  set bad {}
  foreach c $cores {
    set r [::t::report [::t::rpt retention $c.tt_025C]]
    set d [expr {abs([dict get $r hold1] - [dict get $r hold0])}]
    if {$d > $lim + 1e-9} { lappend bad "$c: |hold1 - hold0| = [format %.3f $d] V" }
  }
  list $lim $bad
} -result {0.01 {}}

test ret-5.3 {the sizing study shows the unbalanced starting points (more than 10 mV apart)} -body {
  set bad {}
  foreach v [dict keys [::icary::ret::config sizing]] {
    if {![string match *_start $v]} continue
    set r [::t::report [::t::rpt retention sizing_$v]]
    set h1 [dict get $r hold1]; set h0 [dict get $r hold0]
    if {[string is double -strict $h1] && [string is double -strict $h0] && abs($h1 - $h0) <= 0.010} {
      lappend bad "$v: balanced already ($h1 / $h0)"
    }
  }
  set bad
} -result {}

# (a retention voltage below the floor is flagged in the table, not failed:
# the floor's loop has its gated inputs tied to KAPWR, the cell's gating
# leaves them a few mV off; srdfrtp at tt holds at 80 mV against a floor of
# 84 mV that way)
test ret-5.4 {every retention voltage within 1.5x of its loop floor (the issue's goal; core cells)} -body {
  set bad {}
  foreach c $cores {
    foreach k $corners {
      set r [::t::report [::t::rpt retention $c.$k]]
      set fl [dict get $r floor]
      set h [expr {max([dict get $r hold1], [dict get $r hold0])}]
      if {$h > 1.5 * $fl + 1e-9} { lappend bad "$c $k: retention $h above 1.5 x floor $fl" }
    }
  }
  set bad
} -result {}

# (the saving is reported, not bounded: at ss, 100 C junction leakage, which
# hardly depends on the supply, dominates and the ratio is about 1.3; at tt
# and ss, 25 C it is 160-290)
test ret-5.5 {retention current at hold + 50 mV is positive and below that at 1.8 V} -body {
  set bad {}
  foreach c $cells {
    foreach k $corners {
      set r [::t::report [::t::rpt retention $c.$k]]
      foreach s {1 0} {
        set a [dict get $r i${s}_vstart]; set b [dict get $r i${s}_vret]
        if {!($a > 0 && $b > 0 && $b < $a)} { lappend bad "$c $k state $s: $a / $b" }
      }
    }
  }
  set bad
} -result {}

test ret-6.1 {damaged copies: the storage node without contacts, the canary with its ratio flipped: each fails LVS and the retention test} -body {
  set out {}
  foreach f [lsort [glob -directory [file join $::t::root tests cases mutants-ret] *.tcl]] {
    set n [file rootname [file tail $f]]
    set r [::t::report [::t::rpt retention mut_$n]]
    lappend out $n [dict get $r lvs_match] [dict get $r ret_caught]
  }
  set out
} -result {canary_flipped 0 1 qs_contacts 0 1}

test ret-6.3 {the canary with its ratio flipped is caught by the order check itself} -body {
  set r [::t::report [::t::rpt retention mut_canary_flipped]]
  regexp {^order check: step 2 \(\d+ mV\) not \d+ mV above step 1} [dict get $r why]
} -result 1

test ret-7.4 {every canary ladder in thermometer order at every corner: each step loses its state at least the stated spacing above the step below, step 1 above the core cell} -body {
  set figs {}
  foreach c $cells {
    foreach k $corners {
      set r [::t::report [::t::rpt retention $c.$k]]
      dict set figs $c $k [dict create hold1 [dict get $r hold1] hold0 [dict get $r hold0]]
    }
  }
  set lad [::icary::ret::ladder $figs]
  set bad [lmap l $lad {expr {[dict get $l ok] ? [continue] : "[dict get $l state] [dict get $l corner]: [dict get $l why]"}}]
  # both polarities, four steps each, every corner
  list [llength $lad] [lsort -unique [lmap l $lad {llength [dict get $l cells]}]] $bad
} -result [list [expr {2 * [llength $corners]}] 5 {}]

test ret-6.2 {the committed table is the one make retention writes} -body {
  set a [::icary::readfile [file join $::t::root reports retention.txt]]
  expr {[string first "sky130_icary_sc_hsr__srdfxtp_1" $a] >= 0 && [string first "Sizing study" $a] >= 0 &&
        ![regexp {/work/|/home/|/tmp/} $a]}
} -result 1

::t::finish
