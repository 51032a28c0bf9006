# domain.test -- make domain (issue 20; mk/domain.mk, scripts/domain.tcl,
# tcl/icary/domain.tcl): the computations at their edges (header choice,
# floorplan, always-on buffer trees, the wrapper and its SDC, the command's
# parameters), every bad input refused by the command itself with a clear
# error and no summary left behind, and the two designs make test routes
# (c432 and addcmp32): their summaries, committed reports and how the
# headers follow the switching current.
# Run: tclsh tests/domain.test
source [file join [file dirname [file normalize [info script]]] lib testlib.tcl]
source [file join $::t::root tcl icary spec.tcl]

namespace eval ::dt {
  variable D [file join $::t::B domain]
  variable tmp [file join $::t::B tmp domain]
  variable lib sky130_icary_sc_hsr
  variable S [::icary::spec::signoff]
  file delete -force $tmp
  file mkdir $tmp
  proc err {script} { list [catch {uplevel 1 $script} m] $m }
  # the header table of reports/headers.txt at tt, as the sizing reads it
  variable ron [::icary::domain::headerron [::icary::readfile [file join $::t::root reports headers.txt]] tt_025C_1v80]
  proc g {h} { variable ron; expr {1.0 / [dict get $ron $h ron]} }
  proc choose {current} {
    variable ron
    ::icary::domain::headers [dict create current $current drop 0.09 ron $ron]
  }
  # the always-on buffers and our pin capacitances from the tt Liberty
  variable lt [::icary::readfile [file join $::t::root lib ${lib}__tt_025C_1v80.lib]]
  variable bufs {}
  foreach c {bufkapwr_2 bufkapwr_4 bufkapwr_8} {
    set pd [dict get [::icary::domain::libcell $lt ${lib}__$c] pins]
    dict set bufs $c [dict create in [dict get $pd A cap] maxcap [dict get $pd X maxcap]]
  }
  proc loads {n cap} { set l {}; for {set i 0} {$i < $n} {incr i} { lappend l [list u_l$i SLEEP $cap] }; return $l }
  proc tree {loads {fanout 16}} {
    variable bufs
    ::icary::domain::tree [dict create base s inst u_a port sleep loads $loads bufs $bufs fanout $fanout wire 0.004]
  }
  variable plan0 {area 1000 fixed 100 util 45 site 0.48 row 3.33 offset 10 pitch 40 max 250 mx 5.28 my 6.66}
}
namespace path ::dt

# ------------------------------------------------------------------ ports
test domain-1.1 {ports: yosys portlist lines, vectors and one-bit ports; bits msb first, [0:0] scalar} -body {
  set p [::icary::domain::ports "module m\ninput \[3:0\] a\ninput \[0:0\] c\noutput \[1:2\] y\n"]
  list $p [join [::icary::domain::bits [lindex $p 0]]] [::icary::domain::bits [lindex $p 1]] [join [::icary::domain::bits [lindex $p 2]]]
} -result {{{input a 3 0} {input c 0 0} {output y 1 2}} {a[3] a[2] a[1] a[0]} c {y[1] y[2]}}
test domain-1.2 {ports: an inout, a port named like a domain port or supply, an unread line: errors naming them} -body {
  list [err { ::icary::domain::ports "module m\ninout \[0:0\] io\n" }] \
       [err { ::icary::domain::ports "module m\ninput \[0:0\] sleep\n" }] \
       [err { ::icary::domain::ports "module m\ninput a b\n" }]
} -match glob -result {{1 {*port io is inout*}} {1 {*port sleep of m clashes*}} {1 {*cannot read the port line "input a b"*}}}

# ------------------------------------------------------------------ headers
test domain-2.1 {headerron: each header's W and Ron at tt from reports/headers.txt, kOhm read as 1000 Ohm} -body {
  list [lsort [dict keys $::dt::ron]] [expr {[dict get $::dt::ron hvthdr_4 ron] > 1000}] \
       [expr {[dict get $::dt::ron hvthdr_16 ron] < [dict get $::dt::ron hvthdr_8 ron]}]
} -result {{hvthdr_16 hvthdr_4 hvthdr_8} 1 1}
test domain-2.2 {headers: exactly two hvthdr_16 of conductance: two; a hair more: a third header, the smallest that covers the rest} -body {
  set i2 [expr {2 * [g hvthdr_16] * 0.09}]
  list [dict get [choose $i2] cells] [dict get [choose [expr {$i2 * 1.0001}]] cells]
} -result {{hvthdr_16 hvthdr_16} {hvthdr_16 hvthdr_16 hvthdr_4}}
test domain-2.3 {headers: a rest just past an hvthdr_4 takes an hvthdr_8 (one cell, not two hvthdr_4 of the same width); just past an hvthdr_8, two hvthdr_4 (smaller headers carry a lower Ron x W: 8.96 um, not 13.44)} -body {
  set a [expr {([g hvthdr_16] + [g hvthdr_4] * 1.001) * 0.09}]
  set b [expr {([g hvthdr_16] + [g hvthdr_8] * 1.001) * 0.09}]
  list [dict get [choose $a] cells] [dict get [choose $b] cells] [expr {2 * [g hvthdr_4] > [g hvthdr_8]}]
} -result {{hvthdr_16 hvthdr_8} {hvthdr_16 hvthdr_4 hvthdr_4} 1}
test domain-2.3b {headers: least width, then fewest cells: just under three hvthdr_4 of conductance, three hvthdr_4 (13.44 um); just past, one hvthdr_16 (17.92 um, as wide as every other cover, fewer cells)} -body {
  set g3 [expr {3 * [g hvthdr_4]}]
  set hu [choose [expr {([g hvthdr_16] + $g3 * 0.999) * 0.09}]]
  set ho [choose [expr {([g hvthdr_16] + $g3 * 1.001) * 0.09}]]
  list [dict get $hu cells] [dict get $ho cells] [expr {[dict get $hu w_placed] < [dict get $ho w_placed]}]
} -result {{hvthdr_16 hvthdr_4 hvthdr_4 hvthdr_4} {hvthdr_16 hvthdr_16} 1}
test domain-2.3c {_cover: the same rest in both orders of the header table gives the same cells} -body {
  set rest [expr {[g hvthdr_8] + [g hvthdr_4] * 0.5}]
  set r1 [::icary::domain::_cover $rest $::dt::ron]
  set rev [dict create]
  foreach k [lreverse [dict keys $::dt::ron]] { dict set rev $k [dict get $::dt::ron $k] }
  set r2 [::icary::domain::_cover $rest $rev]
  list $r1 [expr {$r1 eq $r2}]
} -result {{hvthdr_8 hvthdr_4} 1}
test domain-2.4 {headers: no current still gets one header; the placed drop is within the target on both sides of a step} -body {
  set r [list [dict get [choose 0] cells]]
  foreach i {1e-4 3.1e-4 5e-4 1e-3 2.2e-3} {
    set h [choose $i]
    lappend r [expr {[dict get $h drop_placed] <= 0.09 + 1e-12 && [dict get $h g_placed] >= [dict get $h g_needed] - 1e-12}]
  }
  set r
} -result {hvthdr_4 1 1 1 1 1}
test domain-2.5 {headers: more current, never less width (in either order of two currents)} -body {
  set a [dict get [choose 4e-4] w_placed]; set b [dict get [choose 9e-4] w_placed]
  list [expr {$b > $a}] [expr {[dict get [choose 9e-4] w_placed] > [dict get [choose 4e-4] w_placed]}]
} -result {1 1}

# ------------------------------------------------------------------ plan
test domain-3.1 {plan: width a whole number of tap columns (10 + 40k + 20 sites), rows enough for the area} -body {
  set p [::icary::domain::plan $::dt::plan0]
  set need [expr {1000 * 100 / 45.0 + 100}]
  list [expr {([dict get $p sites] - 30) % 40}] [expr {[dict get $p rows] * 3.33 * [dict get $p sites] * 0.48 >= $need}] \
       [expr {([dict get $p rows] - 1) * 3.33 * [dict get $p sites] * 0.48 < $need}] [dict get $p die_area]
} -result {0 1 1 {0 0 63.36 59.94}}
test domain-3.2 {plan: a core just past the largest side is refused naming the spec's limit; just inside passes} -body {
  # 2000 um2 at 45 %: a 72.00 x 63.27 um core (150 sites, 19 rows)
  set p [dict merge $::dt::plan0 {area 2000 fixed 0}]
  set inside [::icary::domain::plan [dict merge $p {max 72.00}]]
  list [dict get $inside core] [err { ::icary::domain::plan [dict merge $p {max 71.99}] }]
} -match glob -result {{72.00 63.27} {1 {make domain: the design is too large: *72.0 x 63.3 um; the largest core side allowed is 71.99 um (spec/signoff.tcl domain max_core_um)}}}
test domain-3.3 {plan: a larger design, a larger die (both orders)} -body {
  set a [::icary::domain::plan [dict merge $::dt::plan0 {area 1000}]]
  set b [::icary::domain::plan [dict merge $::dt::plan0 {area 4000}]]
  list [expr {[lindex [dict get $b core] 0] * [lindex [dict get $b core] 1] > [lindex [dict get $a core] 0] * [lindex [dict get $a core] 1]}] \
       [expr {[dict get $b rows] >= [dict get $a rows]}]
} -result {1 1}

test domain-3.4 {plan: a band of macros (the canary banks): the core at least its width, its rows on top of the cells' rows, two taps a band row} -body {
  set a [::icary::domain::plan $::dt::plan0]
  set b [::icary::domain::plan [dict merge $::dt::plan0 {bandw 462 bandrows 8}]]
  set c [::icary::domain::plan [dict merge $::dt::plan0 {bandw 471 bandrows 8}]]
  list [dict get $a sites] [dict get $b sites] [dict get $c sites] [expr {[dict get $b rows] - 8 >= 2}] \
       [expr {[dict get $b taps] == [dict get $b rows] * [dict get $b columns] - 8 * ([dict get $b columns] - 2)}] \
       [expr {[dict get $b rows] * [dict get $b sites] * 0.48 * 3.33 - 8 * [dict get $b sites] * 0.48 * 3.33 >= 1000 * 100 / 45.0 + 100}]
} -result {110 470 510 1 1 1}

# ------------------------------------------------------------------ trees
test domain-4.1 {tree: 16 loads of 3 fF, one bufkapwr_2 from the port; 17 loads, two group buffers and a root} -body {
  set a [tree [loads 16 0.003]]
  set b [tree [loads 17 0.003]]
  list [lmap t $a { lrange $t 0 3 }] [llength $b] [lmap t $b { lindex $t 1 }] [lindex $b end 2] \
       [lmap t [lrange $b 0 1] { lindex $t 2 }] [lmap t $b { llength [lindex $t 4] }]
} -result {{{bufkapwr_2 u_a sleep s}} 3 {u_a_0 u_a_1 u_a_r} sleep {s_r s_r} {8 9 2}}
test domain-4.2 {tree: the smallest buffer whose max_capacitance holds the loads; just past the largest's, split} -body {
  set m2 [dict get $::dt::bufs bufkapwr_2 maxcap]
  set m8 [dict get $::dt::bufs bufkapwr_8 maxcap]
  # 10 loads: each (cap + 4 fF wire) just under / just over a buffer's limit
  set under2 [expr {$m2 / 10.0 - 0.004 - 1e-6}]
  set over2  [expr {$m2 / 10.0 - 0.004 + 1e-6}]
  set over8  [expr {$m8 / 10.0 - 0.004 + 1e-6}]
  list [lindex [tree [loads 10 $under2]] 0 0] [lindex [tree [loads 10 $over2]] 0 0] [llength [tree [loads 10 $over8]]]
} -result {bufkapwr_2 bufkapwr_4 3}
test domain-4.3 {tree: 300 loads, a fan-out of 16 at every level (two levels of groups)} -body {
  set t [tree [loads 300 0.003]]
  set worst 0
  foreach b $t { set worst [expr {max($worst, [llength [lindex $b 4]])}] }
  set fed [dict create]
  foreach b $t { foreach l [lindex $b 4] { dict set fed [lindex $l 0] 1 } }
  # every load and every buffer but the root is fed once; the root alone hangs from the port
  list [expr {$worst <= 16}] [expr {[dict size $fed] == 300 + [llength $t] - 1}] [llength [lsearch -all -index 2 $t sleep]] \
      [expr {[llength $t] > 1 + 300 / 16}]
} -result {1 1 1 1}
test domain-4.4 {tree: one load no buffer can drive is an error naming it} -body {
  err { tree [loads 1 2.0] }
} -match glob -result {1 {*no always-on buffer drives the load u_l0 SLEEP 2.0*}}

test domain-4.5 {loadlimit: the worse of rise and fall (either order), interpolated in the load and in the input slew; 0 below the first load, the last load above the last} -body {
  set a {index_1 {0.01 1.0} index_2 {0.0 0.1 0.2} rise {{0.1 0.5 0.9} {0.1 0.5 0.9}} fall {{0.05 0.3 0.6} {0.05 0.3 0.6}}}
  set b [dict merge $a [list rise [dict get $a fall] fall [dict get $a rise]]]
  set s {index_1 {0.0 1.0} index_2 {0.0 0.1 0.2} rise {{0.1 0.5 0.9} {0.3 0.7 1.1}} fall {{0 0 0} {0 0 0}}}
  list [format %.4f [::icary::libtable::loadlimit $a 0.5 0.7]] [format %.4f [::icary::libtable::loadlimit $b 0.5 0.7]] \
       [format %.4f [::icary::libtable::loadlimit $s 0.5 0.8]] [format %.4f [::icary::libtable::loadlimit $s 0.0 0.8]] \
       [::icary::libtable::loadlimit $a 0.5 0.09] [::icary::libtable::loadlimit $a 0.5 0.95]
} -result {0.1500 0.1500 0.1500 0.1750 0.0 0.2}
test domain-4.6 {libtrans: an output's transition tables from the committed Liberty (5 x 5); a pin the cell lacks is an error naming it; the buffers' limits at the SDC's 1.0 ns grow with the drive} -body {
  set tb [::icary::domain::libtrans $::dt::lt ${::dt::lib}__bufkapwr_2 X]
  set lims [lmap c {bufkapwr_2 bufkapwr_4 bufkapwr_8} { ::icary::libtable::loadlimit [::icary::domain::libtrans $::dt::lt ${::dt::lib}__$c X] 1.0 1.0 }]
  list [llength [dict get $tb index_1]] [llength [dict get $tb rise]] [llength [lindex [dict get $tb fall] 0]] \
       [lindex [err { ::icary::domain::libtrans $::dt::lt ${::dt::lib}__bufkapwr_2 Y }] 1] \
       [expr {[lindex $lims 0] < [lindex $lims 1] && [lindex $lims 1] < [lindex $lims 2]}] \
       [expr {[lindex $lims 0] < [dict get $::dt::bufs bufkapwr_2 maxcap]}]
} -result {5 5 5 {domain: sky130_icary_sc_hsr__bufkapwr_2 has no pin Y in the Liberty} 1 1}
test domain-4.7 {tree with the load limits: twelve hvthdr_16 gates (the hidden design of issue 47) need a bufkapwr_4; loads just under bufkapwr_2's limit keep it, just over take bufkapwr_4} -body {
  set lb [dict create]
  foreach c {bufkapwr_2 bufkapwr_4 bufkapwr_8} {
    dict set lb $c [dict create in [dict get $::dt::bufs $c in] maxcap [::icary::libtable::loadlimit [::icary::domain::libtrans $::dt::lt ${::dt::lib}__$c X] 1.0 1.0]]
  }
  set l2 [dict get $lb bufkapwr_2 maxcap]
  set t12 [::icary::domain::tree [dict create base s inst u_a port sleep loads [loads 12 0.0203] bufs $lb fanout 16 wire 0.004]]
  set under [::icary::domain::tree [dict create base s inst u_a port sleep loads [loads 10 [expr {$l2 / 10.0 - 0.004 - 1e-6}]] bufs $lb fanout 16 wire 0.004]]
  set over  [::icary::domain::tree [dict create base s inst u_a port sleep loads [loads 10 [expr {$l2 / 10.0 - 0.004 + 1e-6}]] bufs $lb fanout 16 wire 0.004]]
  list [lindex $t12 0 0] [lindex $under 0 0] [lindex $over 0 0]
} -result {bufkapwr_4 bufkapwr_2 bufkapwr_4}

# ------------------------------------------------------------------ wrapper and SDC
proc ::dt::caps {} {
  variable lt
  variable lib
  set caps {}
  foreach c {hvthdr_4 hvthdr_8 hvthdr_16 iso0n_1 iso1p_1} {
    dict for {pn pd} [dict get [::icary::domain::libcell $lt ${lib}__$c] pins] {
      if {[dict exists $pd cap]} { dict set caps $c $pn [dict get $pd cap] }
    }
  }
  return $caps
}
set ::dt::ports {{input a 3 0} {input b 0 0} {output y 3 0} {output z 0 0}}
set ::dt::inst [::icary::domain::instances [dict create ports $::dt::ports clamp1 {y[2] z} headers {hvthdr_16 hvthdr_8} \
    caps [::dt::caps] bufs $::dt::bufs fanout 16 wire 0.004]]
test domain-5.1 {instances: every output bit clamped, to 1 where CLAMP1 says; the headers; one buffer per control net} -body {
  lsort [dict keys $::dt::inst]
} -result {u_aon_hdr u_aon_iso0 u_aon_iso1 u_hdr_00 u_hdr_01 u_iso0_y_0 u_iso0_y_1 u_iso0_y_3 u_iso1_y_2 u_iso1_z}
test domain-5.2 {instances: a CLAMP1 name that is no output bit is an error listing the outputs} -body {
  err { ::icary::domain::instances [dict create ports $::dt::ports clamp1 {w} headers hvthdr_4 caps [::dt::caps] bufs $::dt::bufs fanout 16 wire 0.004] }
} -match regexp -result {^1 \{make domain: CLAMP1 names w, which is not an output bit .*y\[3\] y\[2\] y\[1\] y\[0\] z}
test domain-5.3 {wrapper: yosys reads it with the design and our cells as blackboxes; every output goes through a clamp} -body {
  set v [file join $::dt::tmp w.v]
  ::icary::writefile $v [::icary::domain::wrapper m_domain m $::dt::ports $::dt::inst]
  set bb [join [lmap c {hvthdr_16 hvthdr_8 iso0n_1 iso1p_1 bufkapwr_2} {
    string cat "(* blackbox *) module ${::dt::lib}__$c ([expr {[string match hv* $c] ? {input SLEEP} : [string match iso0* $c] ? {input A, input SLEEP_B, output X} : [string match iso1* $c] ? {input A, input SLEEP, output X} : {input A, output X}}]); endmodule"
  }] \n]
  ::icary::writefile [file join $::dt::tmp bb.v] "$bb\nmodule m (input \[3:0\] a, input b, output \[3:0\] y, output z); assign y = a; assign z = b; endmodule\n"
  set out [exec yosys -q -p "read_verilog [file join $::dt::tmp bb.v] $v; hierarchy -check -top m_domain; tee -q -o [file join $::dt::tmp st.txt] stat" 2>@1]
  set st [::icary::readfile [file join $::dt::tmp st.txt]]
  set n {}
  foreach c {iso0n_1 iso1p_1 hvthdr_16 hvthdr_8 bufkapwr_2} {
    regexp -line "^\\s+(\\d+)\\s+${::dt::lib}__$c\$" $st -> k
    lappend n $k
  }
  set n
} -result {3 2 1 1 3}
test domain-5.4 {keepsdc: the ports sleep/sleep_b, every control net and every clamped output are dont_touch} -body {
  set t [::icary::domain::keepsdc $::dt::ports $::dt::inst]
  join [lsort [lmap {- n} [regexp -all -inline -line {^set_dont_touch \[get_nets \{([^\}]+)\}\]$} $t] {set n}]]
} -result {sleep sleep_b sleep_hdr sleep_iso sleepb_iso y[0] y[1] y[2] y[3] z}

test domain-5.5 {banks: each bank with its tie on D, its clamped monitor ports, its SLEEP_B load; a state other than 0 or 1 and a bank without a capacitance are errors} -body {
  set banks {bk1 {state 1 steps {c1 {} c2 {} c3 {}}} bk0 {state 0 steps {c1 {} c2 {} c3 {}}}}
  set b [::icary::domain::banks $banks {bk1 0.05 bk0 0.04}]
  list [dict get $b ports] [lsort [dict keys [dict get $b inst]]] [dict get $b inst u_bank1 pins] [dict get $b inst u_tie_lo] [dict get $b loads] \
       [string match {*bank bk holds state "2"; allowed 0 or 1} [lindex [err { ::icary::domain::banks {bk {state 2 steps {c {}}}} {bk 0.1} }] 1]] \
       [lindex [err { ::icary::domain::banks {bk {state 1 steps {c {}}}} {} }] 1]
} -result {{{input mon_clk 0 0} {output mon1_q 3 1} {output mon0_q 3 1}} {u_bank0 u_bank1 u_tie_hi u_tie_lo} {CLK mon_clk D icary_tie_hi Q1 d_mon1_q_1 Q2 d_mon1_q_2 Q3 d_mon1_q_3} {cell sky130_icary_sc_hsr__tielo_1 pins {LO icary_tie_lo}} {{u_bank1 SLEEP_B 0.05} {u_bank0 SLEEP_B 0.04}} 1 {domain: no SLEEP_B capacitance of bank bk}}
test domain-5.6 {wrapper with the banks: the monitor ports and ret_b declared, mon_clk and the ties' nets wired, mon_clk and ret_b kept whole} -body {
  set banks {bk1 {state 1 steps {c1 {} c2 {}}}}
  set b [::icary::domain::banks $banks {bk1 0.05}]
  set outs [concat $::dt::ports [lsearch -all -inline -index 0 [dict get $b ports] output]]
  set inst [::icary::domain::instances [dict create ports $outs clamp1 {} headers hvthdr_4 caps [::dt::caps] bufs $::dt::bufs fanout 16 wire 0.004]]
  set inst [dict merge $inst [dict get $b inst]]
  dict set inst u_aon_ret [dict create cell ${::dt::lib}__bufkapwr_2 pins {A ret_b X sleep_ret}]
  dict set inst u_bank1 pins SLEEP_B sleep_ret
  set w [::icary::domain::wrapper m_domain m $::dt::ports $inst {} [dict get $b ports]]
  set k [::icary::domain::keepsdc $::dt::ports $inst]
  list [regexp {input mon_clk,} $w] [regexp {output \[2:1\] mon1_q,} $w] [regexp {input ret_b\n} $w] [regexp {wire icary_tie_hi;} $w] \
       [expr {[regexp {u_iso0_mon1_q_2 \(([^;]*)\);} $w -> c] && [string match "*.A(d_mon1_q_2)*" $c] && [string first {.X(mon1_q[2])} $c] >= 0 && [string match "*.SLEEP_B(*" $c]}] \
       [regexp {m u_dom \(\.a\(a\), \.b\(b\), \.y\(\{d_y_3, d_y_2, d_y_1, d_y_0\}\), \.z\(d_z\)\);} $w] \
       [regexp {get_nets \{mon_clk\}} $k] [regexp {get_nets \{ret_b\}} $k] [regexp {get_nets \{sleep_ret\}} $k]
} -result {1 1 1 1 1 1 1 1 1}

test domain-5.7 {outloads: a number for every output, port=pF for its bits, bit=pF for one; the spec's load_max accepted, 1e-6 pF past it or below 0 refused naming the item; no output, a bit twice, two numbers refused} -body {
  set mx [dict get $::dt::S domain load_max]
  set ports $::dt::ports
  list [::icary::domain::outloads {} $ports 0.005 $mx] \
       [::icary::domain::outloads {0.1 y=0.2 z=0.3} $ports 0.005 $mx] \
       [::icary::domain::outloads "y\[2\]=$mx" $ports 0.005 $mx] \
       [lindex [err { ::icary::domain::outloads "z=[expr {$mx + 1e-6}]" $ports 0.005 $mx }] 1] \
       [lindex [err { ::icary::domain::outloads {z=-1e-6} $ports 0.005 $mx }] 1] \
       [lindex [err { ::icary::domain::outloads {a=0.1} $ports 0.005 $mx }] 1] \
       [lindex [err { ::icary::domain::outloads {y=0.1 y[1]=0.2} $ports 0.005 $mx }] 1] \
       [lindex [err { ::icary::domain::outloads {0.1 0.2} $ports 0.005 $mx }] 1] \
       [lindex [err { ::icary::domain::outloads {z=abc} $ports 0.005 $mx }] 1]
} -result [list [list {y[3]} 0.005 {y[2]} 0.005 {y[1]} 0.005 {y[0]} 0.005 z 0.005] [list {y[3]} 0.2 {y[2]} 0.2 {y[1]} 0.2 {y[0]} 0.2 z 0.3] \
  [list {y[3]} 0.005 {y[2]} [dict get $::dt::S domain load_max] {y[1]} 0.005 {y[0]} 0.005 z 0.005] \
  "make domain: LOAD z=[expr {[dict get $::dt::S domain load_max] + 1e-6}]: the load must be a number of pF from 0 to [dict get $::dt::S domain load_max] (spec/signoff.tcl domain load_max)" \
  "make domain: LOAD z=-1e-6: the load must be a number of pF from 0 to [dict get $::dt::S domain load_max] (spec/signoff.tcl domain load_max)" \
  {make domain: LOAD names a, which is no output port or bit of the design (its outputs: y z)} \
  {make domain: LOAD gives output y[1] twice (y[1]=0.2)} \
  {make domain: LOAD gives two loads for every output (0.1 and 0.2); give one number, and <port>=<pF> for the others} \
  "make domain: LOAD z=abc: the load must be a number of pF from 0 to [dict get $::dt::S domain load_max] (spec/signoff.tcl domain load_max)"]
test domain-5.8 {instances with output loads: just within a clamp's limit (with the wire) no buffer; just past, the smallest always-on buffer after the clamp; past each buffer's limit the next; past bufkapwr_8's an error naming the output} -body {
  set cc {iso0n_1 0.1 iso1p_1 0.12}
  set m2 [dict get $::dt::bufs bufkapwr_2 maxcap]
  set m4 [dict get $::dt::bufs bufkapwr_4 maxcap]
  set m8 [dict get $::dt::bufs bufkapwr_8 maxcap]
  proc mk {ol} {
    ::icary::domain::instances [dict create ports $::dt::ports clamp1 {y[2] z} headers {hvthdr_16} \
        caps [::dt::caps] bufs $::dt::bufs fanout 16 wire 0.004 outload $ol clampcap {iso0n_1 0.1 iso1p_1 0.12}]
  }
  set e 1e-6
  set ol [list {y[3]} [expr {0.1 - 0.004}] {y[2]} [expr {0.12 - 0.004 + $e}] {y[1]} [expr {$m2 - 0.004 + $e}] {y[0]} [expr {$m4 - 0.004 + $e}] z [expr {0.12 - 0.004}]]
  set i [mk $ol]
  set bufd [lmap n [lsort [lsearch -all -inline [dict keys $i] u_aon_out_*]] { list $n [string range [dict get $i $n cell] 21 end] [dict get $i $n pins] }]
  list $bufd [dict get $i u_iso0_y_3 pins X] [dict get $i u_iso1_y_2 pins X] [dict get $i u_iso1_z pins X] \
       [string match "*no always-on buffer drives output y\\\[3\\\]'s load*" [lindex [err { mk [list {y[3]} [expr {$m8 - 0.004 + $e}]] }] 1]] \
       [lindex [err { ::icary::domain::instances [dict create ports $::dt::ports headers {hvthdr_16} caps [::dt::caps] bufs $::dt::bufs fanout 16 wire 0.004 outload {z 0.3} clampcap {}] }] 1]
} -result [list [list [list u_aon_out_y_0 bufkapwr_8 [list A i_y_0 X {y[0]}]] [list u_aon_out_y_1 bufkapwr_4 [list A i_y_1 X {y[1]}]] [list u_aon_out_y_2 bufkapwr_2 [list A i_y_2 X {y[2]}]]] {y[3]} i_y_2 z 1 {domain: no load limit of the clamp iso0n_1 (output z)}]
test domain-5.9 {wrapper and SDC with output buffers: the clamp's net declared, the port driven by the buffer alone (yosys reads it); both nets kept whole; the loads' SDC lines} -body {
  set i [::icary::domain::instances [dict create ports $::dt::ports clamp1 {z} headers {hvthdr_16} \
      caps [::dt::caps] bufs $::dt::bufs fanout 16 wire 0.004 outload {z 0.7} clampcap {iso0n_1 0.1 iso1p_1 0.1}]]
  set v [file join $::dt::tmp wl.v]
  ::icary::writefile $v [::icary::domain::wrapper m_domain m $::dt::ports $i]
  set bb [join [lmap c {hvthdr_16 iso0n_1 iso1p_1 bufkapwr_2 bufkapwr_4 bufkapwr_8} {
    string cat "(* blackbox *) module ${::dt::lib}__$c ([expr {[string match hv* $c] ? {input SLEEP} : [string match iso0* $c] ? {input A, input SLEEP_B, output X} : [string match iso1* $c] ? {input A, input SLEEP, output X} : {input A, output X}}]); endmodule"
  }] \n]
  ::icary::writefile [file join $::dt::tmp bbl.v] "$bb\nmodule m (input \[3:0\] a, input b, output \[3:0\] y, output z); assign y = a; assign z = b; endmodule\n"
  exec yosys -q -p "read_verilog [file join $::dt::tmp bbl.v] $v; hierarchy -check -top m_domain; check -assert" 2>@1
  set w [::icary::readfile $v]
  set k [::icary::domain::keepsdc $::dt::ports $i]
  set sdc [::icary::domain::loadsdc {z 0.5 {y[1]} 0.2}]
  list [regexp {wire i_z;} $w] [regexp {bufkapwr_8 u_aon_out_z \(\.A\(i_z\), \.X\(z\)\);} $w] [regexp {wire z;} $w] \
       [regexp {get_nets \{i_z\}} $k] [regexp {get_nets \{z\}} $k] \
       $sdc [::icary::domain::loadsdc {}]
} -result {1 1 0 1 1 {# the output loads LOAD gives (make domain)
set_load 0.5 [get_ports {z}]
set_load 0.2 [get_ports {y[1]}]
} {}}

# ------------------------------------------------------------------ parameters
test domain-6.1 {params: PERIOD and UTIL just outside the spec's range refused, at the edge accepted, empty = the spec's default} -body {
  set d [dict get $::dt::S domain]
  set v [file join $::t::root tests cases domain addcmp32.v]
  set base [dict create VERILOG $v TOP addcmp32 CLAMP1 {}]
  list [lindex [err { ::icary::domain::params [dict merge $base [list PERIOD [expr {[dict get $d period_min] - 0.001}] UTIL ""]] }] 0] \
       [dict get [::icary::domain::params [dict merge $base [list PERIOD [dict get $d period_min] UTIL ""]]] PERIOD] \
       [lindex [err { ::icary::domain::params [dict merge $base [list PERIOD "" UTIL [expr {[dict get $d util_max] + 0.01}]]] }] 0] \
       [dict get [::icary::domain::params [dict merge $base [list PERIOD "" UTIL [dict get $d util_max]]]] UTIL] \
       [dict get [::icary::domain::params [dict merge $base [list PERIOD "" UTIL ""]]] PERIOD] \
       [lindex [err { ::icary::domain::params [dict merge $base [list PERIOD 5 UTIL [expr {[dict get $d util_min] - 0.01}]]] }] 0]
} -result [list 1 [dict get $::dt::S domain period_min] 1 [dict get $::dt::S domain util_max] [dict get $::dt::S block period] 1]

# ------------------------------------------------------------------ sequential designs (issue 22)
test domain-10.1 {seqclass: the yosys flip-flops we map, and each kind we refuse, named} -body {
  lmap t {$_DFF_P_ $_DFFE_PN_ $_SDFF_PP1_ $_SDFFE_PN0P_ $_DFF_PN0_ $_DFF_PP0_ $_DFFE_PN0P_ $_AND_ $_DFF_N_ $_DFF_PP1_ $_DFFSR_PPP_ $_ALDFF_PP_ $_DLATCH_N_ $_SR_PP_} {
    if {[catch {::icary::domain::seqclass $t} m]} { set m "refused: [lindex [split $m (] 0]" }
    string trim $m
  }
} -result {dff dff dff dff dffr dffr dffr {} {refused: a negative-edge flip-flop} {refused: a flip-flop with an asynchronous set} {refused: a flip-flop with asynchronous set and reset} {refused: a flip-flop with an asynchronous load} {refused: a latch} {refused: a latch}}
set ::dt::net {module m(clk, d, q);
  input clk;
  input [1:0] d;
  output [1:0] q;
  sky130_fd_sc_hs__dfxtp_1 \q_reg[0]$_DFF_P_  (
    .CLK(clk),
    .D(d[0]),
    .Q(q[0])
  );
  sky130_fd_sc_hs__dfrtp_1 _7_ (
    .CLK(clk),
    .D(d[1]),
    .RESET_B(d[0]),
    .Q(q[1])
  );
  sky130_fd_sc_hs__inv_1 _8_ (
    .A(d[0]),
    .Y(q[0])
  );
endmodule
}
set ::dt::seq {sky130_fd_sc_hs__dfxtp_1 sky130_fd_sc_hs__dfrtp_1 sky130_fd_sc_hs__dfstp_1}
test domain-10.2 {flops: each kit flip-flop with our cell for it (default and lfb); a kit sequential cell we do not map is an error naming it} -body {
  list [::icary::domain::flops $::dt::net $::dt::seq default] [lmap f [::icary::domain::flops $::dt::net $::dt::seq lfb] {lindex $f 2}] \
       [err { ::icary::domain::flops [string map {dfrtp_1 dfstp_1} $::dt::net] $::dt::seq default }]
} -result {{{{\q_reg[0]$_DFF_P_} sky130_fd_sc_hs__dfxtp_1 sky130_icary_sc_hsr__srdfxtp_1} {_7_ sky130_fd_sc_hs__dfrtp_1 sky130_icary_sc_hsr__srdfrtp_1}} {sky130_icary_sc_hsr__srlfdfxtp_1 sky130_icary_sc_hsr__srdfrtp_1} {1 {make domain: sky130_fd_sc_hs__dfstp_1 (instance _7_) is a kit sequential cell no retention flip-flop of ours replaces (we map: dfxtp, dfrtp)}}}
test domain-10.3 {swap: our cells in place, SLEEP_B on its group's bit of a new port, the rest untouched; yosys reads it} -body {
  set f [::icary::domain::flops $::dt::net $::dt::seq default]
  set t [::icary::domain::swap $::dt::net m $f [dict create {\q_reg[0]$_DFF_P_} 1 _7_ 0] 2]
  set v [file join $::dt::tmp swap.v]
  ::icary::writefile $v $t
  set bb [file join $::dt::tmp swapbb.v]
  ::icary::writefile $bb "(* blackbox *) module sky130_icary_sc_hsr__srdfxtp_1 (input CLK, input D, input SLEEP_B, output Q); endmodule\n(* blackbox *) module sky130_icary_sc_hsr__srdfrtp_1 (input CLK, input D, input RESET_B, input SLEEP_B, output Q); endmodule\n(* blackbox *) module sky130_fd_sc_hs__inv_1 (input A, output Y); endmodule\n"
  exec yosys -q -p "read_verilog $bb $v; hierarchy -check -top m"
  list [regexp -all {sky130_fd_sc_hs__df} $t] [regexp {module m\(icary_ret_b, clk, d, q\);\s+input \[1:0\] icary_ret_b;} $t] \
       [regexp {srdfxtp_1 \\q_reg\[0\]\$_DFF_P_  \([^;]*\.SLEEP_B\(icary_ret_b\[1\]\)\s*\);} $t] \
       [regexp {srdfrtp_1 _7_ \([^;]*\.RESET_B\(d\[0\]\),[^;]*\.SLEEP_B\(icary_ret_b\[0\]\)} $t] [regexp {inv_1 _8_} $t]
} -result {0 1 1 1 1}
test domain-10.4 {colpitch: the spec's pitch for narrow cells; srdfrtp_1 (29.28 um) 62 sites; a slot whose middle is 15.12 um from the taps refused, 14.88 um accepted} -body {
  set d [dict get $::dt::S domain]
  list [::icary::domain::colpitch {3.84 8.16} 0.48 0.48 [dict get $d col_pitch_sites] [dict get $d lu_um]] \
       [::icary::domain::colpitch {23.52 29.28} 0.48 0.48 [dict get $d col_pitch_sites] [dict get $d lu_um]] \
       [lindex [err { ::icary::domain::colpitch {30.0} 0.48 0.48 40 15.0 }] 0] \
       [::icary::domain::colpitch {29.76} 0.48 0.48 40 15.0]
} -result {40 62 1 63}
test domain-10.5 {plan: the locked cells need slots (one 23.52 um flop a 23.52 um slot), rows follow} -body {
  set p [dict merge $::dt::plan0 {area 100 fixed 0 pitch 50}]
  set a [::icary::domain::plan [dict merge $p [list locked [lrepeat 35 23.52]]]]
  set b [::icary::domain::plan [dict merge $p [list locked [lrepeat 35 10.0]]]]
  list [dict get $a slots_needed] [expr {[dict get $a rows] * ([dict get $a columns] - 1) >= 35}] [dict get $b slots_needed] \
       [lindex [err { ::icary::domain::plan [dict merge $p {locked 30.0}] }] 1]
} -result {35 1 18 {make domain: a locked cell 30.00 um wide does not fit a 23.52 um slot between taps 50 sites apart}}

# ------------------------------------------------------------------ the command, bad input
# make domain into a scratch build folder, an earlier run's summary planted
# first: the command must fail naming the problem and leave no summary and
# no design.txt behind
proc ::dt::bad {top args} {
  variable tmp
  set b [file join $tmp bad]
  set dir [file join $b domain [expr {$top eq "" ? "none" : $top}]]
  file mkdir $dir
  ::icary::writefile [file join $dir summary.txt] "verdict pass\n"
  set env [array get ::env]
  foreach v {MAKEFLAGS MAKELEVEL MFLAGS} { catch {unset ::env($v)} }
  try {
    set rc [catch {exec make -s -C $::t::root domain B=$b TOP=$top {*}$args 2>@1} out]
  } finally { array set ::env $env }
  set msg [lsearch -inline -glob [split $out \n] "make domain: *"]
  return [list $rc [file exists [file join $dir summary.txt]] [file exists [file join $dir design.txt]] $msg]
}
set ::dt::bad [file join tests cases domain_bad]
set ::dt::good [file join tests cases domain addcmp32.v]
test domain-7.1 {bad input: a Verilog file that is missing} -body {
  bad addcmp32 VERILOG=tests/cases/domain/none.v
} -result {1 0 0 {make domain: VERILOG file tests/cases/domain/none.v is missing or unreadable}}
test domain-7.2 {bad input: a TOP that is no module of the files} -body {
  bad nosuch VERILOG=$::dt::good
} -result {1 0 0 {make domain: TOP=nosuch is not a module of VERILOG; its modules: addcmp32}}
test domain-7.3 {bad input: a design with flip-flops and no CLOCK; a CLOCK that is no one-bit input} -body {
  list [bad counter4 VERILOG=$::dt::bad/counter.v] [bad counter4 VERILOG=$::dt::bad/counter.v CLOCK=clock] \
       [bad counter4 VERILOG=$::dt::bad/counter.v CLOCK=q]
} -match glob -result {{1 0 0 {make domain: counter4 has 4 flip-flops: give its clock port, CLOCK=<port> (with PERIOD)}} {1 0 0 {make domain: CLOCK=clock is not a one-bit input of counter4 (its inputs: clk rst)}} {1 0 0 {make domain: CLOCK=q is not a one-bit input of counter4*}}}
test domain-7.4 {bad input: a latch, a negative-edge flip-flop, an asynchronous set: refused naming the type and an instance} -body {
  list [bad latch1 VERILOG=$::dt::bad/latch.v CLOCK=en] [bad negedge1 VERILOG=$::dt::bad/negedge.v CLOCK=clk] \
       [bad aset1 VERILOG=$::dt::bad/aset.v CLOCK=clk]
} -match glob -result {{1 0 0 {make domain: latch1 has a latch ($_DLATCH_P_), instance q_reg: *}} {1 0 0 {make domain: negedge1 has a negative-edge flip-flop ($_DFF_N_), instance q_reg: *}} {1 0 0 {make domain: aset1 has a flip-flop with an asynchronous set ($_DFF_PN1_), instance q_reg: *}}}
test domain-7.4b {the flip-flops make domain maps pass the check: plain, enable, synchronous and asynchronous reset; RETENTION outside its values is refused} -body {
  set v [file join $::dt::tmp ok.v]
  ::icary::writefile $v "module okff (input clk, input rst_n, input en, input s, input d, output reg q1, output reg q2, output reg q3, output reg q4);\n  always @(posedge clk) q1 <= d;\n  always @(posedge clk or negedge rst_n) if (!rst_n) q2 <= 0; else q2 <= d;\n  always @(posedge clk) if (en) q3 <= d;\n  always @(posedge clk) if (s) q4 <= 1; else q4 <= d;\nendmodule\n"
  set o [file join $::dt::tmp okff]
  set rc [catch {exec tclsh [file join $::t::root scripts domain.tcl] check $o $v okff "" "" "" clk "" 2>@1} m]
  set d [::icary::readfile [file join $o design.txt]]
  list $rc [regexp -line {^flops 4$} $d] [regexp -line {^flops_dffr 1$} $d] [regexp -line {^dont_use .*sky130_fd_sc_hs__edfxtp_1} $d] \
       [regexp -line {^dont_use .*sky130_fd_sc_hs__dfxtp_1} $d] \
       [lindex [bad okff VERILOG=$v CLOCK=clk RETENTION=fast] 3]
} -result {0 1 1 1 0 {make domain: parameter RETENTION="fast" is not one of: default, lfb}}
test domain-7.4c {bad input: two clocks, either given as CLOCK, and a gated clock, refused naming the other clock (issue 47: a second clock became an unconstrained data input)} -body {
  list [bad twoclk VERILOG=$::dt::bad/twoclk.v CLOCK=clka] [bad twoclk VERILOG=$::dt::bad/twoclk.v CLOCK=clkb] \
       [bad gatedclk VERILOG=$::dt::bad/gatedclk.v CLOCK=clk]
} -result {{1 0 0 {make domain: twoclk has a second clock, input clkb: 1 flip-flop(s) on it, 1 on CLOCK=clka; make domain takes designs with one clock, CLOCK=<port>, that clocks every flip-flop}} {1 0 0 {make domain: twoclk has a second clock, input clka: 1 flip-flop(s) on it, 1 on CLOCK=clkb; make domain takes designs with one clock, CLOCK=<port>, that clocks every flip-flop}} {1 0 0 {make domain: gatedclk has a clock that is no input port, net gclk (a gated or derived clock): 1 flip-flop(s) on it, 0 on CLOCK=clk; make domain takes designs with one clock, CLOCK=<port>, that clocks every flip-flop}}}
test domain-7.4d {clocks: each flip-flop's clock net counted, escaped names and bits read} -body {
  ::icary::domain::clocks "  \\\$_DFF_P_  \\q_reg\[0\]  /* _1_ */ (\n    .C(clk),\n    .D(d),\n    .Q(q)\n  );\n  \\\$_DFFE_PP_ x (\n    .C(\\ck\[2\] ),\n    .D(d),\n    .E(e),\n    .Q(q)\n  );\n  \\\$_DFF_P_ y (\n    .C(clk),\n    .D(d),\n    .Q(q)\n  );\n"
} -result {clk 2 {ck[2]} 1}
test domain-7.4e {resets: a synchronous reset found (gcd's reset, active high), an asynchronous one (retacc's rst_n, active low), the asynchronous one beside a synchronous set (okff), with no option; two asynchronous reset ports refused naming both unless RESET names one; a RESET that resets nothing refused} -body {
  set r {}
  foreach {top v} [list gcd [file join $::env(FLOW_HOME) designs src gcd gcd.v] retacc [file join $::t::root tests cases domain retacc.v] okff [file join $::dt::tmp ok.v]] {
    set o [file join $::dt::tmp rst_$top]
    catch {exec tclsh [file join $::t::root scripts domain.tcl] check $o $v $top "" "" "" clk "" "" "" 2>@1}
    lappend r [lsearch -inline -regexp [split [::icary::readfile [file join $o design.txt]] \n] {^reset }]
  }
  set o [file join $::dt::tmp rst_two]
  set rc [catch {exec tclsh [file join $::t::root scripts domain.tcl] check $o [file join $::t::root $::dt::bad tworst.v] tworst "" "" "" clk "" "" brst 2>@1}]
  lappend r $rc [lsearch -inline -regexp [split [::icary::readfile [file join $o design.txt]] \n] {^reset }]
  lappend r [lindex [bad tworst VERILOG=$::dt::bad/tworst.v CLOCK=clk] 3] [lindex [bad tworst VERILOG=$::dt::bad/tworst.v CLOCK=clk RESET=d] 3]
} -result {{reset reset 1} {reset rst_n 0} {reset rst_n 0} 0 {reset brst 1} {make domain: tworst resets its flip-flops from more than one port or level (arst_n active 0, brst active 1); give the one the gate-level simulation drives, RESET=<port>} {make domain: RESET=d resets no flip-flop of tworst at one level (the flip-flops' reset ports: arst_n active 0, brst active 1)}}
test domain-7.4f {resets: the dump's sync and async cells, their polarity, a reset on a constant skipped} -body {
  ::icary::domain::resets "  cell \$sdff \$a\n    parameter \\CLK_POLARITY 1\n    parameter \\SRST_POLARITY 1'0\n    connect \\SRST \\r\n  end\n  cell \$adffe \$b\n    parameter \\ARST_POLARITY 1\n    connect \\ARST \\clr\n  end\n  cell \$sdff \$c\n    parameter \\SRST_POLARITY 1\n    connect \\SRST 1'1\n  end\n"
} -result {{r 0 sync} {clr 1 async}}
test domain-7.4g {size: a design whose outputs depend on nothing (a constant) has no settle time: an error, not the period (issue 47); its check passes with 0 gates} -body {
  set o [file join $::dt::tmp nopath]
  file mkdir $o
  set v [file join $o nop.v]
  ::icary::writefile $v "module nop (input a, output y);\n  assign y = 1'b1;\nendmodule\n"
  set rc1 [catch {exec tclsh [file join $::t::root scripts domain.tcl] check $o $v nop "" "" "" 2>@1} m1]
  ::icary::writefile [file join $o synth.v] "module nop(a, y);\n  input a;\n  output y;\n  sky130_fd_sc_hs__conb_1 _1_ (\n    .HI(y)\n  );\nendmodule\n"
  set rc2 [catch {exec tclsh [file join $::t::root scripts domain.tcl] size $o [file join $o synth.v] 2>@1} m2]
  list $rc1 [regexp -line {^gates 0$} [::icary::readfile [file join $o design.txt]]] $rc2 [string match "*size: OpenSTA found no constrained path in nop at PERIOD=5.0 ns*" $m2] [file exists [file join $o sizing.txt]]
} -result {0 1 1 1 0}
test domain-7.5 {bad input: a design too large (64 x 64 multiplier) against the spec's max_gates} -body {
  bad mul64 VERILOG=$::dt::bad/mul64.v
} -match glob -result [list 1 0 0 "make domain: mul64 is too large: * generic gates *, the largest design allowed has [dict get $::dt::S domain max_gates] (spec/signoff.tcl domain max_gates)"]
test domain-7.6 {bad input: an output in CLAMP1 that the design does not have} -body {
  bad addcmp32 VERILOG=$::dt::good CLAMP1=gtx
} -match glob -result {1 0 0 {make domain: CLAMP1 names gtx, which is not an output bit of addcmp32 *}}
test domain-7.7 {bad input: no TOP, or a PERIOD outside the spec's range} -body {
  list [lindex [bad "" VERILOG=$::dt::good] 0] [lindex [bad "" VERILOG=$::dt::good] 3] \
       [bad addcmp32 VERILOG=$::dt::good PERIOD=0.4]
} -match glob -result {1 {make domain: TOP is not set*} {1 0 0 {make domain: parameter PERIOD=0.4 is below the minimum 0.5; allowed 0.5..100}}}

# ------------------------------------------------------------------ the designs make test routes
set ::dt::designs {Circuit432 addcmp32 gcd retacc}
# (the reports alone: each is made through its design's gate, whose chain
# runs in a make of its own; asking this make for a summary too would run
# a second chain on the same files at once; ORFS's synthesis log was moved
# away under the other twice, "mv: cannot stat 1_synth.tmp.log")
set ::dt::made [expr {![catch {::t::need {*}[lmap d $::dt::designs {string cat reports/domain- $d .txt}]} ::dt::why]}]
if {!$::dt::made} { puts "domain.test: making the domains failed: $::dt::why" }
testConstraint made $::dt::made
# a summary's "key value" lines (::icary::kvread), the last value of a key
proc ::dt::sum {d} {
  variable D
  dict map {k v} [::icary::kvread [file join $D $d summary.txt]] { lindex $v end }
}
test domain-8.0 {every design make test routes was routed and summarised} -body { set ::dt::made } -result 1
foreach d $::dt::designs {
  test domain-8.1.$d "$d: summary.txt has every figure the issue asks for and ends with verdict pass" -constraints made -body {
    set r [sum $d]
    set want {routed_cells routed_cells_area_um2 routed_die_um routed_rows headers header_cells header_w_placed_um routed_taps
              routed_isolation_cells routed_always_on_buffers drc_klayout drc_magic lvs wns_ns
              standby_tt_025C_1v80_on_A standby_tt_025C_1v80_off_A standby_ss_100C_1v60_on_A standby_ss_100C_1v60_off_A
              standby_tt_025C_1v80_reduction_pct standby_ss_100C_1v60_reduction_pct orfs_wall_s synth_wall_s
              sizing_current_A sizing_drop_target_V sizing_w_needed_um util_pct}
    set lines [split [string trimright [::icary::readfile [file join $::dt::D $d summary.txt]] \n] \n]
    list [lmap k $want { expr {[dict exists $r $k] ? [continue] : $k} }] [lindex $lines end]
  } -result {{} {verdict pass}}
  test domain-8.2.$d "$d: the committed report is the summary without run times, no absolute path, routed cells by type" -constraints made -body {
    set t [::icary::readfile [file join $::t::root reports domain-$d.txt]]
    list [regexp -line {^(orfs_wall_s|synth_wall_s) } $t] [string first $::t::root $t] [regexp -line {^verdict pass$} $t] \
         [regexp -line "^\\s+${::dt::lib}__tapkapwrvgnd_1\\s+\\d+" $t]
  } -result {0 -1 1 1}
  test domain-8.3.$d "$d: every damaged copy failed as expected" -constraints made -body {
    set r [sum $d]
    set f [lmap k [dict keys $r] { expr {[string match fault_* $k] ? $k : [continue]} }]
    set want {fault_drc-klayout fault_drc-magic fault_glsim fault_kitflops fault_layers fault_lvs-hdr fault_lvs-swap fault_sta fault_standby}
    if {[dict get $r clock] ne ""} { lappend want fault_lvs-retvpwr }
    if {[dict get $r monitor] eq "banks"} { lappend want fault_lvs-bankopen }
    list [expr {[lsort $f] eq [lsort $want]}] [lsort -unique [lmap k $f { dict get $r $k }]]
  } -result {1 {{fail (expected fail)}}}
}
test domain-8.4 {the headers follow the design: addcmp32 draws more current than c432 and gets more header width (both orders)} -constraints made -body {
  set a [sum Circuit432]; set b [sum addcmp32]
  list [expr {[dict get $b sizing_current_A] > [dict get $a sizing_current_A]}] \
       [expr {[dict get $b header_w_placed_um] > [dict get $a header_w_placed_um]}] \
       [expr {[dict get $a header_w_placed_um] < [dict get $b header_w_placed_um]}] \
       [expr {[dict get $b routed_rows] > [dict get $a routed_rows]}]
} -result {1 1 1 1}
test domain-8.5 {the sizing holds: the placed headers' conductance covers the need, the placed drop is within the target, at every design (width alone no: smaller headers carry a lower Ron x W)} -constraints made -body {
  lmap d $::dt::designs {
    set r [sum $d]
    expr {1.0 / [dict get $r header_r_placed_ohm] >= [dict get $r sizing_g_needed_S] * (1 - 1e-3) && [dict get $r sizing_drop_placed_V] <= [dict get $r sizing_drop_target_V]}
  }
} -result [lrepeat [llength $::dt::designs] 1]

test domain-8.6 {retacc with MONITOR=banks: both banks routed, their canaries and taps listed in the committed report under their bank, both ties, the monitor ports clamped} -constraints made -body {
  set r [sum retacc]
  set t [::icary::readfile [file join $::t::root reports domain-retacc.txt]]
  source [file join $::t::root tcl icary bank.tcl]
  set inside 1
  foreach b {sky130_icary_sc_hsr__canarybank1 sky130_icary_sc_hsr__canarybank0} {
    foreach {i c} [::icary::bank::insts $b] {
      if {![regexp -line "^\\s+$c\\s+\\d+ in $b\$" $t]} { set inside 0 }
    }
  }
  list [dict get $r monitor] [dict get $r routed_banks] [dict get $r banks] [dict get $r ties] $inside \
       [regexp -line "^\\s+${::dt::lib}__tiehi_1\\s+1\\s" $t] [regexp -line "^\\s+${::dt::lib}__tielo_1\\s+1\\s" $t] \
       [expr {[lindex [dict get $r isolation_cells] 0] >= 18}]
} -result {banks 2 2 2 1 1 1 1}

test domain-8.7 {retacc with LOAD (issue 23): nz (0.3 pF) and parity (0.6 pF) each behind an always-on buffer, bufkapwr_4 and bufkapwr_8 routed; the SDC's loads after block/constraint.sdc's and in the routed SDC; STA with no slew or capacitance violation} -constraints made -body {
  set r [sum retacc]
  set sdc [::icary::readfile [file join $::dt::D retacc constraint.sdc]]
  set fin [::icary::readfile [file join $::dt::D retacc orfs results sky130hs retacc_domain base 6_final.sdc]]
  set t [::icary::readfile [file join $::t::root reports domain-retacc.txt]]
  list [dict get $r output_buffers] \
       [expr {[string first {set_load 0.6 [get_ports {parity}]} $sdc] > [string first {set_load 0.005 [all_outputs]} $sdc]}] \
       [regexp {set_load -pin_load 0.6000 \[get_ports \{parity\}\]} $fin] [regexp {set_load -pin_load 0.3000 \[get_ports \{nz\}\]} $fin] \
       [regexp -line "^\\s+${::dt::lib}__bufkapwr_4\\s+1\\s" $t] [regexp -line "^\\s+${::dt::lib}__bufkapwr_8\\s+1\\s" $t] \
       [dict get $r sta_limit_violations]
} -result {{parity=bufkapwr_8 nz=bufkapwr_4} 1 1 1 1 1 {slew 0 cap 0 fanout 0}}

# ------------------------------------------------------------------ the summary and gate refuse what they cannot read
proc ::dt::gate {text} {
  variable tmp
  set f [file join $tmp g summary.txt]
  file mkdir [file dirname $f]
  file delete $f
  if {$text ne "-"} { ::icary::writefile $f $text }
  list [catch {exec tclsh [file join $::t::root scripts domain.tcl] gate $f 2>@1} m] [lindex [split $m \n] 0]
}
test domain-9.1 {gate: verdict pass passes; verdict fail, a missing summary, a last line that is no verdict fail} -body {
  list [lindex [gate "lvs x\nverdict pass\n"] 0] [gate "lvs x\nfail_reasons lvs fail\nverdict fail\n"] [lindex [gate -] 0] [lindex [gate "verdict pass\nlvs x\n"] 0]
} -match glob -result {0 {1 {make domain: g: verdict fail (fail_reasons lvs fail)*}} 1 1}
test domain-9.2 {summary: a result file removed or garbled is an error and writes no summary} -constraints made -body {
  set r {}
  foreach {f how} {sta.txt remove lvs.txt garble standby-ss_100C_1v60.txt remove mut-lvs-hdr.txt garble} {
    set c [file join $::dt::tmp s]
    file delete -force $c
    file copy [file join $::dt::D Circuit432] $c
    file delete -force [file join $c orfs] [file join $c synth]
    if {$how eq "remove"} { file delete [file join $c $f] } else { ::icary::writefile [file join $c $f] "verdict\n\n" }
    file delete [file join $c summary.txt]
    lappend r [catch {exec tclsh [file join $::t::root scripts domain.tcl] summary $c [file join $c summary.txt] 2>@1}] [file exists [file join $c summary.txt]]
  }
  set r
} -result {1 0 1 0 1 0 1 0}
test domain-9.3 {summary: a check that fails or a fault that passes makes the verdict fail, with its reason} -constraints made -body {
  set r {}
  foreach {f from to} {drc-magic.txt "verdict pass" "verdict fail" mut-sta.txt "verdict fail" "verdict pass" stats.txt "master sky130_icary_sc_hsr__hvthdr_16" "master sky130_icary_sc_hsr__notahdr_16"} {
    set c [file join $::dt::tmp s]
    file delete -force $c
    file copy [file join $::dt::D Circuit432] $c
    file delete -force [file join $c orfs] [file join $c synth]
    ::icary::writefile [file join $c $f] [string map [list $from $to] [::icary::readfile [file join $c $f]]]
    exec tclsh [file join $::t::root scripts domain.tcl] summary $c [file join $c summary.txt]
    set t [::icary::readfile [file join $c summary.txt]]
    lappend r [regexp -line {^verdict fail$} $t] [lindex [regexp -inline -line {^fail_reasons .*$} $t] 0]
  }
  set r
} -match glob -result {1 {fail_reasons drc-magic fail} 1 {fail_reasons fault mut-sta pass} 1 {fail_reasons routed headers *, the sizing's *}}

test domain-9.4 {summary: ORFS's reference run must be at our period (gcd): the same passes, 1e-6 ns inside passes, 1e-5 ns either side fails with its reason} -constraints made -body {
  set r {}
  foreach to {5.000000 5.0000005 5.00001 4.99999} {
    set c [file join $::dt::tmp s]
    file delete -force $c
    file mkdir $c
    foreach f [glob -type f -directory [file join $::dt::D gcd] *] { file copy $f $c }
    set rf [file join $c ref-figures.txt]
    ::icary::writefile $rf [regsub -line {^period_ns .*$} [::icary::readfile $rf] "period_ns $to"]
    exec tclsh [file join $::t::root scripts domain.tcl] summary $c [file join $c summary.txt]
    set t [::icary::readfile [file join $c summary.txt]]
    lappend r [lindex [regexp -inline -line {^verdict \S+$} $t] 0] [lindex [regexp -inline -line {^fail_reasons .*$} $t] 0]
  }
  set r
} -result {{verdict pass} {} {verdict pass} {} {verdict fail} {fail_reasons ORFS's reference run at 5.00001 ns, ours at 5.000000 ns} {verdict fail} {fail_reasons ORFS's reference run at 4.99999 ns, ours at 5.000000 ns}}
test domain-9.5 {refsdc: ORFS's SDC with its one "set clk_period" line at our period; none, two, or a period that is no number refused} -body {
  set sdc "current_design gcd\nset clk_period 1.4\nset clk_io_pct 0.2\ncreate_clock -period \$clk_period clk\n"
  list [::icary::domain::refsdc $sdc 5.0 g.sdc] \
       [catch {::icary::domain::refsdc "set clk_io_pct 0.2\n" 5.0 g.sdc} m1] $m1 \
       [catch {::icary::domain::refsdc "$sdc\nset clk_period 2\n" 5.0 g.sdc} m2] $m2 \
       [catch {::icary::domain::refsdc $sdc abc g.sdc} m3] $m3 [catch {::icary::domain::refsdc $sdc 0 g.sdc} m4]
} -result [list "current_design gcd\nset clk_period 5.0\nset clk_io_pct 0.2\ncreate_clock -period \$clk_period clk\n" \
    1 {domain: reference SDC g.sdc: 0 lines "set clk_period <ns>", expected exactly 1} \
    1 {domain: reference SDC g.sdc: 2 lines "set clk_period <ns>", expected exactly 1} \
    1 {domain: reference SDC g.sdc: PERIOD "abc" is not a period in ns (> 0)} 1]
test domain-9.6 {gcd: ORFS's own run read our period (its SDC and its figures), and the committed report says so} -constraints made -body {
  set g [file join $::dt::D gcd]
  set ours [lindex [dict get [::icary::kvread [file join $g design.txt]] period] 0]
  set sdc [::icary::readfile [file join $g ref results sky130hs gcd base 6_final.sdc]]
  regexp {create_clock\s.*-period\s+(\S+)} $sdc -> p
  set rep [::icary::readfile [file join $::t::root reports domain-gcd.txt]]
  regexp -line {^ref_period_ns (\S+)$} $rep -> rp
  list [expr {$p == $ours}] [expr {[lindex [dict get [::icary::kvread [file join $g ref-figures.txt]] period_ns] 0] == $ours}] \
       [expr {$rp == $ours}] [regexp -line {^verdict pass$} $rep]
} -result {1 1 1 1}

::t::finish
