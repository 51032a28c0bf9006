# glsim.test -- gate-level simulation against the RTL (tcl/icary/glsim.tcl,
# scripts/glsim.tcl): the Liberty function translator on every operator and
# on the kit's real hs functions (truth tables against an independent
# reading), the cell models (kit cells from Liberty functions only; a
# sequential or unknown cell refused by name), the netlist reader, and the
# comparisons: c432's routed domain against its RTL passes, a copy with one
# gate swapped fails, a small sequential design passes (reset, clock) and
# its damaged copy fails, bad inputs are errors, never passes.
# Run: tclsh tests/glsim.test
source [file join [file dirname [file normalize [info script]]] lib testlib.tcl]
source [file join $::t::root tcl icary glsim.tcl]

namespace eval ::gt {
  variable tmp [file join $::t::B tmp glsim]
  file delete -force $tmp
  file mkdir $tmp
  variable kit $::icary::glsim::kitlib
  variable top Circuit432_domain
  variable net [file join $::t::B domain Circuit432 orfs results sky130hs $top base 6_final.v]
  variable rtl [file join $::t::root tests fixtures iscas85 c432.v]
  variable hs sky130_fd_sc_hs__
  proc err {script} {
    set rc [catch {uplevel 1 $script} m o]
    list $rc [lrange [dict get $o -errorcode] 0 2] $m
  }
  proc write {name text} {
    variable tmp
    set f [file join $tmp $name]
    ::icary::writefile $f $text
    return $f
  }
  # evaluate a translated (Verilog) expression and a Liberty function with
  # && || ! (a reading independent of the translator) for one assignment
  proc vexpr {e vals} {
    set e [string map {~ ! 1'b1 1 1'b0 0} $e]
    dict for {k v} $vals { set e [regsub -all "\\m$k\\M" $e $v] }
    expr $e
  }
  proc lexpr {f vals} {
    set f [string map {& && | ||} $f]
    dict for {k v} $vals { set f [regsub -all "\\m$k\\M" $f $v] }
    expr {!![expr $f]}
  }
  # the input assignments that tell the translation from the Liberty text:
  # {} when they agree on every one
  proc differ {f ins} {
    set e [::icary::glsim::translate $f $ins]
    set bad {}
    for {set i 0} {$i < (1 << [llength $ins])} {incr i} {
      set vals {}
      set k 0
      foreach p $ins { dict set vals $p [expr {($i >> $k) & 1}]; incr k }
      if {[vexpr $e $vals] != [lexpr $f $vals]} { lappend bad $vals }
    }
    return $bad
  }
  proc run {args} {
    variable tmp
    ::icary::glsim::run [dict merge [dict create outdir [file join $tmp run]] $args]
  }
  proc pick {r} { dict filter $r key vectors compared mismatches ok }
  proc mismatchlines {log} { llength [regexp -all -inline -line {^MISMATCH vector \d+ port \S+ rtl \S+ gl \S+ inputs \S+$} [::icary::readfile $log]] }
}

# the routed c432 domain (make domain); made only when missing: it is an
# ORFS run, and the comparison holds for whatever netlist is there
if {![file isfile $::gt::net]} {
  catch {::t::need [file join build domain Circuit432 orfs results sky130hs $::gt::top base 6_final.gds]}
}

# ------------------------------------------------------------------ translator
test glsim-1.1 {every Liberty operator on its own} -body {
  lmap f {A !A A' A&B A*B {A B} A|B A+B A^B 1 0 (A) ((A))} { ::icary::glsim::translate $f }
} -result {A ~A ~A {(A & B)} {(A & B)} {(A & B)} {(A | B)} {(A | B)} {(A ^ B)} 1'b1 1'b0 A A}

test glsim-1.2 {precedence: not, then xor, then and (& * space), then or; every operation parenthesised} -body {
  lmap f {A^B&C A|B&C A+B^C !A&B {!A B+C} {A+B C} {A !B} {A (B)} {(A+B) (C+D)} A^B^C A&B&C} { ::icary::glsim::translate $f }
} -result {{((A ^ B) & C)} {(A | (B & C))} {(A | (B ^ C))} {(~A & B)} {((~A & B) | C)} {(A | (B & C))} {(A & ~B)} {(A & B)} {((A | B) & (C | D))} {(A ^ B ^ C)} {(A & B & C)}}

test glsim-1.3 {negated groups and nested parentheses} -body {
  lmap f {!(A&B) {(A B)'} !(A|(B&!C)) ((A+B)'C)' !!A A'' {!(A ^ (B C))'}} { ::icary::glsim::translate $f }
} -result {{~(A & B)} {~(A & B)} {~(A | (B & ~C))} {~(~(A | B) & C)} ~(~A) ~(~A) {~(~(A ^ (B & C)))}}

test glsim-1.4 {space as and gives the truth table of the explicit form} -body {
  set r {}
  foreach {a b} {{A B C} {A&B&C} {A !B+C} {A&!B|C} {(A+B) (!C)} {(A|B)&!C} {A' B'} {!A&!B}} {
    set ea [::icary::glsim::translate $a]
    set eb [::icary::glsim::translate $b]
    set same 1
    for {set i 0} {$i < 8} {incr i} {
      set v [dict create A [expr {$i & 1}] B [expr {($i >> 1) & 1}] C [expr {($i >> 2) & 1}]]
      if {[::gt::vexpr $ea $v] != [::gt::vexpr $eb $v]} { set same 0 }
    }
    lappend r $same
  }
  set r
} -result {1 1 1 1}

test glsim-1.5 {real hs functions as the kit's Liberty writes them} -body {
  set cells [lmap c {nand2b_1 o21ai_1 a2111oi_1 xor2_1 mux2i_1 o2bb2ai_1 nor4b_1 conb_1} { string cat $::gt::hs $c }]
  set info [::icary::glsim::libcells $::gt::kit $cells]
  set r {}
  foreach c $cells {
    set pins [dict get $info $c pins]
    set ins [dict keys [dict filter $pins script {p d} { expr {[dict get $d direction] eq "input"} }]]
    dict for {p d} $pins {
      if {[dict get $d direction] eq "output"} { lappend r [::icary::glsim::translate [dict get $d function] $ins] }
    }
  }
  join $r \n
} -result {(A_N | ~B)
((~A1 & ~A2) | ~B1)
((~A1 & ~B1 & ~C1 & ~D1) | (~A2 & ~B1 & ~C1 & ~D1))
((A & ~B) | (~A & B))
((~A0 & ~S) | (~A1 & S))
((~B1 & ~B2) | (A1_N & A2_N))
(~A & ~B & ~C & D_N)
1'b1
1'b0}

test glsim-1.6 {every output of every kit cell c432's routed domain uses, and more: the translation's truth table is the Liberty text's} -body {
  set mods [::icary::glsim::netlist [::icary::readfile $::gt::net]]
  set cells [lsearch -all -inline [dict keys [dict get $mods $::gt::top cells]] $::gt::hs*]
  lappend cells {*}[lmap c {xnor3_1 fa_1 fah_1 maj3_1 mux4_1 a222oi_1 o311ai_1 xor3_1 and4bb_1} { string cat $::gt::hs $c }]
  set cells [lsort -unique $cells]
  set info [::icary::glsim::libcells $::gt::kit $cells]
  set n 0
  set bad {}
  foreach c $cells {
    set pins [dict get $info $c pins]
    set ins [dict keys [dict filter $pins script {p d} { expr {[dict get $d direction] eq "input"} }]]
    dict for {p d} $pins {
      if {[dict get $d direction] ne "output"} continue
      incr n
      set w [::gt::differ [dict get $d function] $ins]
      if {[llength $w]} { lappend bad "$c $p: [lindex $w 0]" }
    }
  }
  list [expr {$n >= 50}] [expr {[llength $cells] >= 50 && [llength $cells] == [dict size $info]}] $bad
} -result {1 1 {}}

test glsim-1.7 {a function that cannot be read is an error naming the problem} -body {
  set r {}
  foreach f {{} {  } (A&B A&B) {A &} {A # B} 2 {A & IQ} {A | | B}} {
    lappend r [::gt::err { ::icary::glsim::translate $f {A B} "cell X pin Y" }]
  }
  join $r \n
} -match glob -result {1 {ICARY GLSIM FUNCTION} {glsim: Liberty function of cell X pin Y is empty; expected an expression of the input pins}
1 {ICARY GLSIM FUNCTION} {glsim: Liberty function of cell X pin Y is empty;*}
1 {ICARY GLSIM FUNCTION} {glsim: Liberty function of cell X pin Y "(A&B": a "(" is not closed at the end}
1 {ICARY GLSIM FUNCTION} {glsim: Liberty function of cell X pin Y "A&B)": a ")" without its "(" at character 4}
1 {ICARY GLSIM FUNCTION} {glsim: Liberty function of cell X pin Y "A &": an operand (pin, 0, 1, "(" or "!") is missing at the end}
1 {ICARY GLSIM FUNCTION} {glsim: Liberty function of cell X pin Y "A # B": character "#" at 3 is not part of a Liberty function; allowed: *}
1 {ICARY GLSIM FUNCTION} {glsim: Liberty function of cell X pin Y "2": constant "2" at character 1; allowed constants 0 and 1}
1 {ICARY GLSIM FUNCTION} {glsim: Liberty function of cell X pin Y "A & IQ": "IQ" is not an input pin; allowed: A, B}
1 {ICARY GLSIM FUNCTION} {glsim: Liberty function of cell X pin Y "A | | B": an operand * is missing at character 5 ("|")}}

# ------------------------------------------------------------------ models
test glsim-2.1 {kit models from Liberty functions: constants, three-state, an empty cell} -body {
  set cells [lmap c {conb_1 ebufn_1 decap_4} { string cat $::gt::hs $c }]
  set info [::icary::glsim::libcells $::gt::kit $cells]
  join [lmap c $cells { ::icary::glsim::model $c [dict get $info $c] }] ""
} -result {module sky130_fd_sc_hs__conb_1 (HI, LO);
  output HI;
  output LO;
  assign HI = 1'b1;
  assign LO = 1'b0;
endmodule
module sky130_fd_sc_hs__ebufn_1 (Z, A, TE_B);
  output Z;
  input A;
  input TE_B;
  assign Z = TE_B ? 1'bz : A;
endmodule
module sky130_fd_sc_hs__decap_4 ();
endmodule
}

test glsim-2.2 {a kit flip-flop, latch or clock gate is an error naming the cell} -body {
  set cells [lmap c {dfxtp_1 dlxtp_1 dlclkp_1} { string cat $::gt::hs $c }]
  set r {}
  foreach c $cells {
    lappend r [::gt::err { ::icary::glsim::cellmodels [dict create $c {pins {CLK D Q} count 1 positional 0}] }]
  }
  join $r \n
} -match glob -result {1 {ICARY GLSIM CELL} {glsim: cell sky130_fd_sc_hs__dfxtp_1 is sequential (ff(*IQ*IQ_N*)); only combinational kit cells are modelled (the flow replaces kit flip-flops with ours)}
1 {ICARY GLSIM CELL} {glsim: cell sky130_fd_sc_hs__dlxtp_1 is sequential (latch(*)); *}
1 {ICARY GLSIM CELL} {glsim: cell sky130_fd_sc_hs__dlclkp_1 is sequential (statetable(*)); *}}

test glsim-2.3 {where each cell comes from: our models, the kit's Liberty, an empty module for an unconnected fill; a connected unknown cell or a wrong pin is an error} -body {
  set ok [::icary::glsim::cellmodels [dict create \
      sky130_icary_sc_hsr__iso0n_1 {pins {A SLEEP_B X} count 2 positional 0} \
      sky130_icary_sc_hsr__hvthdr_16 {pins {SLEEP} count 1 positional 0} \
      sky130_icary_sc_hsr__tapkapwrvgnd_1 {pins {} count 9 positional 0} \
      ${::gt::hs}nand2_1 {pins {A B Y} count 1 positional 0} \
      ${::gt::hs}fill_1 {pins {} count 4 positional 0}]]
  list [dict get $ok ours] [dict get $ok kit] [dict get $ok empty] [lmap f [dict get $ok files] {file tail $f}] \
      [regexp {assign Y = \(~A \| ~B\);} [dict get $ok text]] \
      [::gt::err { ::icary::glsim::cellmodels [dict create ${::gt::hs}fill_1 {pins {VPWR} count 1 positional 0}] }] \
      [::gt::err { ::icary::glsim::cellmodels [dict create ${::gt::hs}nand2_1 {pins {A B Z} count 1 positional 0}] }] \
      [::gt::err { ::icary::glsim::cellmodels [dict create sky130_icary_sc_hsr__iso1p_1 {pins {A SLEEP_B X} count 1 positional 0}] }] \
      [::gt::err { ::icary::glsim::cellmodels [dict create ${::gt::hs}nand2_1 {pins {} count 1 positional 1}] }]
} -match glob -result {{sky130_icary_sc_hsr__hvthdr_16 sky130_icary_sc_hsr__iso0n_1 sky130_icary_sc_hsr__tapkapwrvgnd_1} sky130_fd_sc_hs__nand2_1 sky130_fd_sc_hs__fill_1 {sky130_icary_sc_hsr__hvthdr.functional.v sky130_icary_sc_hsr__iso0n.functional.v sky130_icary_sc_hsr__tapkapwrvgnd.functional.v} 1 {1 {ICARY GLSIM CELL} {glsim: cell sky130_fd_sc_hs__fill_1 (pins VPWR) has no model: it is neither in our models (cells/*/*.functional.v) nor in sky130_fd_sc_hs__tt_025C_1v80.lib or sky130_icary_sc_hsr__tt_025C_1v80.lib}} {1 {ICARY GLSIM CELL} {glsim: the netlist connects pin Z of sky130_fd_sc_hs__nand2_1, which has no such pin; its pins: Y, A, B}} {1 {ICARY GLSIM CELL} {glsim: the netlist connects pin SLEEP_B of sky130_icary_sc_hsr__iso1p_1; its model (sky130_icary_sc_hsr__iso1p.functional.v) has pins: X, A, SLEEP}} {1 {ICARY GLSIM NETLIST} {glsim: the netlist connects cell sky130_fd_sc_hs__nand2_1 by position; only named connections (.PIN(net)) are allowed}}}

test glsim-2.4 {an unreadable Liberty file is an error} -body {
  ::gt::err { ::icary::glsim::libcells [file join $::gt::tmp none.lib] {x} }
} -match glob -result {1 {ICARY GLSIM LIBERTY} {glsim: Liberty file */none.lib is missing or unreadable}}

# ------------------------------------------------------------------ netlist
test glsim-3.1 {the routed c432 netlist: its ports and its cells} -body {
  set m [dict get [::icary::glsim::netlist [::icary::readfile $::gt::net]] $::gt::top]
  set ports [dict get $m ports]
  set n 0
  dict for {c u} [dict get $m cells] { incr n [dict get $u count] }
  set inst [regexp -all -line {^\s*sky130_\S+\s+\S+\s*\(} [::icary::readfile $::gt::net]]
  list [llength [lsearch -all -index 0 $ports input]] [llength [lsearch -all -index 0 $ports output]] \
      [lsearch -inline -index 1 $ports sleep_b] [expr {$n == $inst}] \
      [dict get $m cells sky130_icary_sc_hsr__iso1p_1]
} -result {38 7 {input sleep_b {} {}} 1 {pins {A SLEEP X} count 3 positional 0}}

test glsim-3.2 {buses, ANSI headers, escaped names; an unreadable statement is an error} -body {
  set t {module m (input [3:0] a, input \b.c , output y);
  wire [1:0] w;
  assign w = a[1:0];
  cellA \u1[0]  (.A(a[0]), .B(\b.c ), .Y(y));
  cellA u2 ();
endmodule
module n (x); input x; endmodule}
  set r [::icary::glsim::netlist $t]
  list [dict get $r m ports] [dict get $r m cells] [dict keys $r] \
      [::gt::err { ::icary::glsim::netlist "module q (a); input a; foo bar baz; endmodule" }] \
      [::gt::err { ::icary::glsim::netlist "module q (a); input a; output \[x:0\] b; endmodule" }]
} -result {{{input a 3 0} {input {\b.c} {} {}} {output y {} {}}} {cellA {pins {A B Y} count 2 positional 0}} {m n} {1 {ICARY GLSIM NETLIST} {glsim: netlist: module q: cannot read the statement "foo bar baz"; expected a cell instance "cell inst (.PIN(net), ...);"}} {1 {ICARY GLSIM NETLIST} {glsim: netlist: module q: range "[x:0]" is not [msb:lsb] with integers}}}

# ------------------------------------------------------------------ c432: routed domain against the RTL
# the RTL as yosys reads it (the reading the synthesis starts from): c432.v
# drives its outputs through `assign PA = out223;` written backwards, an
# alias to yosys and an undriven port to a simulator (see glsim-4.5)
test glsim-4.1 {c432's routed domain computes its RTL: 74 structured vectors (36 inputs: all 0, all 1, each bit alone at 1 and at 0) and 500 from a fixed seed, 0 mismatches} -body {
  set r [::gt::run netlist $::gt::net nettop $::gt::top rtl $::gt::rtl rtltop Circuit432 vectors 500 seed 1 rtlview yosys]
  list [::gt::pick $r] [llength [dict get $r ours]] [expr {[llength [dict get $r kit]] > 20}] [::gt::mismatchlines [dict get $r log]]
} -result {{vectors 500 compared 574 mismatches 0 ok 1} 5 1 0}

test glsim-4.2 {a damaged copy (the first nand2_1 swapped for a nor2_1, same pins) fails with mismatches, one line each} -body {
  set text [::icary::readfile $::gt::net]
  set i [string first "${::gt::hs}nand2_1 " $text]
  set bad [::gt::write bad_c432.v [string replace $text $i [expr {$i + [string length ${::gt::hs}nand2_1] - 1}] ${::gt::hs}nor2_1]]
  set r [::gt::run netlist $bad nettop $::gt::top rtl $::gt::rtl rtltop Circuit432 vectors 500 seed 1 rtlview yosys outdir [file join $::gt::tmp run_bad]]
  list [dict get $r ok] [dict get $r vectors] [expr {[dict get $r mismatches] > 0}] \
      [expr {[::gt::mismatchlines [dict get $r log]] == [dict get $r mismatches]}] \
      [expr {[string length $text] == [string length [::icary::readfile $bad]] + 1}]
} -result {0 500 1 1 1}

test glsim-4.3 {a missing netlist or RTL file, an unknown top, an unknown argument: errors} -body {
  set none [file join $::gt::tmp none.v]
  join [list \
      [::gt::err { ::gt::run netlist $none nettop $::gt::top rtl $::gt::rtl rtltop Circuit432 }] \
      [::gt::err { ::gt::run netlist $::gt::net nettop $::gt::top rtl [list $::gt::rtl $none] rtltop Circuit432 }] \
      [::gt::err { ::gt::run netlist $::gt::net nettop nosuch rtl $::gt::rtl rtltop Circuit432 }] \
      [::gt::err { ::gt::run netlist $::gt::net nettop $::gt::top rtl $::gt::rtl rtltop nosuch }] \
      [::gt::err { ::gt::run netlist $::gt::net nettop $::gt::top rtl $::gt::rtl rtltop Circuit432 vector 5 }] \
      [::gt::err { ::gt::run netlist $::gt::net nettop $::gt::top rtl $::gt::rtl rtltop Circuit432 rtlview magic }] \
      [::gt::err { ::gt::run netlist $::gt::net nettop $::gt::top rtl {} rtltop Circuit432 }]] \n
} -match glob -result {1 {ICARY GLSIM FILE} {glsim: netlist file */build/tmp/glsim/none.v is missing or unreadable}
1 {ICARY GLSIM FILE} {glsim: RTL file */build/tmp/glsim/none.v is missing or unreadable}
1 {ICARY GLSIM NETLIST} {glsim: netlist top nosuch is not a module of 6_final.v; its modules: Circuit432_domain}
1 {ICARY GLSIM RTL} {glsim: RTL top nosuch is not a module of the RTL files (c432.v); its modules: Circuit432 DecodeChan EncodeChan PriorityA PriorityB PriorityC TopLevel432b}
1 {ICARY GLSIM ARG} {glsim: unknown argument "vector"; allowed: *}
1 {ICARY GLSIM ARG} {glsim: rtlview="magic"; allowed source * or yosys *}
1 {ICARY GLSIM ARG} {glsim: argument rtl is missing or empty;*}}

test glsim-4.4 {ports that differ between the tops are an error listing each} -body {
  set text [::icary::readfile $::gt::net]
  # the wrapper with one more input and one output renamed
  set t [string map {"    sleep_b);" "    sleep_b,\n    extra);" " input sleep_b;" " input sleep_b;\n input extra;" "out432" "out999"} $text]
  set f [::gt::write ports_c432.v $t]
  ::gt::err { ::gt::run netlist $f nettop $::gt::top rtl $::gt::rtl rtltop Circuit432 rtlview yosys }
} -result {1 {ICARY GLSIM PORTS} {glsim: Circuit432_domain (netlist) and Circuit432 (RTL) do not have the same data ports:
  netlist port out999 (output, 1 bits) is not a port of Circuit432 and not a held input (sleep, sleep_b, ret_b, mon_clk)
  netlist port extra (input, 1 bits) is not a port of Circuit432 and not a held input (sleep, sleep_b, ret_b, mon_clk)
  RTL port out432 (output) is not a port of Circuit432_domain}}

test glsim-4.5 {an RTL output driven through a backwards assign: an error as written (the port is undriven), the same as yosys reads it} -body {
  set rtl [::gt::write bw.v "module bw (a, y);\n  input a;\n  output y;\n  wire w;\n  assign w = y;\n  assign w = ~a;\nendmodule\n"]
  set net [::gt::write bw_gl.v "module bw_gl (a, y, sleep, sleep_b);\n input a;\n output y;\n input sleep;\n input sleep_b;\n sky130_fd_sc_hs__inv_1 u (.A(a), .Y(y));\nendmodule\n"]
  list [::gt::err { ::gt::run netlist $net nettop bw_gl rtl $rtl rtltop bw vectors 20 }] \
      [::gt::pick [::gt::run netlist $net nettop bw_gl rtl $rtl rtltop bw vectors 20 rtlview yosys]]
} -match glob -result {{1 {ICARY GLSIM IVERILOG} {glsim: iverilog warns on the ports of the tops*output port y is coerced to inout.}} {vectors 20 compared 24 mismatches 0 ok 1}}

test glsim-4.6 {a hierarchical netlist holding a module of the RTL top's name: an error as written, compared as yosys reads the RTL (its top renamed)} -body {
  set rtl [::gt::write hier.v "module inner (a, y);\n  input a;\n  output y;\n  assign y = ~a;\nendmodule\n"]
  set net [::gt::write hier_gl.v "module inner (a, y);\n input a;\n output y;\n sky130_fd_sc_hs__inv_1 u (.A(a), .Y(y));\nendmodule\nmodule top_gl (a, y, sleep, sleep_b);\n input a;\n output y;\n input sleep;\n input sleep_b;\n inner u_inner (.a(a), .y(y));\nendmodule\n"]
  list [::gt::err { ::gt::run netlist $net nettop top_gl rtl $rtl rtltop inner vectors 20 }] \
      [::gt::pick [::gt::run netlist $net nettop top_gl rtl $rtl rtltop inner vectors 20 rtlview yosys]]
} -match glob -result {{1 {ICARY GLSIM CLASH} {glsim: module inner is both in the RTL and in the netlist*}} {vectors 20 compared 24 mismatches 0 ok 1}}

test glsim-4.6b {structured vectors: a nand4 made a nor4 inside a 16-input NOR tree is caught by them (with one random vector); the good netlist passes} -body {
  set rtl [::gt::write nor16.v "module nor16 (a, z);\n  input \[15:0\] a;\n  output z;\n  assign z = ~|a;\nendmodule\n"]
  set body " sky130_fd_sc_hs__nor4_1 u0 (.A(a\[0\]), .B(a\[1\]), .C(a\[2\]), .D(a\[3\]), .Y(n0));\n sky130_fd_sc_hs__nor4_1 u1 (.A(a\[4\]), .B(a\[5\]), .C(a\[6\]), .D(a\[7\]), .Y(n1));\n"
  append body " sky130_fd_sc_hs__nor4_1 u2 (.A(a\[8\]), .B(a\[9\]), .C(a\[10\]), .D(a\[11\]), .Y(n2));\n sky130_fd_sc_hs__nor4_1 u3 (.A(a\[12\]), .B(a\[13\]), .C(a\[14\]), .D(a\[15\]), .Y(n3));\n"
  append body " sky130_fd_sc_hs__CELL u4 (.A(n0), .B(n1), .C(n2), .D(n3), .Y(nz));\n sky130_fd_sc_hs__inv_1 u5 (.A(nz), .Y(z));\n"
  set head "module nor16_gl (a, z, sleep, sleep_b);\n input \[15:0\] a;\n output z;\n input sleep;\n input sleep_b;\n wire n0, n1, n2, n3, nz;\n"
  set good [::gt::write nor16_gl.v "$head[string map {CELL nand4_1} $body]endmodule\n"]
  set bad [::gt::write nor16_bad.v "$head[string map {CELL nor4_1} $body]endmodule\n"]
  set g [::gt::run netlist $good nettop nor16_gl rtl $rtl rtltop nor16 vectors 200 outdir [file join $::gt::tmp run_nor16]]
  set b [::gt::run netlist $bad nettop nor16_gl rtl $rtl rtltop nor16 vectors 1 seed 7 outdir [file join $::gt::tmp run_nor16b]]
  list [::gt::pick $g] [dict get $b structured] [dict get $b compared] [dict get $b ok] [expr {[dict get $b mismatches] > 0}]
} -result {{vectors 200 compared 234 mismatches 0 ok 1} 34 35 0 1}

test glsim-4.7 {the held inputs matter: the domain asleep (sleep 1, sleep_b 0) clamps the outputs (iso0n to 0, iso1p to 1) and fails} -body {
  set r [::gt::run netlist $::gt::net nettop $::gt::top rtl $::gt::rtl rtltop Circuit432 vectors 100 seed 2 rtlview yosys \
      hold {sleep 1 sleep_b 0} outdir [file join $::gt::tmp run_asleep]]
  set gl [dict create]
  foreach {- p v} [regexp -all -inline -line {^MISMATCH vector \d+ port (\S+) rtl \S+ gl (\S+) } [::icary::readfile [dict get $r log]]] {
    dict set gl $p [lsort -unique [concat [expr {[dict exists $gl $p] ? [dict get $gl $p] : {}}] $v]]
  }
  list [dict get $r ok] [expr {[dict get $r mismatches] > 0}] [lsort -dictionary -stride 2 $gl]
} -result {0 1 {out223 0 out329 0 out370 0 out421 0 out430 1 out431 1 out432 1}}

# ------------------------------------------------------------------ small designs
namespace eval ::gt {
  # a 2-bit accumulator: asynchronous active-low reset, our retention
  # flip-flops (SLEEP_B from the wrapper's ret_b), kit xor gates, a fill,
  # a decap and our tap
  variable acc [write acc2.v {module acc2 (clk, rst_n, d, q);
  input clk, rst_n;
  input [1:0] d;
  output [1:0] q;
  reg [1:0] q;
  always @(posedge clk or negedge rst_n)
    if (!rst_n) q <= 2'b00; else q <= q ^ d;
endmodule
}]
  variable accgl {module acc2_gl (clk, rst_n, d, q, ret_b);
 input clk;
 input rst_n;
 input [1:0] d;
 output [1:0] q;
 input ret_b;
 wire n0;
 wire n1;
 sky130_fd_sc_hs__xor2_1 x0 (.A(q[0]), .B(d[0]), .X(n0));
 sky130_fd_sc_hs__xor2_1 x1 (.A(q[1]), .B(d[1]), .X(n1));
 sky130_icary_sc_hsr__srdfrtp_1 f0 (.CLK(clk), .D(n0), .RESET_B(rst_n), .SLEEP_B(ret_b), .Q(q[0]));
 sky130_icary_sc_hsr__srdfrtp_1 f1 (.CLK(clk), .D(n1), .RESET_B(rst_n), .SLEEP_B(ret_b), .Q(q[1]));
 sky130_fd_sc_hs__fill_1 FILLER_0 ();
 sky130_fd_sc_hs__decap_4 DECAP_0 ();
 sky130_icary_sc_hsr__tapkapwrvgnd_1 TAP_0 ();
endmodule
}
  variable accnet [write acc2_gl.v $accgl]
  variable accbad [write acc2_bad.v [string map {"xor2_1 x1" "or2_1 x1"} $accgl]]
  # the same without a reset (our srdfxtp): its state is never known
  variable accn [write acc2n.v {module acc2n (clk, d, q);
  input clk;
  input [1:0] d;
  output [1:0] q;
  reg [1:0] q;
  always @(posedge clk) q <= q ^ d;
endmodule
}]
  variable accnnet [write acc2n_gl.v {module acc2n_gl (clk, d, q, ret_b);
 input clk;
 input [1:0] d;
 output [1:0] q;
 input ret_b;
 wire n0;
 wire n1;
 sky130_fd_sc_hs__xor2_1 x0 (.A(q[0]), .B(d[0]), .X(n0));
 sky130_fd_sc_hs__xor2_1 x1 (.A(q[1]), .B(d[1]), .X(n1));
 sky130_icary_sc_hsr__srdfxtp_1 f0 (.CLK(clk), .D(n0), .SLEEP_B(ret_b), .Q(q[0]));
 sky130_icary_sc_hsr__srdfxtp_1 f1 (.CLK(clk), .D(n1), .SLEEP_B(ret_b), .Q(q[1]));
endmodule
}]
  # a two-stage pipeline without a reset: its outputs are known from the
  # second clock edge on
  variable pipe [write pipe2.v {module pipe2 (clk, d, q);
  input clk;
  input [1:0] d;
  output [1:0] q;
  reg [1:0] p, q;
  always @(posedge clk) begin p <= d; q <= p; end
endmodule
}]
  variable pipenet [write pipe2_gl.v {module pipe2_gl (clk, d, q, ret_b);
 input clk;
 input [1:0] d;
 output [1:0] q;
 input ret_b;
 wire p0;
 wire p1;
 sky130_icary_sc_hsr__srdfxtp_1 a0 (.CLK(clk), .D(d[0]), .SLEEP_B(ret_b), .Q(p0));
 sky130_icary_sc_hsr__srdfxtp_1 a1 (.CLK(clk), .D(d[1]), .SLEEP_B(ret_b), .Q(p1));
 sky130_icary_sc_hsr__srdfxtp_1 f0 (.CLK(clk), .D(p0), .SLEEP_B(ret_b), .Q(q[0]));
 sky130_icary_sc_hsr__srdfxtp_1 f1 (.CLK(clk), .D(p1), .SLEEP_B(ret_b), .Q(q[1]));
endmodule
}]
  variable pipebad [write pipe2_bad.v [string map {".D(p0)" ".D(p1)" ".D(p1), .SLEEP_B(ret_b), .Q(q\[1\])" ".D(p0), .SLEEP_B(ret_b), .Q(q\[1\])"} [::icary::readfile [file join $tmp pipe2_gl.v]]]]
  proc seq {net args} {
    variable acc
    variable tmp
    run netlist $net nettop acc2_gl rtl $acc rtltop acc2 vectors 200 seed 3 clock clk reset rst_n reset_active 0 outdir [file join $tmp run_seq] {*}$args
  }
}

test glsim-5.1 {sequential: reset cycles, then a random input every cycle, outputs compared after each rising edge} -body {
  set r [::gt::seq $::gt::accnet]
  list [::gt::pick $r] [dict get $r ours] [dict get $r kit] [dict get $r empty]
} -result {{vectors 200 compared 206 mismatches 0 ok 1} {sky130_icary_sc_hsr__srdfrtp_1 sky130_icary_sc_hsr__tapkapwrvgnd_1} {sky130_fd_sc_hs__decap_4 sky130_fd_sc_hs__xor2_1} sky130_fd_sc_hs__fill_1}

test glsim-5.2 {sequential: the damaged copy (an xor swapped for an or) fails; skipped cycles are not compared} -body {
  set r [::gt::seq $::gt::accbad skip 10]
  list [dict get $r ok] [dict get $r vectors] [dict get $r compared] [expr {[dict get $r mismatches] > 0}]
} -result {0 200 196 1}

test glsim-5.3 {sequential without a reset whose outputs are never known: no vector compared, not a pass; with warmup 0, x on both sides are mismatches} -body {
  set r [::gt::run netlist $::gt::accnnet nettop acc2n_gl rtl $::gt::accn rtltop acc2n vectors 200 seed 3 clock clk outdir [file join $::gt::tmp run_seqn]]
  set r0 [::gt::run netlist $::gt::accnnet nettop acc2n_gl rtl $::gt::accn rtltop acc2n vectors 200 seed 3 clock clk warmup 0 outdir [file join $::gt::tmp run_seqn0]]
  list [::gt::pick $r] [dict get $r warmup] [lindex [split [::icary::readfile [dict get $r log]] \n] 0] \
       [::gt::pick $r0] [lindex [split [::icary::readfile [dict get $r0 log]] \n] 0]
} -result {{vectors 200 compared 0 mismatches 0 ok 0} 206 {RESULT vectors 200 structured 6 compared 0 mismatches 0 warmup 206} {vectors 200 compared 206 mismatches 206 ok 0} {MISMATCH vector 0 port q rtl xx gl xx inputs 0}}
test glsim-5.3b {sequential without a reset (issue 48, tiny2): compared from the first vector whose RTL outputs are known (a two-stage pipeline: one vector of warm-up); the same netlist with its stages crossed fails} -body {
  set r [::gt::run netlist $::gt::pipenet nettop pipe2_gl rtl $::gt::pipe rtltop pipe2 vectors 200 seed 3 clock clk outdir [file join $::gt::tmp run_pipe]]
  set b [::gt::run netlist $::gt::pipebad nettop pipe2_gl rtl $::gt::pipe rtltop pipe2 vectors 200 seed 3 clock clk outdir [file join $::gt::tmp run_pipeb]]
  list [::gt::pick $r] [dict get $r warmup] [dict get $b ok] [expr {[dict get $b mismatches] > 0}]
} -result {{vectors 200 compared 205 mismatches 0 ok 1} 1 0 1}

test glsim-5.4 {bad sequential arguments are errors} -body {
  join [list \
      [::gt::err { ::gt::seq $::gt::accnet clock nosuch }] \
      [::gt::err { ::gt::seq $::gt::accnet clock "" }] \
      [::gt::err { ::gt::seq $::gt::accnet reset_active low }] \
      [::gt::err { ::gt::seq $::gt::accnet skip 200 }]] \n
} -result {1 {ICARY GLSIM PORTS} {glsim: acc2_gl (netlist) and acc2 (RTL) do not have the same data ports:
  clock port nosuch is not a 1-bit input of both tops; inputs: clk, rst_n, d}
1 {ICARY GLSIM ARG} {glsim: reset port rst_n given without a clock port; a reset needs clock}
1 {ICARY GLSIM ARG} {glsim: reset_active="low"; allowed 0 or 1}
1 {ICARY GLSIM ARG} {glsim: skip=200 leaves none of the 200 vectors compared; allowed 0..199}}

# ------------------------------------------------------------------ the command
namespace eval ::gt {
  proc cli {args} {
    set rc [catch {exec [info nameofexecutable] [file join $::t::root scripts glsim.tcl] {*}$args 2>@1} out]
    list $rc $out
  }
}
test glsim-6.1 {scripts/glsim.tcl: a result file of key value lines ending in the verdict, no absolute path} -body {
  set out [file join $::gt::tmp cli.txt]
  set c [::gt::cli $::gt::accnet acc2_gl $::gt::acc acc2 [file join $::gt::tmp run_cli] $out -clock clk -reset rst_n -reset_active 0 -vectors 50 -seed 9]
  set t [::icary::readfile $out]
  set d [::t::report $out]
  list $c [lindex [split [string trim $t] \n] end] [dict get $d vectors] [dict get $d mismatches] [dict get $d mode] [regexp {(^|\s)/} $t]
} -result {{0 {}} {verdict pass} 50 0 {sequential clock clk reset rst_n} 0}

test glsim-6.2 {scripts/glsim.tcl: mismatches give verdict fail; a run that cannot compare exits 1 and leaves no result} -body {
  set out [file join $::gt::tmp cli.txt]
  set a [::gt::cli $::gt::accbad acc2_gl $::gt::acc acc2 [file join $::gt::tmp run_cli] $out -clock clk -reset rst_n -reset_active 0 -vectors 50]
  set fail [lindex [split [string trim [::icary::readfile $out]] \n] end]
  set b [::gt::cli [file join $::gt::tmp none.v] acc2_gl $::gt::acc acc2 [file join $::gt::tmp run_cli] $out]
  set c [::gt::cli $::gt::accnet acc2_gl $::gt::acc acc2 [file join $::gt::tmp run_cli] $out -vectorz 5]
  list [lindex $a 0] $fail [lindex $b 0] [file exists $out] [lindex $b 1] [lindex $c 0] [lindex [split [lindex $c 1] \n] 0]
} -match glob -result {0 {verdict fail} 1 0 {glsim.tcl: glsim: netlist file */none.v is missing or unreadable*} 1 {glsim.tcl: option "-vectorz" is unknown; allowed: -vectors, -seed, -clock, -reset, -reset_active, -reset_cycles, -skip, -rtlview, -unobserved, -resetfile}}

::t::finish
