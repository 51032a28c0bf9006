# banklib.test -- the Liberty view of each canary bank (tcl/icary/banklib.tcl,
# make bank-lib / bank-libcheck; issue 23).  First the parts on made-up
# inputs: the grid settings, the LEF reader, the bank's pins from its LEF
# and its core, the storage nodes of the extraction, the fan-out of the
# characteriser's one-Q text to nine outputs (and its criterion, all nine
# must pass, run in ngspice on unequal values in both orders), the
# reduction and the writer (read back, and by OpenSTA and yosys); each with
# a garbled or missing input refused.  Then the committed files: ten, each
# one cell with the LEF's area and pins, nine CLK->Qk arcs and D setup /
# hold; damaged copies (a delay halved, a pin missing) fail the comparison;
# and make bank-libcheck's report: every committed file equals its
# regeneration and is read by OpenSTA and yosys without an error or a
# warning.
# Run alone:  JOBS=2 tclsh tests/banklib.test     (exit 1 on any failure)
source [file join [file dirname [file normalize [info script]]] lib testlib.tcl]
source [file join $::t::root tcl icary bank.tcl]
source [file join $::t::root tcl icary banklib.tcl]

namespace eval ::t::bl {
  proc err {script} { list [catch {uplevel 1 $script} m] $m }
  variable banks [dict keys [::icary::bank::banks]]
  variable corners [dict keys [::icary::char::config corners]]
  variable tmp [file join $::t::B tmp banklib]
  file mkdir $tmp
  variable lef [file join $::t::root lef [lindex $banks 0].lef]
  variable rc [file join $::t::B bank ext [lindex $banks 0].c.spice]
  # a made-up LEF: the bank's pins, SIZE w x h
  proc leftext {bank {pins ""} {size "SIZE 10.5 BY 3.33 ;"}} {
    if {$pins eq ""} {
      set pins {CLK INPUT SIGNAL D INPUT SIGNAL SLEEP_B INPUT SIGNAL}
      foreach k {1 2 3 4 5 6 7 8 9} { lappend pins Q$k OUTPUT SIGNAL }
      lappend pins VPWR INOUT POWER KAPWR INOUT POWER VGND INOUT GROUND
    }
    set t "VERSION 5.8 ;\nMACRO $bank\n  CLASS BLOCK ;\n  $size\n"
    foreach {p d u} $pins { append t "  PIN $p\n    DIRECTION $d ;\n    USE $u ;\n    PORT\n    END\n  END $p\n" }
    append t "END $bank\nEND LIBRARY\n"
    return $t
  }
  proc lef {name text} {
    variable tmp
    set f [file join $tmp $name.lef]
    ::icary::writefile $f $text
    return $f
  }
  # a made-up result dict of a bank: every number distinct
  proc madeup {bank corner} {
    set info [::icary::banklib::cellinfo $bank [::icary::banklib::lefinfo [lef madeup [leftext $bank]] $bank]]
    set res [dict create bank $bank corner $corner width 10.5 height 3.33 area [expr {10.5 * 3.33}] \
        slews {0.01 1.5} loads {0.0005 0.15} \
        pins {CLK {cap 0.061 rise_cap 0.062 fall_cap 0.060} D {cap 0.085 rise_cap 0.086 fall_cap 0.084} SLEEP_B {cap 0.05 rise_cap 0.051 fall_cap 0.049}} \
        constraints {setup_rise -0.0625 setup_fall 0.0375 hold_rise 0.1 hold_fall 0.025} ref {}]
    set arcs {}
    foreach k {1 2 3 4 5 6 7 8 9} {
      set tabs {}
      set b 0
      foreach tab {cell_rise cell_fall rise_transition fall_transition} {
        incr b
        # (the transitions within max_transition, 1.5 ns, at every point:
        # max_capacitance is then the last load)
        if {$b > 2} { set w 0.$b } else { set w $b. }
        dict set tabs $tab [list [list $w${k}1 $w${k}2] [list $w${k}3 $w${k}4]]
      }
      lappend arcs [dict create from CLK to Q$k sense non_unate type rising_edge index_1 {0.01 1.5} index_2 {0.0005 0.15} tables $tabs]
    }
    dict set res arcs $arcs
    return [list $res $info]
  }
}

# ---------------------------------------------------------------- settings and inputs

test banklib-1.1 {grid: the bank's slews and loads are points of the core's grid, increasing; a value off the grid or out of order is refused, naming the bank, the parameter and the allowed values} -body {
  set b [lindex $::t::bl::banks 0]
  set g [::icary::banklib::grid $b]
  set saved $::icary::char::cfg
  try {
    dict set ::icary::char::cfg bank slews {0.01 0.2}
    set e1 [::t::bl::err {::icary::banklib::grid $b}]
    set ::icary::char::cfg $saved
    dict set ::icary::char::cfg bank loads {0.15 0.0005}
    set e2 [::t::bl::err {::icary::banklib::grid $b}]
  } finally {
    set ::icary::char::cfg $saved
  }
  list [expr {[lindex $g 0] eq [::icary::char::config bank slews] && [lindex $g 1] eq [::icary::char::config bank loads]}] $e1 $e2
} -result [list 1 {1 {banklib: sky130_icary_sc_hsr__canarybank1: char/config.tcl bank slews value 0.2 is not a point of the core's grid; allowed: {0.01 0.04 0.15 0.5 1.5}}} {1 {banklib: sky130_icary_sc_hsr__canarybank1: char/config.tcl bank loads {0.15 0.0005} does not increase; allowed: increasing values of {0.0005 0.005 0.02 0.06 0.15}}}]

test banklib-1.2 {lefinfo: SIZE and every pin with its direction and use; a missing file, macro, SIZE or pin field, or an unclosed pin is an error naming the bank} -body {
  set b [lindex $::t::bl::banks 0]
  set d [::icary::banklib::lefinfo [::t::bl::lef ok [::t::bl::leftext $b]] $b]
  set r [list [dict get $d width] [dict get $d height] [dict get $d pins CLK] [dict get $d pins Q9] [dict get $d pins VGND] [dict size [dict get $d pins]]]
  lappend r [lindex [::t::bl::err {::icary::banklib::lefinfo [file join $::t::bl::tmp none.lef] $b}] 1]
  lappend r [string map [list $::t::bl::tmp/ ""] [lindex [::t::bl::err {::icary::banklib::lefinfo [::t::bl::lef other [::t::bl::leftext other]] $b}] 1]]
  lappend r [string map [list $::t::bl::tmp/ ""] [lindex [::t::bl::err {::icary::banklib::lefinfo [::t::bl::lef nosize [::t::bl::leftext $b "" "ORIGIN 0 0 ;"]] $b}] 1]]
  lappend r [string map [list $::t::bl::tmp/ ""] [lindex [::t::bl::err {::icary::banklib::lefinfo [::t::bl::lef nodir [::t::bl::leftext $b {CLK FOO SIGNAL}]] $b}] 1]]
  lappend r [string map [list $::t::bl::tmp/ ""] [lindex [::t::bl::err {::icary::banklib::lefinfo [::t::bl::lef noend [string map {"END CLK" "END CLKX"} [::t::bl::leftext $b]]] $b}] 1]]
} -match glob -result {10.5 3.33 {direction input use signal} {direction output use signal} {direction inout use ground} 15 {banklib: sky130_icary_sc_hsr__canarybank1: LEF */none.lef is missing or unreadable} {banklib: sky130_icary_sc_hsr__canarybank1: no MACRO sky130_icary_sc_hsr__canarybank1 in other.lef} {banklib: sky130_icary_sc_hsr__canarybank1: MACRO sky130_icary_sc_hsr__canarybank1 in nosize.lef has no SIZE <w> BY <h> with both above 0} {banklib: sky130_icary_sc_hsr__canarybank1: PIN CLK in nodir.lef has no DIRECTION INPUT|OUTPUT|INOUT or no USE SIGNAL|POWER|GROUND} {banklib: sky130_icary_sc_hsr__canarybank1: PIN CLK in noend.lef has no END CLK}}

test banklib-1.3 {cellinfo: the committed LEF's pins are the core's inputs and Q1..Q9 with the core's attributes, pg pins KAPWR/VPWR/VGND (no VPB/VNB in the bank); an extra, missing or mis-directed pin is refused} -body {
  set b [lindex $::t::bl::banks 0]
  set i [::icary::banklib::cellinfo $b [::icary::banklib::lefinfo $::t::bl::lef $b]]
  set r [list [dict keys [dict get $i pins]] [dict get $i power] [dict get $i pins CLK clock] [dict get $i pins SLEEP_B retention] \
      [dict get $i pins Q5 function] [dict get $i pins Q5 core] [::icary::banklib::outputs $i]]
  set pins {CLK INPUT SIGNAL D INPUT SIGNAL SLEEP_B INPUT SIGNAL X INPUT SIGNAL}
  foreach k {1 2 3 4 5 6 7 8 9} { lappend pins Q$k OUTPUT SIGNAL }
  lappend r [lindex [::t::bl::err {::icary::banklib::cellinfo $b [::icary::banklib::lefinfo [::t::bl::lef extra [::t::bl::leftext $b $pins]] $b]}] 1]
  set noq9 [lreplace [lrange $pins 0 end-3] 9 11]
  lappend r [lindex [::t::bl::err {::icary::banklib::cellinfo $b [::icary::banklib::lefinfo [::t::bl::lef noq9 [::t::bl::leftext $b $noq9]] $b]}] 1]
  lappend r [lindex [::t::bl::err {::icary::banklib::cellinfo $b [::icary::banklib::lefinfo [::t::bl::lef q1in [string map {"PIN Q1\n    DIRECTION OUTPUT" "PIN Q1\n    DIRECTION INPUT"} [::t::bl::leftext $b]]] $b]}] 1]
  lappend r [lindex [::t::bl::err {::icary::banklib::cellinfo $b [::icary::banklib::lefinfo [::t::bl::lef vdd [string map {"PIN VPWR" "PIN VDD" "END VPWR" "END VDD"} [::t::bl::leftext $b]]] $b]}] 1]
} -result {{CLK D SLEEP_B Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9} {KAPWR backup_power VPWR primary_power VGND primary_ground} true true IQ Q {Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9} {banklib: sky130_icary_sc_hsr__canarybank1: LEF signal pin X is neither an input of the core sky130_icary_sc_hsr__srdfxtp_1 nor one of Q1..Q9; allowed: CLK, D, SLEEP_B, Q1, Q2, Q3, Q4, Q5, Q6, Q7, Q8, Q9} {banklib: sky130_icary_sc_hsr__canarybank1: the LEF has no pin Q9 (a bank has the core's inputs and Q1..Q9)} {banklib: sky130_icary_sc_hsr__canarybank1: LEF pin Q1 is input; the core's Q is output} {banklib: sky130_icary_sc_hsr__canarybank1: LEF pin VDD (use power) is not a pg pin of the core sky130_icary_sc_hsr__srdfxtp_1; allowed: KAPWR, VPWR, VGND, VPB, VNB}}

test banklib-1.4 {storage and ports: the extraction's nine storage pairs in step order, its ports the LEF's pins; a missing pair, a pair of no step, or another port set is refused} -setup {
  ::t::need $::t::bl::rc
} -body {
  set b [lindex $::t::bl::banks 0]
  set st [::icary::banklib::storage $b $::t::bl::rc]
  set steps [dict keys [dict get [::icary::bank::get $b] steps]]
  set r [list [llength $st] [expr {[lmap s $st {regsub {_\d+$} $s ""}] eq $steps}]]
  set text [::icary::readfile $::t::bl::rc]
  set c7 [lindex $steps 6]
  set f1 [file join $::t::bl::tmp noqs.spice]
  ::icary::writefile $f1 [regsub -all "${c7}_(\\d+)\\.qs(?=\\s)" $text "${c7}_\\1.qx"]
  lappend r [string map [list $::t::bl::tmp/ ""] [lindex [::t::bl::err {::icary::banklib::storage $b $f1}] 1]]
  set f2 [file join $::t::bl::tmp extraqs.spice]
  ::icary::writefile $f2 "$text\nC999 stray.qs stray.qbs 1e-18\n"
  lappend r [string map [list $::t::bl::tmp/ ""] [lindex [::t::bl::err {::icary::banklib::storage $b $f2}] 1]]
  set net [::icary::char::subckt $::t::bl::rc $b]
  set lef [::icary::banklib::lefinfo $::t::bl::lef $b]
  lappend r [catch {::icary::banklib::ports $b $net $lef}]
  set ci [lsearch -exact [dict get $net ports] CLK]
  dict set net ports [lreplace [dict get $net ports] $ci $ci CLKX]
  lappend r [lindex [::t::bl::err {::icary::banklib::ports $b $net $lef}] 1]
} -match glob -result {9 1 {banklib: sky130_icary_sc_hsr__canarybank1: 0 storage nodes <inst>.qs of step sky130_icary_sc_hsr__srdfxtpc1b7_1 in noqs.spice (instances {}); expected 1} {banklib: sky130_icary_sc_hsr__canarybank1: extraqs.spice has 10 storage nodes <inst>.qs ({sky130_icary_sc_hsr__srdfxtpc1b2_1_0 * sky130_icary_sc_hsr__srdfxtpc1s4_1_0 stray}); the bank has 9 steps} 0 {banklib: sky130_icary_sc_hsr__canarybank1: the extraction's ports and the LEF's pins differ (extraction only: {CLKX}, LEF only: {CLK})}}

# ---------------------------------------------------------------- fan-out

test banklib-2.1 {fan: a one-Q text made nine-Q: per-Q lines once per output, names defined from per-Q ones become per-Q, shared lines once, the criterion ok the and of the outputs'} -body {
  set t "alter c_q = 1e-14\ntran 5e-11 3e-09\nmeas tran r1_d1 trig v(in_clk) val=0.9 rise=1 targ v(out_q) val=0.9 rise=1\nmeas tran r1_e1k integ i(vkap) from=0 to=1e-9\n"
  append t "echo \"RESULT r1_d1=\$&r1_d1\"\necho \"RESULT r1_e1k=\$&r1_e1k\"\nset sref_r = \"\$&r1_d1\"\ndestroy all\nlet dref_r = \$sref_r\n"
  append t "let tqa = 1e-09 + 1.1 * dref_r\nmeas tran qa find v(out_q) at=\$&tqa\nlet ok = (qa gt 0.9) and (qe gt 1.62)\nset okv = \"\$&ok\""
  lassign [::icary::banklib::fan $t {Q1 Q2}] f perq
  list [split $f \n] $perq [::icary::banklib::_expand {r1_d1 r1_e1k} $perq {Q1 Q2}]
} -result {{{alter c_q1 = 1e-14} {alter c_q2 = 1e-14} {tran 5e-11 3e-09} {meas tran r1_d1_q1 trig v(in_clk) val=0.9 rise=1 targ v(out_q1) val=0.9 rise=1} {meas tran r1_d1_q2 trig v(in_clk) val=0.9 rise=1 targ v(out_q2) val=0.9 rise=1} {meas tran r1_e1k integ i(vkap) from=0 to=1e-9} {echo "RESULT r1_d1_q1=$&r1_d1_q1"} {echo "RESULT r1_d1_q2=$&r1_d1_q2"} {echo "RESULT r1_e1k=$&r1_e1k"} {set sref_r_q1 = "$&r1_d1_q1"} {set sref_r_q2 = "$&r1_d1_q2"} {destroy all} {let dref_r_q1 = $sref_r_q1} {let dref_r_q2 = $sref_r_q2} {let tqa_q1 = 1e-09 + 1.1 * dref_r_q1} {let tqa_q2 = 1e-09 + 1.1 * dref_r_q2} {meas tran qa_q1 find v(out_q1) at=$&tqa_q1} {meas tran qa_q2 find v(out_q2) at=$&tqa_q2} {let ok_q1 = (qa_q1 gt 0.9) and (qe gt 1.62)} {let ok_q2 = (qa_q2 gt 0.9) and (qe gt 1.62)} {let ok = ok_q1 and ok_q2} {set okv = "$&ok"}} {out_q c_q r1_d1 sref_r dref_r tqa qa} {r1_d1_q1 r1_d1_q2 r1_e1k}}

test banklib-2.2 {fan: a combined name may only be defined by a let; a token inside a longer word is not renamed, a name defined from a per-Q token is} -body {
  list [::t::bl::err {::icary::banklib::fan "meas tran ok find v(out_q) at=1e-9" {Q1 Q2}}] \
       [lindex [::icary::banklib::fan "let r1_vq2 = 1\nlet x = out_qq + c_q" {Q1}] 0]
} -result {{1 {banklib::fan: "ok" is combined over the outputs but defined by "meas tran ok find v(out_q) at=1e-9"; only a let can be}} {let r1_vq2 = 1
let x_q1 = out_qq + c_q1}}

# the search criterion as ngspice runs it: a point passes only when every
# output passes -- the least passing value is the largest of the nine
# outputs' own; unequal outputs, each failing in turn (both orders)
test banklib-2.3 {the fanned criterion in ngspice: all nine pass -> 1; Q1 alone failing, Q9 alone failing (late, then not at the rail) -> 0} -body {
  set pins [lmap k {1 2 3 4 5 6 7 8 9} {set _ Q$k}]
  set body "let ok = (qa gt 0.9) and (qe gt 1.62)\nset okv = \"\$&ok\"\n"
  set d "* banklib.test criterion\nr1 1 0 1k\nv1 1 0 1\n.control\nop\n"
  set n 0
  foreach {case qa qe} {all {1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0} {1.7 1.7 1.7 1.7 1.7 1.7 1.7 1.7 1.7}
                        q1late {0.5 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0} {1.7 1.7 1.7 1.7 1.7 1.7 1.7 1.7 1.7}
                        q9late {1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 0.5} {1.7 1.7 1.7 1.7 1.7 1.7 1.7 1.7 1.7}
                        q1rail {1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0} {1.5 1.7 1.7 1.7 1.7 1.7 1.7 1.7 1.7}
                        q9rail {1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0} {1.7 1.7 1.7 1.7 1.7 1.7 1.7 1.7 1.5}} {
    set t ""
    foreach p $pins a $qa e $qe { append t "let qa_[string tolower $p] = $a\nlet qe_[string tolower $p] = $e\n" }
    append d $t [lindex [::icary::banklib::fan $body $pins {out_q c_q qa qe}] 0] "echo \"RESULT $case=\$okv\"\n"
  }
  append d ".endc\n.end\n"
  set f [file join $::t::bl::tmp criterion.sp]
  ::icary::writefile $f $d
  set r [::icary::tools::ngspice $f {all q1late q9late q1rail q9rail}]
  lmap c {all q1late q9late q1rail q9rail} {expr {int([dict get $r $c])}}
} -result {1 0 0 0 0}

test banklib-2.4 {plan: the characteriser's deck for nine outputs: nine .ic pairs, nine loads, the grid, reference, capacitance and four searches; a committed answer tried first} -setup {
  ::t::need $::t::bl::rc
} -body {
  set b [lindex $::t::bl::banks 0]
  set info [::icary::banklib::cellinfo $b [::icary::banklib::lefinfo $::t::bl::lef $b]]
  set p [::icary::banklib::plan $b tt_025C_1v80 $::t::bl::rc $info {setup_rise -0.0625}]
  set d [dict get $p deck]
  lassign [::icary::banklib::grid $b] s l
  list [regexp -all {v\(x1\.\S+\.qs\)=} [lindex [regexp -inline -line {^\.ic .*$} $d] 0]] \
       [regexp -all -line {^c_q[1-9] out_q[1-9] 0 } $d] \
       [llength [lsearch -all [lmap r [dict get $p runs] {dict get $r kind}] ffarc]] [expr {[llength $s] * [llength $l] + 1}] \
       [lmap r [dict get $p runs] {expr {[dict get $r kind] eq "bisect" ? [dict get $r what] : [continue]}}] \
       [regexp -all -line {^let ok = ok_q1 and ok_q2 and ok_q3 and ok_q4 and ok_q5 and ok_q6 and ok_q7 and ok_q8 and ok_q9$} $d] \
       [regexp -all {the committed answer} $d] [regexp -all -line {^\.option .*klu} $d] \
       [llength [lsearch -all -glob [dict get $p required] r1_d1_q*]]
} -result {9 9 5 5 {setup_rise setup_fall hold_rise hold_fall} 6 1 1 9}

# ---------------------------------------------------------------- reduction and writer

test banklib-3.1 {reduce and result on made-up RESULT values: each Q's own delays in its tables, the searches' values, capacitance = mean of rise and fall; a missing RESULT, an unsettled Q or a missing grid point is an error naming it} -setup {
  ::t::need $::t::bl::rc
} -body {
  set b [lindex $::t::bl::banks 0]
  set k tt_025C_1v80
  set info [::icary::banklib::cellinfo $b [::icary::banklib::lefinfo $::t::bl::lef $b]]
  set p [::icary::banklib::plan $b $k $::t::bl::rc $info]
  set vdd [dict get [::icary::char::corner $k] vdd]
  set raw {}
  foreach n [dict get $p required] {
    set v 1e-10
    if {[regexp {_d1_q(\d)$} $n -> q]} { set v [expr {$q * 1e-10}] }
    if {[regexp {_d2_q(\d)$} $n -> q]} { set v [expr {$q * 2e-10}] }
    if {[regexp {_v[02]_q\d$} $n] || [regexp {_vq_q\d$} $n]} { set v 0 }
    if {[regexp {_v1_q\d$} $n]} { set v $vdd }
    if {[regexp {_(clk|d|sleep_b)_qa$} $n]} { set v -1.8e-13 }
    if {[regexp {_(clk|d|sleep_b)_qb$} $n]} { set v 1.62e-13 }
    if {[regexp {_val$} $n]} { set v 2.5e-11 }
    if {[regexp {_n(pass|fail)$} $n]} { set v 1 }
    dict set raw $n $v
  }
  lassign [::icary::banklib::grid $b] sl ld
  set res [::icary::banklib::result $b $k $info [::icary::banklib::reduce $p $raw $k] $sl $ld]
  set a3 [lindex [dict get $res arcs] 2]
  set r [list [dict get $a3 to] [dict get $a3 tables cell_rise] [dict get $a3 tables cell_fall] [dict get $res constraints] \
      [format %.4f [dict get $res pins D cap]] [format %.4f [dict get $res pins CLK rise_cap]]]
  set first [lindex [lsearch -all -inline -glob [dict get $p required] r*_d1_q9] 0]
  lappend r [lindex [::t::bl::err {::icary::banklib::reduce $p [dict remove $raw $first] $k}] 1]
  set v1 [lindex [lsearch -all -inline -glob [dict get $p required] r1_v1_q7] 0]
  lappend r [lindex [::t::bl::err {::icary::banklib::reduce $p [dict replace $raw $v1 0.5] $k}] 1]
  set meas [lrange [::icary::banklib::reduce $p $raw $k] 1 end]
  lappend r [lindex [::t::bl::err {::icary::banklib::result $b $k $info $meas $sl $ld}] 1]
} -result {Q3 {{0.3 0.3} {0.3 0.3}} {{0.6 0.6} {0.6 0.6}} {setup_rise 0.025 setup_fall 0.025 hold_rise 0.025 hold_fall 0.025} 0.0950 0.1000 {banklib: the ngspice run gave no RESULT r1_d1_q9} {char: sky130_icary_sc_hsr__canarybank1 tt_025C_1v80 run r1 (CLK slew 0.01 ns, load 0.0005 pF): Q = 0.5000 V at check v1, expected 1.80 V; raise config settle or seq base (output Q7)} {banklib: sky130_icary_sc_hsr__canarybank1 tt_025C_1v80: no CLK->Q1 cell_rise at slew 0.01 ns, load 0.0005 pF}}

test banklib-3.2 {the writer on made-up inputs: the library named after the bank and corner, the corner's header, one cell with area, unique footprint, dont_use, ff, pg pins, the pins' capacitances and related pins as srdfxtp_1, each Qk its own table values, D setup/hold} -body {
  set b [lindex $::t::bl::banks 0]
  set k ss_100C_1v60
  lassign [::t::bl::madeup $b $k] res info
  set t [::icary::banklib::liberty $res $info]
  set tree [::icary::char::parse $t]
  set c [dict get [::icary::char::corner $k] vdd]
  set cg [::icary::char::cellgroup $tree $b]
  set ch [::icary::char::cellgroup [::icary::char::parse [::icary::readfile [file join $::t::root lib sky130_icary_sc_hsr__$k.lib]]] sky130_icary_sc_hsr__srdfxtp_1]
  set rel {}
  foreach p {CLK D SLEEP_B} {
    set pa [lindex [::icary::char::groups $cg pin $p] 0]
    set pb [lindex [::icary::char::groups $ch pin $p] 0]
    lappend rel [expr {[::icary::char::attr $pa related_power_pin] eq [::icary::char::attr $pb related_power_pin] && [::icary::char::attr $pa related_ground_pin] eq [::icary::char::attr $pb related_ground_pin]}]
  }
  set q9 [::icary::char::lookup $cg Q9 CLK cell_rise]
  set q2 [::icary::char::lookup $cg Q2 CLK fall_transition]
  set d [lindex [::icary::char::groups $cg pin D] 0]
  set cons [lmap tg [::icary::char::groups $d timing] {list [::icary::char::attr $tg timing_type] [lindex [::icary::char::attr [lindex [::icary::char::groups $tg rise_constraint] 0] values] 0] [lindex [::icary::char::attr [lindex [::icary::char::groups $tg fall_constraint] 0] values] 0]}]
  list [lindex [dict get $tree args] 0] [::icary::char::attr $tree nom_voltage] [::icary::char::attr $tree nom_temperature] \
      [llength [::icary::char::groups $tree cell]] [::icary::char::attr $cg area] [::icary::char::attr $cg cell_footprint] [::icary::char::attr $cg dont_use] \
      [lmap g [::icary::char::groups $cg pg_pin] {list [lindex [dict get $g args] 0] [::icary::char::attr $g pg_type]}] \
      [::icary::char::attr [lindex [::icary::char::groups $cg ff] 0] next_state] $rel \
      [::icary::char::attr [lindex [::icary::char::groups $cg pin CLK] 0] capacitance] [lindex $q9 2] [lindex $q2 2] $cons \
      [llength [lmap p [::icary::char::groups $cg pin Q*] {expr {[::icary::char::attr $p function] eq "(IQ)" ? 1 : [continue]}}]] \
      [regexp {(^|[\s(])/[A-Za-z]} $t]
} -result {sky130_icary_sc_hsr__canarybank1__ss_100C_1v60 1.6 100 1 34.965 sky130_icary_sc_hsr__canarybank1 true {{KAPWR backup_power} {VPWR primary_power} {VGND primary_ground}} D {1 1 1} 0.061 {{1.91 1.92} {1.93 1.94}} {{0.421 0.422} {0.423 0.424}} {{setup_rising -0.0625 0.0375} {hold_rising 0.1 0.025}} 9 0}

test banklib-3.3 {the writer's made-up file is read by OpenSTA (one cell, report_lib_cell) and yosys without an error or a warning; a file OpenSTA refuses is reported, a missing sta is an error} -body {
  set b [lindex $::t::bl::banks 1]
  lassign [::t::bl::madeup $b tt_025C_1v80] res info
  set t [::icary::banklib::liberty $res $info]
  set f [file join $::t::bl::tmp ${b}__tt_025C_1v80.lib]
  ::icary::writefile $f $t
  set s [::icary::banklib::sta $f $b $::t::bl::tmp]
  set y [::icary::banklib::yosys $f $::t::bl::tmp]
  set g [file join $::t::bl::tmp broken.lib]
  ::icary::writefile $g [string range $t 0 end-3]
  set s2 [::icary::banklib::sta $g $b $::t::bl::tmp]
  set path $::env(PATH)
  try {
    set ::env(PATH) [file join $::t::bl::tmp nobin]
    set e [::t::bl::err {::icary::banklib::sta $f $b $::t::bl::tmp}]
  } finally {
    set ::env(PATH) $path
  }
  list [dict get $s rc] [dict get $s cells] [dict get $s report] [llength [dict get $s errors]] [llength [dict get $s warnings]] \
       [dict get $y rc] [dict get $y cells] [llength [dict get $y errors]] [llength [dict get $y warnings]] \
       [expr {[dict get $s2 rc] != 0 && [llength [dict get $s2 errors]] > 0}] [lindex $e 0] [string match {*cannot run sta*} [lindex $e 1]]
} -result {0 1 1 0 0 0 1 0 0 1 1 1}

# ---------------------------------------------------------------- the committed files

test banklib-4.1 {the committed files: both banks at every corner, each one cell named as its file, the corner's header, the LEF's area, nine CLK->Qk arcs of four tables, D setup and hold, no absolute path} -body {
  set out {}
  foreach b $::t::bl::banks {
    set lef [::icary::banklib::lefinfo [file join $::t::root lef $b.lef] $b]
    set area [::icary::char::_n [expr {round([dict get $lef width] * [dict get $lef height] * 1e4) / 1e4}]]
    foreach k $::t::bl::corners {
      set f [file join $::t::root lib ${b}__$k.lib]
      if {![file readable $f]} { lappend out "$f missing"; continue }
      set t [::icary::readfile $f]
      set tree [::icary::char::parse $t]
      set cg [::icary::char::cellgroup $tree $b]
      set arcs 0
      foreach q [::icary::bank::qpins] {
        foreach tab {cell_rise cell_fall rise_transition fall_transition} { if {![catch {::icary::char::lookup $cg $q CLK $tab}]} { incr arcs } }
      }
      set d [lindex [::icary::char::groups $cg pin D] 0]
      set types [lmap tg [::icary::char::groups $d timing] {::icary::char::attr $tg timing_type}]
      set ok [expr {[lindex [dict get $tree args] 0] eq "${b}__$k" && [llength [::icary::char::groups $tree cell]] == 1 \
          && [::icary::char::attr $tree nom_voltage] == [dict get [::icary::char::corner $k] vdd] \
          && [::icary::char::attr $tree nom_temperature] == [dict get [::icary::char::corner $k] temp] \
          && [::icary::char::attr $cg area] eq $area && $arcs == 36 && $types eq {setup_rising hold_rising} \
          && ![regexp {(^|[\s(\"])/[A-Za-z]} $t]}]
      if {!$ok} { lappend out "[file tail $f]: name [lindex [dict get $tree args] 0] area [::icary::char::attr $cg area] (LEF $area) arcs $arcs D $types" }
    }
  }
  set out
} -result {}

test banklib-4.2 {the committed files' physics: positive capacitances and transitions, delays grow with the load and ss_n40C is slower than ff_n40C, setup + hold windows positive} -body {
  set out {}
  foreach b $::t::bl::banks {
    set cf [::icary::char::cellgroup [::icary::char::parse [::icary::readfile [file join $::t::root lib ${b}__ff_n40C_1v95.lib]]] $b]
    set cs [::icary::char::cellgroup [::icary::char::parse [::icary::readfile [file join $::t::root lib ${b}__ss_n40C_1v60.lib]]] $b]
    foreach p {CLK D SLEEP_B} { if {[::icary::char::attr [lindex [::icary::char::groups $cs pin $p] 0] capacitance] <= 0} { lappend out "$b $p cap" } }
    foreach q [::icary::bank::qpins] {
      foreach tab {cell_rise cell_fall} {
        lassign [::icary::char::lookup $cs $q CLK $tab] i1 i2 rows
        lassign [::icary::char::lookup $cf $q CLK $tab] - - frows
        foreach row $rows frow $frows {
          if {!([lindex $row end] > [lindex $row 0])} { lappend out "$b $q $tab not growing with load" }
          foreach v $row w $frow { if {!($v > $w)} { lappend out "$b $q $tab ss $v not above ff $w" } }
        }
      }
    }
    set d [lindex [::icary::char::groups $cs pin D] 0]
    lassign [::icary::char::groups $d timing] su ho
    foreach e {rise fall} {
      set s [lindex [::icary::char::attr [lindex [::icary::char::groups $su ${e}_constraint] 0] values] 0]
      set h [lindex [::icary::char::attr [lindex [::icary::char::groups $ho ${e}_constraint] 0] values] 0]
      if {!($s + $h > 0)} { lappend out "$b $e setup $s + hold $h" }
    }
  }
  set out
} -result {}

test banklib-4.3 {damaged copies of a committed file fail the comparison (a delay halved, pin D missing); the file itself passes; a missing regeneration fails naming the file} -body {
  set b [lindex $::t::bl::banks 0]
  set f [file join $::t::root lib ${b}__tt_025C_1v80.lib]
  set t [::icary::readfile $f]
  set h [::icary::banklib::halve $t]
  set n [::icary::banklib::droppin $t D]
  set c0 [::icary::banklib::compare $t $t]
  set c1 [::icary::banklib::compare $h $t]
  set c2 [::icary::banklib::compare $n $t]
  set hf [file join $::t::bl::tmp halved.lib]
  ::icary::writefile $hf $h
  set k1 [::icary::banklib::check $f $hf $b $::t::bl::tmp]
  set k2 [::icary::banklib::check $f [file join $::t::bl::tmp none.lib] $b $::t::bl::tmp]
  list [dict get $c0 same] [dict get $c1 same] [string match {numbers differ*} [dict get $c1 why]] \
       [dict get $c2 same] [string match {structure differs*} [dict get $c2 why]] [expr {[string length $t] - [string length $n] > 0}] \
       [dict get $k1 ok] [string match "$f: differs from its regeneration $hf: numbers differ*" [lindex [dict get $k1 why] 0]] \
       [dict get $k2 ok] [dict get $k2 why]
} -result [list 1 0 1 0 1 1 0 1 0 [list "[file join $::t::bl::tmp none.lib]: the regenerated file is missing"]]

test banklib-4.4a {libcheck: a damaged committed file (a delay halved) and a missing one each fail, naming the file; the others pass; a file not named <bank>__<corner>.lib is an error} -setup {
  ::t::need build/reports/bank/banklib.txt
} -body {
  set b [lindex $::t::bl::banks 0]
  set d [file join $::t::bl::tmp committed]
  file mkdir $d
  set specs {}
  foreach k {tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95} {
    set c [file join $d ${b}__$k.lib]
    set t [::icary::readfile [file join $::t::root lib ${b}__$k.lib]]
    if {$k eq "ss_100C_1v60"} { set t [::icary::banklib::halve $t] }
    if {$k ne "ff_n40C_1v95"} { ::icary::writefile $c $t } else { file delete $c }
    lappend specs $c:[file join $::t::B bank lib ${b}__$k.lib]
  }
  lassign [::icary::banklib::libcheck [file join $::t::bl::tmp rep.txt] $specs] ok text
  list $ok [regexp -all -line {^file \S+ pass } $text] [regexp -all -line {^file \S+ FAIL} $text] \
      [regexp -line "^  FAIL [file join $d ${b}__ss_100C_1v60.lib]: differs from its regeneration .*numbers differ" $text] \
      [regexp -line "^  FAIL [file join $d ${b}__ff_n40C_1v95.lib]: the committed file is missing$" $text] \
      [regexp -all -line {^mutant .* (compare_caught 1|sta_caught 1 yosys_caught 1)} $text] \
      [lindex [::t::bl::err {::icary::banklib::libcheck [file join $::t::bl::tmp rep.txt] [list [file join $d other.lib]:[file join $d other.lib]]}] 0]
} -result {0 1 2 1 1 3 1}

test banklib-4.4 {make bank-libcheck: every committed file equals its regeneration at char/config.tcl compare_tolerance, OpenSTA and yosys read it without an error or a warning; the damaged copies are caught} -setup {
  ::t::need build/reports/bank/banklib.txt
} -body {
  set f [file join $::t::B reports bank banklib.txt]
  set r [::t::report $f]
  set t [::icary::readfile $f]
  list [dict get $r verdict] [dict get $r files] [dict get $r tolerance] \
       [regexp -all -line {^file \S+ pass sta errors 0 warnings 0 cells 1 report_lib_cell 1 yosys errors 0 warnings 0 cells 1 equal 1 } $t] \
       [regexp -all -line {^mutant (halved|nopin) \S+ compare_caught 1 } $t] [regexp -all -line {^mutant syntax \S+ sta_caught 1 yosys_caught 1$} $t]
} -result [list pass [expr {2 * [llength $::t::bl::corners]}] [::icary::char::config compare_tolerance] [expr {2 * [llength $::t::bl::corners]}] 2 1]

::t::finish
