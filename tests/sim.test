# sim.test -- the Verilog models parse and agree with the definitions and
# schematics; every cell's post-layout simulation passes at every corner
# (truth table with VPWR on and off, tie levels, header Ron/Ioff, isolation
# crowbar); and the damaged copies of tests/cases/mutants-sim/ are caught by
# the check each one is meant for.  Run: tclsh tests/sim.test
source [file join [file dirname [file normalize [info script]]] lib testlib.tcl]
source [file join $::t::root cells cells.tcl]

set corners {tt_025C_1v80 ss_100C_1v60}
set lib $::icary::library
set simcells {}
set funcs {}
foreach {n f m p} $::icary::cells {
  if {[dict get [::icary::sim::cellinfo $n] class] in {logic tie switch}} {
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

test sim-1.90 {yosys check catches a damaged model (a missing semicolon)} -body {
  set text [::icary::readfile [::icary::sim::model iso0n]]
  set bad [tmpfile bad.v [regsub {assign X = A & SLEEP_B;} $text {assign X = A \& SLEEP_B}]]
  list [string equal $text [::icary::readfile $bad]] [yosys_ok $bad]
} -result {0 0}

set i 0
foreach n $simcells {
  set ci [::icary::sim::cellinfo $n]
  set f [dict get $ci func]
  test sim-2.[incr i] "$n: module in both models; ports = definition pins, pp ports = hand schematic ports" -body {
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
  if {$f eq "hvthdr"} continue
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

test sim-5.5 {damaged copies are drawn at build time: no GDS under tests/cases/mutants-sim} -body {
  glob -nocomplain -directory $::t::root/tests/cases/mutants-sim *.gds *.mag
} -result {}

file delete -force [file join $::t::B tmp sim.test.[pid]]
::t::finish
