# pex.test -- the RC netlists count each capacitance once (tcl/icary/pex.tcl,
# scripts/pex.tcl): parsing, the sub-node map, the composition, the gate at
# the edges of its tolerance (each side, net and pair terms), and every
# cell's report from make pexcheck.  Run: tclsh tests/pex.test
source [file join [file dirname [file normalize [info script]]] lib testlib.tcl]
source [file join $::t::root cells cells.tcl]

set cells [lmap {n f m p} $::icary::cells {set n}]
set banks [exec [info nameofexecutable] [file join $::t::root scripts bank.tcl] banks]
::t::need reports/pex.txt {*}[lmap c [concat $cells $banks] {string cat build/reports/pex/ $c .txt}]

# a small cell as Magic writes it: C-only, and extresist with its sub-nodes
# (net a_5_6# renamed whole, A kept with pieces, VGND split; couplings
# doubled into the substrate as extresist does)
set C {* C-only
.subckt demo VGND VNB A Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 a_5_6# A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C0 A Y 0.2f
C1 A a_5_6# 0.1f
C2 A VNB 0.3f
C3 Y VNB 0.4f
C4 a_5_6# VNB 0.05f
C5 VGND VNB 0.6f
C6 VGND A 0.02f
.ends
}
set R {* extresist
.subckt demo VGND VNB A Y
X0 Y A.t0 VGND.t0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 a_5_6.t0 A.t1 VGND.t1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
R0 A A.n0 100
R1 A.n0 A.t0 50
R2 A.n0 A.t1 50
R3 VGND VGND.t0 20
R4 VGND VGND.t1 20
R5 a_5_6.t0 a_5_6.n0 30
C0 A Y 0.2f
C1 A VGND 0.02f
C2 A VNB 0.4f
C3 A.n0 VNB 0.2f
C4 A.t0 VNB 0.1f
C5 A.t1 VNB 0.1f
C6 Y VNB 0.6f
C7 a_5_6.t0 VNB 0.1f
C8 a_5_6.n0 VNB 0.05f
C9 VGND VNB 0.6f
.ends
}
set tol {rel 0.005 abs 0.0002}

# the per-net totals of a netlist text (fF), with the C-only names
proc totals {text} {
  set c [::icary::pex::parse $::C]
  set p [::icary::pex::parse $text]
  set map [::icary::pex::netmap $c $p]
  return [::icary::pex::totals $p $map]
}
proc near {a b} { expr {abs($a - $b) < 1e-7} }
proc catchmsg {script} {
  if {[catch {uplevel 1 $script} m]} { return $m }
  return "no error"
}

# ------------------------------------------------------------------ parse
test pex-1.1 {parse reads devices, resistors and capacitors} -body {
  set p [::icary::pex::parse $R]
  list [dict get $p top] [dict get $p ports] [llength [dict get $p devices]] [llength [dict get $p res]] [llength [dict get $p caps]]
} -result {demo {VGND VNB A Y} 2 6 10}
test pex-1.2 {a continuation line is joined to the line it continues; one with nothing to continue is an error} -body {
  set p [::icary::pex::parse ".subckt d A\n+ B\nX0 A B\n+ nfet w=1\n.ends"]
  list [dict get $p ports] [dict get $p devices] [catchmsg { ::icary::pex::parse "+ A\n.subckt d A\n.ends" }]
} -match glob -result {{A B} {{X0 {A B} nfet w=1}} *starts with a continuation line*}
test pex-1.3 {an unknown line inside the subckt is an error, never skipped} -body {
  catchmsg { ::icary::pex::parse ".subckt d A\nL1 A B 1n\n.ends" }
} -match glob -result {*cannot read "L1 A B 1n"*}
test pex-1.4 {a second .subckt is an error (the cell must be flat)} -body {
  catchmsg { ::icary::pex::parse ".subckt d A\n.ends\n.subckt e B\n.ends" }
} -match glob -result {*more than one .subckt*}
test pex-1.5 {a capacitor value that is not a number is an error naming it} -body {
  catchmsg { ::icary::pex::parse ".subckt d A B\nC0 A B 0.1x\n.ends" }
} -match glob -result {*"0.1x" is not a capacitance*}
test pex-1.7 {an inline comment after a capacitor (Magic's floating-node mark) is read past} -body {
  dict get [::icary::pex::parse ".subckt d A\nC0 a_1_2# A 0.01861f \$ **FLOATING\n.ends"] caps
} -result {{a_1_2# A 0.01861}}
test pex-1.6 {no .subckt at all is an error} -body {
  catchmsg { ::icary::pex::parse "* nothing\n" }
} -match glob -result {*has no .subckt*}

# ------------------------------------------------------------------ netmap
test pex-2.1 {sub-nodes map to their net; a renamed unlabelled net gets its #} -body {
  set m [::icary::pex::netmap [::icary::pex::parse $C] [::icary::pex::parse $R]]
  list [dict get $m A.t1] [dict get $m A.n0] [dict get $m a_5_6.n0] [dict get $m VGND.t0] [dict get $m Y]
} -result {A A a_5_6# VGND Y}
test pex-2.2 {a node on no device, no resistor network and of no net's name is an error naming it} -body {
  catchmsg { ::icary::pex::netmap [::icary::pex::parse $C] [::icary::pex::parse [string map {"C9 VGND VNB 0.6f" "C9 VGND VNB 0.6f\nC10 Z.n5 VNB 0.1f"} $R]] }
} -match glob -result {*node Z.n5 *belongs to no net*}
test pex-2.3 {a net split under another label is mapped through its devices and resistors, not its name} -body {
  # (a bank's substrate: VGND in the C-only netlist, x/VNB.* in extresist's)
  set r [string map {"VNB sky130" "XX.VNB.t0 sky130" "C9 VGND VNB" "C9 VGND XX.VNB.n0" "R5 a_5_6.t0" "R6 XX.VNB.t0 XX.VNB.n0 10\nR5 a_5_6.t0"} $R]
  set c [string map {" VNB sky130" " VGND sky130"} $C]
  set m [::icary::pex::netmap [::icary::pex::parse $c] [::icary::pex::parse $r]]
  list [dict get $m XX.VNB.t0] [dict get $m XX.VNB.n0]
} -result {VGND VGND}
test pex-2.4 {a node two devices put on different nets is an error naming both} -body {
  catchmsg { ::icary::pex::netmap [::icary::pex::parse $C] [::icary::pex::parse [string map {"X1 a_5_6.t0 A.t1" "X1 Y A.t1"} $R]] }
} -match glob -result {*node Y is on net Y (terminal of X0) and on net a_5_6# (terminal of X1)*}

# ------------------------------------------------------------------ compose
test pex-3.1 {compose: every net's total and every pair equal the C-only extraction} -body {
  set t [::icary::pex::compose $R $C {}]
  set a [totals $t]
  set b [::icary::pex::totals [::icary::pex::parse $C] [dict create A A Y Y VGND VGND VNB VNB a_5_6# a_5_6#]]
  set bad {}
  foreach kind {nets pairs} {
    dict for {k v} [dict get $b $kind] {
      if {![near $v [dict get $a $kind $k]]} { lappend bad "$k [dict get $a $kind $k] $v" }
    }
    if {[dict size [dict get $a $kind]] != [dict size [dict get $b $kind]]} { lappend bad "$kind count" }
  }
  set bad
} -result {}
test pex-3.2 {compose: a pair's capacitors stay where extresist put them, scaled; a pair it dropped follows the sub-nodes' weights} -body {
  # A-VNB in R: A 0.4, A.n0 0.2, A.t0 0.1, A.t1 0.1 (scaled to C's 0.3);
  # A-a_5_6# not in R: A's weights A 0.62, A.n0 0.2, A.t0 0.1, A.t1 0.1 (of 1.02)
  set p [::icary::pex::parse [::icary::pex::compose $R $C {}]]
  set vnb {}; set a56 {}
  foreach e [dict get $p caps] {
    lassign $e x y v
    foreach {n o} [list $x $y $y $x] {
      if {![string match A* $n]} continue
      if {$o eq "VNB"} { ::icary::pex::_add vnb $n $v }
      if {[string match a_5_6* $o]} { ::icary::pex::_add a56 $n $v }
    }
  }
  list [lmap n {A A.n0 A.t0 A.t1} { format %.4f [expr {[dict get $vnb $n] / 0.3}] }] \
       [lmap n {A A.n0 A.t0 A.t1} { format %.4f [expr {[dict get $a56 $n] / 0.1}] }]
} -result {{0.5000 0.2500 0.1250 0.1250} {0.6078 0.1961 0.0980 0.0980}}
test pex-3.3 {compose: the unlabelled net keeps its coupling to A (extresist dropped it)} -body {
  format %.6f [dict get [totals [::icary::pex::compose $R $C {}]] pairs {A a_5_6#}]
} -result 0.100000
test pex-3.4 {compose: a shorted supply loses its resistors and sub-nodes, keeps its capacitance} -body {
  set t [::icary::pex::compose $R $C {VGND}]
  list [regexp -all {VGND\.t} $t] [regexp -all -line {^R\S* VGND} $t] [regexp -all -line {^R} $t] \
      [format %.4f [dict get [totals $t] nets VGND]]
} -result {0 0 4 0.6200}
test pex-3.5 {compose: devices that differ between the netlists (model or size) are an error} -body {
  list [catchmsg { ::icary::pex::compose [string map {"VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\nR0" "VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15\nR0"} $R] $C {} }] \
       [catchmsg { ::icary::pex::compose [string map {"X0 Y A.t0 VGND.t0 VNB sky130_fd_pr__nfet_01v8" "X0 Y A.t0 VGND.t0 VNB sky130_fd_pr__pfet_01v8"} $R] $C {} }]
} -match glob -result {{*device X1 differs*} {*device X0 differs*}}
test pex-3.6 {compose: a resistor joining two nets is an error} -body {
  catchmsg { ::icary::pex::compose [string map {"R3 VGND VGND.t0" "R3 Y VGND.t0"} $R] $C {} }
} -match glob -result {*joins nets VGND and Y through resistors*}
test pex-3.7 {compose: a supply to short that is not a port is an error} -body {
  catchmsg { ::icary::pex::compose $R $C {KAPWR} }
} -match glob -result {*supply KAPWR to short is not a port*}
test pex-3.8 {the fill keeps both weight lists' shares whatever their order} -body {
  set wa [dict create a1 0.5 a2 0.3 a3 0.2]
  set wb [dict create b1 0.1 b2 0.9]
  set r {}
  foreach {x y} [list $wa $wb $wb $wa] {
    set sx {}; set sy {}
    foreach {p q f} [::icary::pex::_fill $x $y] { ::icary::pex::_add sx $p $f; ::icary::pex::_add sy $q $f }
    set ok 1
    dict for {k v} $x { if {abs([dict get $sx $k] - $v) > 1e-12} { set ok 0 } }
    dict for {k v} $y { if {abs([dict get $sy $k] - $v) > 1e-12} { set ok 0 } }
    lappend r $ok
  }
  set r
} -result {1 1}
test pex-3.9 {ideal: a header keeps the resistance of the nets it switches, a logic cell none} -body {
  set ports {VGND VPWR VPB VNB KAPWR SLEEP}
  list [::icary::pex::ideal sky130_icary_sc_hsr__hvthdr_4 $ports] [::icary::pex::ideal sky130_icary_sc_hsr__srdfxtp_1 $ports] \
      [::icary::pex::ideal nokit_cell {VGND VPWR VPB VNB A}]
} -result {{VGND VPB VNB} {VPWR VGND VPB VNB KAPWR} {VPWR VGND VPB VNB}}

# ------------------------------------------------------------------ the gate at its edges
# C-only: one coupling of 1 fF and one of 2 fF; the RC copy moves one value
set C2 ".subckt e A B D\nC0 A B 1f\nC1 B D 2f\n.ends\n"
proc rc2 {ab bd} { return ".subckt e A B D\nC0 A B ${ab}f\nC1 B D ${bd}f\n.ends\n" }
# the limit of a 1 fF value: abs + rel x 1
set lim [expr {0.0002 + 0.005}]
foreach {id what ab ok} [list \
    4.1 "just inside, above" [expr {1 + 0.99 * $lim}] 1 \
    4.2 "just past, above"   [expr {1 + 1.01 * $lim}] 0 \
    4.3 "just inside, below" [expr {1 - 0.99 * $lim}] 1 \
    4.4 "just past, below"   [expr {1 - 1.01 * $lim}] 0] {
  test pex-$id "gate: one of two couplings $what the tolerance" -body {
    dict get [::icary::pex::check [rc2 $ab 2] $C2 $tol] ok
  } -result $ok
}
test pex-4.5 {gate: the other coupling moved, the first exact, fails too} -body {
  dict get [::icary::pex::check [rc2 1 [expr {2 * (1 + 1.01 * 0.005) + 0.0002}]] $C2 $tol] ok
} -result 0
test pex-4.6 {gate: the pair term alone (every net total equal, two pairs swapped) fails} -body {
  set c ".subckt f A B C D\nC0 A B 1f\nC1 C D 1f\n.ends\n"
  set r ".subckt f A B C D\nC0 A C 1f\nC1 B D 1f\n.ends\n"
  set k [::icary::pex::check $r $c $tol]
  list [dict get $k ok] [llength [lsearch -all -glob [dict get $k bad] "net *"]] [llength [lsearch -all -glob [dict get $k bad] "pair *"]]
} -result {0 0 4}
test pex-4.7 {gate: a coupling counted twice fails} -body {
  dict get [::icary::pex::check [rc2 2 2] $C2 $tol] ok
} -result 0
test pex-4.8 {gate: a coupling dropped fails} -body {
  dict get [::icary::pex::check ".subckt e A B D\nC1 B D 2f\n.ends\n" $C2 $tol] ok
} -result 0
test pex-4.9 {gate: Magic's extresist netlist of the demo cell fails, the composed one passes} -body {
  list [dict get [::icary::pex::check $R $C $tol] ok] [dict get [::icary::pex::check [::icary::pex::compose $R $C {VGND}] $C $tol] ok]
} -result {0 1}
test pex-4.10 {gate: a tolerance that is missing or not a number is an error} -body {
  list [catchmsg { ::icary::pex::check $C2 $C2 {rel 0.01} }] [catchmsg { ::icary::pex::check $C2 $C2 {rel x abs 0} }]
} -match glob -result {*tolerance abs missing* *tolerance rel missing or not a number*}
test pex-4.11 {the gate's tolerance is the spec's} -body {
  source [file join $::t::root tcl icary spec.tcl]
  set p [dict get [::icary::spec::signoff] pex]
  expr {[::icary::pex::tolerance] eq [dict create rel [dict get $p net_rel] abs [dict get $p net_abs]]}
} -result 1

# ------------------------------------------------------------------ every cell (make pexcheck)
test pex-5.1 {every library cell and bank: RC netlist passes, Magic's extresist netlist and one dropped capacitor fail} -body {
  set bad {}
  foreach c [concat $cells $banks] {
    set d [::icary::pex::_kv [::t::rpt pex $c]]
    if {[dict get $d rc_ok] != 1 || [dict get $d raw_ok] != 0 || [dict get $d drop_ok] != 0 || [dict get $d ok] != 1} { lappend bad $c }
  }
  set bad
} -result {}
test pex-5.2 {reports/pex.txt lists every cell and bank, all as expected} -body {
  set t [::icary::readfile [file join $::t::root reports pex.txt]]
  set all [concat $cells $banks]
  list [llength [lmap c $all { expr {[regexp -line "^$c\\s" $t] ? $c : [continue]} }]] \
      [regexp -line "^cells [llength $all], verdicts as expected [llength $all], not 0$" $t]
} -result [list [expr {[llength $cells] + [llength $banks]}] 1]
test pex-5.3 {the double count is what the issue measured: some net of the flip-flop over 1.45x} -body {
  expr {[dict get [::icary::pex::_kv [::t::rpt pex sky130_icary_sc_hsr__srdfxtp_1]] raw_ratio_max] > 1.45}
} -result 1
test pex-5.4 {a cell report that is missing or garbled is an error, never a pass} -body {
  set f [file join $::t::B tmp pex.test.[pid] bad.txt]
  file mkdir [file dirname $f]
  ::icary::writefile $f "ok 1\n= garbled, not a key value line\n"
  list [catchmsg { ::icary::pex::_kv [file join $::t::B tmp pex.test.[pid] none.txt] }] [catchmsg { ::icary::pex::_kv $f }]
} -cleanup { file delete -force [file dirname $f] } -match glob -result {*is missing* *cannot read*}
test pex-5.5 {the summary refuses a cell report without its verdicts} -body {
  set f [file join $::t::B tmp pex.test.[pid] part.txt]
  file mkdir [file dirname $f]
  ::icary::writefile $f "ok 1\ncell x\n"
  set r [catch {exec [info nameofexecutable] [file join $::t::root scripts pex.tcl] summary [file join [file dirname $f] out.txt] $f 2>@1} m]
  list $r [string match *has\ no* $m]
} -cleanup { file delete -force [file dirname $f] } -result {1 1}

::t::finish
