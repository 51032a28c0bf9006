# patch.test -- the test code that plants make domain's faults in copies
# (tests/lib/patch.tcl, tests/cases/mutants-domain/): each kind on a small
# made-up netlist, SDC or extraction; the gate damage's three ways (another
# master of the netlist with the same pins, two inputs of an asymmetric
# function, a flip-flop's D on its own Q) and its refusal where nothing can
# be damaged; every kind refused where it would change nothing.
# Run: tclsh tests/patch.test
source [file join [file dirname [file normalize [info script]]] lib testlib.tcl]

namespace eval ::pt {
  variable tmp [file join $::t::B tmp patch]
  file delete -force $tmp
  file mkdir $tmp
  variable kitlib [file join $::env(FLOW_HOME) platforms sky130hs lib sky130_fd_sc_hs__tt_025C_1v80.lib]
  variable ourlib [file join $::t::root lib sky130_icary_sc_hsr__tt_025C_1v80.lib]
  # run patch.tcl with a damage dict on a text; {rc what out-text}
  proc run {damage text args} {
    variable tmp
    set d [file join $tmp d.tcl]; set in [file join $tmp in.txt]; set out [file join $tmp out.txt]
    file delete -force $out [file join $tmp out.what]
    ::icary::writefile $d "# a deliberate test bug (patch.test)\nset damage {$damage}\n"
    ::icary::writefile $in $text
    set rc [catch {exec tclsh [file join $::t::root tests lib patch.tcl] $d $in $out {*}$args 2>@1} m]
    set o [expr {[file exists $out] ? [::icary::readfile $out] : ""}]
    return [list $rc [string trim [lindex [split $m \n] 0]] $o]
  }
}

set ::pt::net {module m (a, b, s, y, z);
  input a;
  input b;
  input s;
  output y;
  output z;
  sky130_fd_sc_hs__nand2_1 _1_ (
    .A(a),
    .B(b),
    .Y(y)
  );
  sky130_fd_sc_hs__nor2_1 _2_ (
    .A(a),
    .B(s),
    .Y(z)
  );
endmodule
}
set ::pt::mux {module m (a, b, s, y);
  input a;
  input b;
  input s;
  output y;
  sky130_fd_sc_hs__mux2_1 _1_ (
    .A0(a),
    .A1(b),
    .S(s),
    .X(y)
  );
endmodule
}
set ::pt::flop {module m (clk, d, q);
  input clk;
  input d;
  output q;
  sky130_icary_sc_hsr__srdfxtp_1 _1_ (
    .CLK(clk),
    .D(d),
    .SLEEP_B(r),
    .Q(q)
  );
endmodule
}

test patch-1.1 {gate: a cell given another master of the netlist with the same pins and another function} -body {
  lassign [::pt::run {kind gate} $::pt::net $::pt::kitlib $::pt::ourlib] rc what o
  list $rc $what [regexp {sky130_fd_sc_hs__nor2_1 _1_ \(} $o]
} -result {0 {patch.tcl: _1_: sky130_fd_sc_hs__nand2_1 -> sky130_fd_sc_hs__nor2_1 (same pins, another function)} 1}
test patch-1.2 {gate: a mux-only netlist gets two inputs of its asymmetric function swapped} -body {
  lassign [::pt::run {kind gate} $::pt::mux $::pt::kitlib $::pt::ourlib] rc what o
  list $rc [string match "patch.tcl: _1_ (sky130_fd_sc_hs__mux2_1): inputs * swapped*" $what] [regexp {\.A0\(b\)} $o] [regexp {\.A1\(a\)} $o]
} -result {0 1 1 1}
test patch-1.2b {gate: two inputs swapped on escaped names as ORFS writes them ("\\name " with its closing space; fsm4 of issue 48 changed nothing before)} -body {
  set esc "module m (a, b, s, y);\n  input a;\n  input b;\n  input s;\n  output y;\n  sky130_fd_sc_hs__mux2_1 \\u_dom._1_  (.A0(\\u_dom.a0 ),\n    .A1(\\u_dom.st\[0\] ),\n    .S(s),\n    .X(y));\nendmodule\n"
  lassign [::pt::run {kind gate} $esc $::pt::kitlib $::pt::ourlib] rc what o
  list $rc [regexp {\.A0\(\\u_dom\.st\[0\] \)} $o] [regexp {\.A1\(\\u_dom\.a0 \)} $o]
} -result {0 1 1}
test patch-1.3 {gate: a netlist of one retention flip-flop gets its D on its own Q; a netlist of a tie alone cannot be damaged} -body {
  lassign [::pt::run {kind gate} $::pt::flop $::pt::kitlib $::pt::ourlib] rc what o
  set tie "module m (y);\n  output y;\n  sky130_icary_sc_hsr__tiehi_1 _1_ (\n    .HI(y)\n  );\nendmodule\n"
  lassign [::pt::run {kind gate} $tie $::pt::kitlib $::pt::ourlib] rc2 what2
  list $rc [regexp {\.D\(q\)} $o] $rc2 $what2
} -result {0 1 1 {patch.tcl: gate: no logic cell or flip-flop to damage in */in.txt}} -match glob
test patch-2.1 {pinopen, retvpwr, kitflop: each on its instance; a pin already open or a netlist without the cell is an error} -body {
  lassign [::pt::run {kind pinopen inst _2_ pin B} $::pt::net] r1 w1 o1
  lassign [::pt::run {kind retvpwr} $::pt::flop] r2 w2 o2
  lassign [::pt::run {kind kitflop} $::pt::flop] r3 w3 o3
  lassign [::pt::run {kind retvpwr} $::pt::net] r4 w4
  lassign [::pt::run {kind pinopen inst _9_ pin B} $::pt::net] r5 w5
  list $r1 [regexp {\.B\(\)} $o1] $r2 [regexp {\.SLEEP_B\(VPWR\)} $o2] $r3 [regexp {sky130_fd_sc_hs__dfxtp_1 _1_} $o3] $r4 $r5
} -result {0 1 0 1 0 1 1 1}
test patch-2.1b {retvpwr and pinopen on escaped Verilog names (a flip-flop and a net as yosys writes them, "\name " with its closing space): the connection is changed, the rest kept} -body {
  set esc "module m (clk, d, q);\n  input clk;\n  input d;\n  output q;\n  sky130_icary_sc_hsr__srdfxtp_1 \\u_dom.cnt\[0\]\$_SDFFE_PP0P_  (.VGND(VGND),\n    .CLK(clk),\n    .D(d),\n    .SLEEP_B(\\u_dom.icary_ret_b\[0\] ),\n    .Q(q));\nendmodule\n"
  lassign [::pt::run {kind retvpwr} $esc] r1 w1 o1
  lassign [::pt::run [list kind pinopen inst "\\u_dom.cnt\[0\]\$_SDFFE_PP0P_" pin SLEEP_B] $esc] r2 w2 o2
  list $r1 [regexp {\.SLEEP_B\(VPWR\)} $o1] [regexp {icary_ret_b} $o1] [regexp {\.D\(d\)} $o1] \
       $r2 [regexp {\.SLEEP_B\(\)} $o2] [regexp {icary_ret_b} $o2]
} -result {0 1 0 1 0 1 0}
test patch-2.2 {period: every create_clock period times the factor; an SDC without a clock is an error} -body {
  lassign [::pt::run {kind period factor 0.1} "create_clock -name vclk -period 5.0000 \[get_ports {clk}\]\nset_input_delay 1.0 -clock vclk x\n"] rc w o
  lassign [::pt::run {kind period factor 0.1} "set_load 0.005 x\n"] rc2
  list $rc [regexp {create_clock -name vclk -period 0.5 \[get_ports} $o] $rc2
} -result {0 1 1}
test patch-2.3 {headerson: each header's SLEEP in the top on VGND; an extraction without headers is an error} -body {
  set ext ".subckt sky130_icary_sc_hsr__hvthdr_4 KAPWR VPWR VGND SLEEP\n.ends\n.subckt x_domain KAPWR VGND sleep\nX1 KAPWR vv VGND sleep_hdr sky130_icary_sc_hsr__hvthdr_4\n.ends\n"
  lassign [::pt::run {kind headerson} $ext] rc w o
  lassign [::pt::run {kind headerson} ".subckt x_domain KAPWR VGND\n.ends\n"] rc2
  list $rc [regexp {X1 KAPWR vv VGND VGND sky130_icary_sc_hsr__hvthdr_4} $o] $rc2
} -result {0 1 1}
test patch-2.3b {loopshort: the first retention flip-flop's qbs on its qs net, the rest kept; an extraction without one is an error} -body {
  set ext [::icary::readfile [file join $::t::root tests fixtures standby mini.spice]]
  lassign [::pt::run {kind loopshort} $ext] rc w o
  lassign [::pt::run {kind loopshort} [regsub -all -line {^Xf .*$} $ext ""]] rc2 w2
  list $rc [regexp {Xf KAPWR KAPWR VGND KAPWR a q sf_qs sf_qs sky130_icary_sc_hsr__srmini} $o] [regexp {Xi1 rail VGND KAPWR VGND a n1 kinv} $o] $rc2 $w2
} -match glob -result {0 1 1 1 {patch.tcl: loopshort: no retention flip-flop in the top of *}}
test patch-2.3c {tablex2: the cell type with the largest part of the off current doubled, whichever it is; tables with no floating point are an error} -body {
  set L {"corner tt_025C_1v80" "vdd 1.8" "points 3" "v_off 0 0.02 0.04" "v_on 1.8 1.79 1.78"}
  lappend L "key 1 hdr off 1 KR" "i 1 K 1e-9 1e-9 1e-9" "i 1 R -1e-9 -1e-9 -1e-9"
  lappend L "key 2 big off 1 KR" "i 2 K 5e-9 5e-9 5e-9" "i 2 R 0 1e-9 2e-9"
  lappend L "key 3 small off 1 KR" "i 3 K 2e-9 2e-9 2e-9" "i 3 R 0 0 0"
  set t [join $L \n]\n
  lassign [::pt::run {kind tablex2} $t] rc w o
  # the other order: small's part made the larger
  lassign [::pt::run {kind tablex2} [string map {"i 3 K 2e-9 2e-9 2e-9" "i 3 K 9e-9 9e-9 9e-9"} $t]] rc2 w2
  lassign [::pt::run {kind tablex2} [string map {"i 2 R 0 1e-9 2e-9" "i 2 R 0 0 0"} $t]] rc3
  list $rc [string match "*: big (*" $w] [regexp {i 2 K 1.000000e-08 1.000000e-08} $o] [regexp {i 3 K 2e-9} $o] $rc2 [string match "*: small (*" $w2] $rc3
} -result {0 1 1 1 0 1 1}
test patch-2.4 {a damage file without a kind, or an unknown kind, is an error} -body {
  list [lindex [::pt::run {inst x} $::pt::net] 0] [lindex [::pt::run {kind melt} $::pt::net] 0]
} -result {1 1}

::t::finish
