# sim.test -- the Verilog models parse and agree with the definitions and
# schematics; every cell's post-layout simulation passes at every corner
# (truth table with VPWR on and off, tie levels, header Ron/Ioff, isolation
# crowbar, retention flip-flop sequences against the Verilog model); the
# retention models behave as specified; and the damaged copies of tests/cases/mutants-sim/ are caught by
# the check each one is meant for.  Run: tclsh tests/sim.test
source [file join [file dirname [file normalize [info script]]] lib testlib.tcl]
source [file join $::t::root cells cells.tcl]

set corners {tt_025C_1v80 ss_100C_1v60}
set lib $::icary::library
set simcells {}
set funcs {}
foreach {n f m p} $::icary::cells {
  if {[dict get [::icary::sim::cellinfo $n] class] in {logic tie switch seq}} {
    lappend simcells $n
    if {$f ni $funcs} { lappend funcs $f }
  }
}
set mutants [lmap f [glob -directory $::t::root/tests/cases/mutants-sim *.tcl] {file rootname [file tail $f]}]
set need {reports/sim.txt reports/headers.txt}
foreach m $mutants { lappend need build/reports/sim/mut_$m.txt }
::t::need {*}$need

proc yosys_ok {file} {
  expr {![catch {exec yosys -q -p "read_verilog [list $file]" 2>@1} out]}
}
# iverilog -g2012 -Wall on the files: "" when it compiles with no output
# (no warning, no error), else the output
proc iverilog_out {args} {
  set o [file join $::t::B tmp sim.test.[pid] iv.out]
  file mkdir [file dirname $o]
  catch {exec iverilog -g2012 -Wall -o $o {*}$args 2>@1} out
  return [string trim $out]
}
proc tmpfile {name text} {
  set f [file join $::t::B tmp sim.test.[pid] $name]
  ::icary::writefile $f $text
  return $f
}

# ---- Verilog models

set i 0
foreach f $funcs {
  foreach pp {0 1} {
    set v [::icary::sim::model $f $pp]
    test sim-1.[incr i] "[file tail $v]: exists and yosys read_verilog accepts it" -body {
      list [file isfile $v] [yosys_ok $v]
    } -result {1 1}
  }
}

set i 0
foreach f $funcs {
  foreach pp {0 1} {
    set v [::icary::sim::model $f $pp]
    test sim-1.[expr {50 + [incr i]}] "[file tail $v]: iverilog -g2012 -Wall compiles it with no warning" -body {
      iverilog_out $v
    } -result {}
  }
}

test sim-1.91 {the iverilog check catches a damaged model (wrapper port Q bound to 2 bits)} -body {
  set text [::icary::readfile [::icary::sim::model srdfxtp 1]]
  set bad [tmpfile bad_width.v [string map {{.Q(Q),} {.Q({Q, Q}),}} $text]]
  list [string equal $text [::icary::readfile $bad]] [expr {[iverilog_out $bad] ne ""}]
} -result {0 1}

test sim-1.90 {yosys check catches a damaged model (a missing semicolon)} -body {
  set text [::icary::readfile [::icary::sim::model iso0n]]
  set bad [tmpfile bad.v [regsub {assign X = A & SLEEP_B;} $text {assign X = A \& SLEEP_B}]]
  list [string equal $text [::icary::readfile $bad]] [yosys_ok $bad]
} -result {0 0}

set i 0
foreach n $simcells {
  set ci [::icary::sim::cellinfo $n]
  set f [dict get $ci func]
  test sim-2.[incr i] "$n: module in both models; ports = definition pins, pp ports = LVS schematic ports" -body {
    set m [::icary::sim::modules [::icary::sim::model $f]]
    set mp [::icary::sim::modules [::icary::sim::model $f 1]]
    set sch [file join $::t::root cells $f $n.spice]
    list [lsort [dict get $m $n]] [lsort [dict get $mp $n]] [lsort [dict get $mp ${lib}__$f]]
  } -result [list [lsort [dict keys [dict get $ci pins]]] \
      [lsort [::icary::sim::ports [file join $::t::root cells $f $n.spice] $n]] \
      [lsort [::icary::sim::ports [file join $::t::root cells $f $n.spice] $n]]]
}

# the model's assign and the definition's (Liberty) function agree on every
# input combination
proc agree {func {file ""}} {
  set n [lindex [lmap {c f m p} $::icary::cells {if {$f eq $func} {set c} else continue}] 0]
  set ci [::icary::sim::cellinfo $n]
  set ins {}
  set fn {}
  dict for {p a} [dict get $ci pins] {
    if {[dict get $a direction] eq "input"} { lappend ins $p } else { dict set fn $p [dict get $a function] }
  }
  set as [::icary::sim::assigns $func $file]
  set bad {}
  for {set k 0} {$k < (1 << [llength $ins])} {incr k} {
    set vals [::icary::sim::state $ins $k]
    dict for {o ex} $fn {
      if {![dict exists $as $o]} { lappend bad "$o: no assign"; continue }
      set a [::icary::sim::evalexpr [dict get $as $o] $vals]
      set b [::icary::sim::evalexpr $ex $vals]
      if {$a != $b} { lappend bad "$o at [dict values $vals]: verilog $a definition $b" }
    }
  }
  return $bad
}
set i 0
foreach f $funcs {
  # (no assign: the header; the flip-flops, class seq, are checked by the
  # capture and retention simulations)
  set c [lindex [lmap {c f2 m p} $::icary::cells {if {$f2 eq $f} {set c} else continue}] 0]
  if {$f eq "hvthdr" || [dict get [::icary::sim::cellinfo $c] class] eq "seq"} continue
  test sim-3.[incr i] "$f: the Verilog assign equals the definition's function on every input" -body {
    agree $f
  } -result {}
}
test sim-3.90 {the comparison catches a damaged model (iso0n with | for &)} -body {
  set text [::icary::readfile [::icary::sim::model iso0n]]
  set bad [tmpfile iso0n_or.v [string map {{assign X = A & SLEEP_B;} {assign X = A | SLEEP_B;}} $text]]
  llength [agree iso0n $bad]
} -result 2
test sim-3.91 {the header model has no assign (no logic output)} -body {
  ::icary::sim::assigns hvthdr
} -result {}

test sim-3.92 {the walk visits every single-input transition once (n = 1, 2, 3)} -body {
  set res {}
  foreach n {1 2 3} {
    set w [::icary::sim::walk $n]
    set edges {}
    foreach a [lrange $w 0 end-1] b [lrange $w 1 end] { lappend edges $a>$b }
    set single 1
    foreach a [lrange $w 0 end-1] b [lrange $w 1 end] {
      set x [expr {$a ^ $b}]
      if {$x == 0 || ($x & ($x - 1))} { set single 0 }
    }
    lappend res [llength $w] [llength [lsort -unique $edges]] $single [lindex $w 0] [lindex $w end]
  }
  set res
} -result {3 2 1 0 0 9 8 1 0 0 25 24 1 0 0}

test sim-3.93 {expressions outside one-bit logic are refused, not guessed} -body {
  list [catch {::icary::sim::evalexpr {A + 2} {A 1}}] [catch {::icary::sim::evalexpr {B} {A 1}}] \
       [::icary::sim::evalexpr {!(A&B)|1'b0} {A 1 B 1}] [::icary::sim::evalexpr {~A ^ B} {A 0 B 1}]
} -result {1 1 0 0}

# ---- every cell, every corner

set i 0
foreach n $simcells {
  set class [dict get [::icary::sim::cellinfo $n] class]
  foreach c $corners {
    test sim-4.[incr i] "$n at $c: post-layout simulation passes ($class)" -body {
      set r [::t::report [::t::rpt sim $n.$c]]
      set res [list [dict get $r ok] [dict get $r fails] [expr {[dict get $r vectors] > 0}]]
      if {$class eq "logic"} {
        # every combination and every single-input transition, VPWR on and off
        set k [llength [dict get $r inputs]]
        lappend res [expr {[dict get $r combinations] == (1 << $k)}] \
                    [expr {[dict get $r transitions] == $k * (1 << $k)}]
      } elseif {$class eq "seq"} {
        # captures, two retentions saving both values, VPWR at 0 for >= 200 ns,
        # and Q as well as qs compared (srdfrtp: reset pulses too)
        set vdd [dict get $r vdd]
        lappend res [expr {[dict get $r cycles] >= 8 && [dict get $r ignored_edges] >= 20 \
                           && [dict get $r q_checked] >= 20 && [dict get $r qs_checked] >= [dict get $r q_checked] \
                           && ([dict get $r resets] > 0) == [string match *srdfrtp* $n]}] \
                    [expr {[dict get $r retentions] == 2 && [lsort [dict get $r retained]] eq {0 1} \
                           && [dict get $r hold_ns] >= 200 && [dict get $r vpwr_hold_max_mv] < 0.05 * $vdd * 1000}]
      } else {
        lappend res 1 1
      }
      set res
    } -result {1 0 1 1 1}
  }
}

test sim-4.90 {headers: the schematic's Ron*W at tt is the kit-anchor figure (3.9..4.3 kohm*um, +-5 %)} -body {
  set bad {}
  foreach n $simcells {
    if {![string match *hvthdr* $n]} continue
    set r [::t::report [::t::rpt sim $n.tt_025C_1v80]]
    set rw [expr {[dict get $r ron_sch] * [dict get $r w]}]
    if {$rw < 3900 * 0.95 || $rw > 4300 * 1.05} { lappend bad "$n: $rw ohm*um" }
  }
  set bad
} -result {}

test sim-4.91 {the committed tables list every simulated cell at every corner, all passing} -body {
  set s [::icary::readfile $::t::root/reports/sim.txt]
  set h [::icary::readfile $::t::root/reports/headers.txt]
  set bad {}
  foreach n $simcells {
    foreach c $corners {
      set t [expr {[string match *hvthdr* $n] ? $h : $s}]
      if {![regexp -line "^$n\\s+(\\S+\\s+)?$c\\s.*\\syes(\\s|\$)" $t]} {
        lappend bad "$n $c"
      }
    }
  }
  list $bad [regexp -all -line {\sNO(\s|$)} $s$h]
} -result {{} 0}

# ---- damaged copies

test sim-5.1 {iso0n with A and SLEEP_B swapped: LVS fails; the simulation cannot see it (A & SLEEP_B is symmetric)} -body {
  set r [::t::report [::t::rpt sim mut_iso0n_swap]]
  list [dict get $r lvs_match] [dict get $r sim_ok] [dict get $r fails]
} -result {0 1 0}

test sim-5.2 {iso0n with X moved onto the NAND output: the truth-table check and LVS fail} -body {
  set r [::t::report [::t::rpt sim mut_iso0n_outy]]
  list [dict get $r lvs_match] [dict get $r sim_ok] [expr {[dict get $r fails] > 0}]
} -result {0 0 1}

test sim-5.3 {iso0n without its SLEEP_B stack nfet: truth table, isolation (crowbar, clamp) and LVS fail} -body {
  set r [::t::report [::t::rpt sim mut_iso0n_nostack]]
  list [dict get $r lvs_match] [dict get $r sim_ok] [dict get $r iso_ok] \
       [expr {[dict get $r crowbar_ratio] > 1e-3}] [expr {[dict get $r fails] > 0}]
} -result {0 0 0 1 1}

test sim-5.4 {hvthdr_4 with one drain strip cut off VPWR: Ron check (W 4.48 um) and LVS fail} -body {
  set r [::t::report [::t::rpt sim mut_hvthdr4_cut]]
  set good [::t::report [::t::rpt sim ${lib}__hvthdr_4.tt_025C_1v80]]
  list [dict get $r lvs_match] [dict get $r sim_ok] [expr {[dict get $r ron_ratio] > 1.5}] \
       [expr {[dict get $r ron] > 1.5 * [dict get $good ron]}] [dict get $r w]
} -result {0 0 1 1 4.48}

test sim-5.6 {srdfxtp with D and CLK swapped: LVS and the simulation against the Verilog model both fail (the intact cell passes the same sequence)} -body {
  set r [::t::report [::t::rpt sim mut_srdfxtp_swap]]
  set good [::t::report [::t::rpt sim ${lib}__srdfxtp_1.tt_025C_1v80]]
  list [dict get $r lvs_match] [dict get $r sim_ok] [expr {[dict get $r fails] > 0}] \
       [dict get $good ok] [expr {[dict get $r samples] == [dict get $good samples]}]
} -result {0 0 1 1 1}

test sim-5.5 {damaged copies are drawn at build time: no GDS under tests/cases/mutants-sim} -body {
  glob -nocomplain -directory $::t::root/tests/cases/mutants-sim *.gds *.mag
} -result {}

# ---- retention models: behaviour on a scenario written for the test
# Each step is {delay_ns action}; "P tag" prints tag and Q (and IQ for the pp
# model).  The expected letters come from the cell description (preamble of
# the definitions): x is unknown.
proc behave {func pp {file ""}} {
  if {$file eq ""} { set file [::icary::sim::model $func $pp] }
  set top ${::lib}__${func}_1
  set rst [string match *rtp $func]
  set ins [expr {$rst ? {CLK D RESET_B SLEEP_B} : {CLK D SLEEP_B}}]
  set ports [dict get [::icary::sim::modules $file] $top]
  set steps {
    0 {CLK=0; D=0; SLEEP_B=1; RESET_B=1; kap=1; vp=1;}
    5 {D=1;} 5 {CLK=1;} 5 {CLK=0;} 1 {P A}
    5 {SLEEP_B=0;} 5 {D=0;} 5 {CLK=1;} 5 {CLK=0;} 1 {P B}
    5 {RESET_B=0;} 5 {P R} 5 {RESET_B=1;}
    5 {vp=0;} 5 {P C} 5 {CLK=1;} 5 {CLK=0;} 5 {RESET_B=0;} 5 {RESET_B=1;} 5 {vp=1;} 5 {P D}
    5 {SLEEP_B=1;} 5 {P E}
    5 {D=0;} 5 {CLK=1;} 5 {CLK=0;} 1 {P F}
    5 {vp=0;} 5 {vp=1;} 5 {P G}
    5 {D=1;} 5 {CLK=1;} 5 {CLK=0;} 1 {P H}
    5 {SLEEP_B=0;} 5 {kap=0;} 5 {kap=1;} 5 {SLEEP_B=1;} 5 {P I}
    5 {D=0;} 5 {CLK=1;} 5 {CLK=0;} 1 {P K}
    5 {SLEEP_B=0;} 5 {CLK=1;} 5 {SLEEP_B=1;} 5 {P J} 5 {CLK=0;}
    5 {D=1;} 5 {CLK=1;} 5 {CLK=0;} 1 {P L}
    5 {RESET_B=0;} 5 {P M} 5 {CLK=1;} 5 {CLK=0;} 5 {P N} 5 {RESET_B=1;} 5 {P O}
    5 {D=1;} 5 {CLK=1;} 5 {CLK=0;} 1 {P T}
    5 {SLEEP_B=0;} 5 {RESET_B=0;} 5 {P U} 5 {RESET_B=1;} 5 {SLEEP_B=1;} 5 {P V}
    5 {SLEEP_B=0;} 5 {RESET_B=0;} 5 {SLEEP_B=1;} 5 {P W} 5 {RESET_B=1;}
  }
  set v "`timescale 1ns / 1ps\n`default_nettype none\nmodule tb;\n"
  append v "    reg [join [concat $ins kap vp] {, }];\n    wire Q;\n"
  if {$pp} {
    append v "    wire KAPWR = kap;\n    wire VPWR = vp;\n    wire VGND = 1'b0;\n    wire VPB = kap;\n    wire VNB = 1'b0;\n"
  }
  append v "    $top dut ([join [lmap p $ports {format .%s(%s) $p $p}] {, }]);\n    initial begin\n"
  foreach {d a} $steps {
    if {!$rst} { set a [regsub -all {RESET_B=.;} $a ""] }
    if {!$pp} { set a [regsub -all {(kap|vp)=.;} $a ""] }
    if {[string trim $a] eq ""} { append v "        #$d;\n"; continue }
    if {[regexp {^P (\w)$} $a -> tag]} {
      append v "        #$d \$display(\"$tag%b%b\", Q, dut.base.IQ);\n"
    } else {
      append v "        #$d $a\n"
    }
  }
  append v "        #1 \$finish;\n    end\nendmodule\n"
  set dir [file join $::t::B tmp sim.test.[pid] behave]
  file mkdir $dir
  set tb [tmpfile behave/tb_${func}_$pp.v $v]
  set o [file join $::t::B tmp sim.test.[pid] iv.out]
  set w [iverilog_out $tb $file]
  if {$w ne ""} { return "iverilog: $w" }
  set out [exec vvp -n $o]
  return [join [regexp -all -inline -line {^[A-Z][01xz]{2}$} $out]]
}

# A captured 1; B CLK ignored in retention; R RESET_B ignored in retention;
# C Q x with VPWR down, state kept; D Q back with VPWR; E restore; F capture;
# G VPWR lost without retention: x; H capture; I KAPWR lost: x; K capture 0;
# J restore with CLK high: x; L capture 1; M/N RESET_B = 0 clears, CLK
# ignored; O released; T capture 1; U/V a RESET_B pulse in retention is
# ignored; W RESET_B still low when SLEEP_B rises clears (srdfrtp).
set want(srdfxtp,1) {A11 B11 R11 Cx1 D11 E11 F00 Gxx H11 Ixx K00 Jxx L11 M11 N11 O11 T11 U11 V11 W11}
set want(srdfrtp,1) {A11 B11 R11 Cx1 D11 E11 F00 Gxx H11 Ixx K00 Jxx L11 M00 N00 O00 T11 U11 V11 W00}
# no power pins: only the SLEEP_B / RESET_B behaviour
set want(srdfxtp,0) {A11 B11 R11 C11 D11 E11 F00 G00 H11 I11 K00 Jxx L11 M11 N11 O11 T11 U11 V11 W11}
set want(srdfrtp,0) {A11 B11 R11 C11 D11 E11 F00 G00 H11 I11 K00 Jxx L11 M00 N00 O00 T11 U11 V11 W00}
set i 0
foreach f {srdfxtp srdfrtp} {
  foreach pp {1 0} {
    test sim-6.[incr i] "$f model[expr {$pp ? " (power pins)" : ""}]: retention, clock gating, power loss, reset as specified" -body {
      behave $f $pp
    } -result $want($f,$pp)
  }
}
test sim-6.90 {the behaviour check catches damaged models (clock not gated by SLEEP_B; no state loss without retention; reset not gated)} -body {
  set res {}
  set text [::icary::readfile [::icary::sim::model srdfxtp 1]]
  set bad1 [tmpfile nogate.v [string map {{if (SLEEP_B === 1'b0) begin} {if (1'b0) begin}} $text]]
  set bad2 [tmpfile noloss.v [string map {{(VPWR !== 1'b1 && SLEEP_B !== 1'b0)} {1'b0}} $text]]
  set rtext [::icary::readfile [::icary::sim::model srdfrtp 1]]
  set bad3 [tmpfile nogate_rst.v [string map {{if (SLEEP_B !== 1'b0 && RESET_B !== 1'b1)} {if (RESET_B !== 1'b1)}} $rtext]]
  foreach b [list $bad1 $bad2] { lappend res [expr {[::icary::readfile $b] ne $text}] [expr {[behave srdfxtp 1 $b] ne $want(srdfxtp,1)}] }
  lappend res [expr {[::icary::readfile $bad3] ne $rtext}] [expr {[behave srdfrtp 1 $bad3] ne $want(srdfrtp,1)}]
  set res
} -result {1 1 1 1 1 1}

test sim-6.91 {the stimulus data gives the deck and the testbench the same edges; VPWR ramps to 0 and is held >= 200 ns} -body {
  set res {}
  foreach f {srdfxtp srdfrtp} {
    set top ${lib}__${f}_1
    set st [::icary::sim::seqstim $top]
    set vdd 1.8
    # rising CLK edges in the PWL = rising CLK events = cycles + ignored
    set pwl [::icary::sim::seqpwl $st CLK $vdd]
    set pts [regexp -all -inline {\S+} [string range $pwl 4 end-1]]
    set rises 0
    foreach {t0 v0} [lrange $pts 0 end-2] {t1 v1} [lrange $pts 2 end] {
      if {$v0 == 0 && $v1 == $vdd} { incr rises }
    }
    set ev [llength [lsearch -all -index 1 -inline [lsearch -all -inline -index 2 [dict get $st events] 1] CLK]]
    set tb [::icary::sim::seqtb $st [dict get [::icary::sim::modules [::icary::sim::model $f 1]] $top]]
    set tbrise [regexp -all {CLK = 1'b1;} $tb]
    set holds [lmap h [dict get $st holds] {expr {[lindex $h 1] - [lindex $h 0] >= 200000}}]
    set zero [lsearch -all -inline -index 1 [dict get $st vpwr] 0]
    lappend res [expr {$rises == $ev && $tbrise == $ev && $ev == [dict get $st cycles] + [dict get $st ignored]}] \
        $holds [llength $zero] [regexp -all {\$display\("S } $tb] [llength [dict get $st samples]]
  }
  list [lindex $res 0] [lindex $res 1] [lindex $res 2] [expr {[lindex $res 3] == [lindex $res 4]}] \
       [lindex $res 5] [lindex $res 6] [lindex $res 7] [expr {[lindex $res 8] == [lindex $res 9]}]
} -result {1 {1 1} 4 1 1 {1 1} 4 1}

test sim-6.92 {seqstim refuses a cell that is not a flip-flop, naming it} -body {
  list [catch {::icary::sim::seqstim ${lib}__iso0n_1} msg] [string match *iso0n_1*seq* $msg]
} -result {1 1}

file delete -force [file join $::t::B tmp sim.test.[pid]]
::t::finish
