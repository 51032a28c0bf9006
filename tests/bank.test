# bank.test -- the nine-step canary banks (bank/banks.tcl, tcl/icary/bank.tcl):
# the thermometer code and order checks on made-up data, then the figures of
# make bank-check: both banks clean in both DRC decks, LVS against the
# netlist written from the description, the nine steps in order by the DC
# sweep at every retention corner, and the readout transient counting up
# with no bubble; the committed LEF and the Verilog model.
# Run: tclsh tests/bank.test
source [file join [file dirname [file normalize [info script]]] lib testlib.tcl]
source [file join $::t::root tcl icary retention.tcl]
source [file join $::t::root tcl icary bank.tcl]
source [file join $::t::root tcl icary bankcheck.tcl]

namespace eval ::t::bank {
  proc err {script} { list [catch {uplevel 1 $script} m] $m }
  variable banks [dict keys [::icary::bank::banks]]
}

test bank-1.1 {code: the count of lost states; a lost step below a kept one, or an x, is a bubble} -body {
  list [::icary::bank::code {1 1 1 1 1 1 0 0 0} 1] [::icary::bank::code {0 0 0 0 0 0 0 0 0} 0] \
       [::icary::bank::code {1 1 0 1 1 1 0 0 0} 1] [::icary::bank::code {0 0 0 0 0 1 1 x 1} 0] \
       [::icary::bank::code {1 1 1 1 1 1 1 1 1} 0]
} -result {{3 0} {0 0} {4 1} {3 1} {9 0}}

test bank-1.2 {order: each step the spacing above the one below, step 1 above the core; each failure named} -body {
  list [lrange [::icary::bank::order 0.075 {0.085 0.09 0.095 0.1 0.11 0.12 0.19 0.195 0.2}] 0 1] \
       [lindex [::icary::bank::order 0.075 {0.085 0.09 0.095 0.1 0.11 0.12 0.19 0.19 0.2}] 2] \
       [lindex [::icary::bank::order 0.075 {0.07 0.09 0.095 0.1 0.11 0.12 0.19 0.195 0.2}] 2]
} -result {{1 {0.01 0.005 0.005 0.005 0.01 0.01 0.07 0.005 0.005}} {step 8 (190 mV) not 5 mV above step 7 (190 mV)} {step 1 (70 mV) not 5 mV above the core cell (75 mV)}}

test bank-1.3 {description: two banks of nine steps, one per state; errors name the bank} -body {
  list [lmap b $::t::bank::banks {dict get [::icary::bank::get $b] state}] \
       [lmap b $::t::bank::banks {dict size [dict get [::icary::bank::get $b] steps]}] \
       [::t::bank::err {::icary::bank::get nosuch}]
} -result {{1 0} {9 9} {1 {bank: unknown bank "nosuch"; allowed: sky130_icary_sc_hsr__canarybank1, sky130_icary_sc_hsr__canarybank0}}}

test bank-1.4 {netlists from the description: every step once, in row order between taps; LVS reference ports} -body {
  set b [lindex $::t::bank::banks 0]
  set v [::icary::bank::verilog $b]
  set s [::icary::bank::spice $b]
  list [llength [regexp -all -inline {\.Q\(Q\d\)} $v]] [llength [regexp -all -inline -line {^Xi\d+ .*tapkapwrvgnd_1$} $s]] \
       [regexp -line {^\.subckt \S+ CLK D SLEEP_B Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 KAPWR VPWR VGND$} $s]
} -result {9 10 1}

test bank-1.5 {the Verilog model: nine flip-flops write and hold (iverilog, tests/cases/bank/tb.v)} -body {
  set d [file join $::t::B tmp bank]
  file mkdir $d
  exec iverilog -o [file join $d tb.vvp] [file join $::t::root tests cases bank tb.v] \
    [file join $::t::root bank sky130_icary_sc_hsr__canarybank.functional.v] \
    [file join $::t::root cells srdfxtp sky130_icary_sc_hsr__srdfxtp.functional.v]
  lrange [split [exec vvp -n [file join $d tb.vvp]] \n] 0 1
} -result {111111111 111111111}

test bank-1.6 {the committed Verilog model is the one written from bank/banks.tcl (make bank-views)} -body {
  set f [file join $::t::root bank sky130_icary_sc_hsr__canarybank.functional.v]
  set g [::icary::bank::functional]
  # damaged description: a bank whose core is another family must change it
  set m [string map {"sky130_icary_sc_hsr__srdfxtp s9" "sky130_icary_sc_hsr__srdfrtp s9"} $g]
  list [expr {[::icary::readfile $f] eq $g}] [expr {[::icary::readfile $f] eq $m}] \
       [regexp -all {\.Q\(Q\d\)} $g]
} -result {1 0 18}

# ---- the figures of make bank-check
::t::need bank-check bank
set corners [dict keys [::icary::ret::config corners]]

test bank-2.1 {both banks: 0 errors in Magic and KLayout DRC, LVS match against the netlist from the description} -body {
  set bad {}
  foreach b $::t::bank::banks {
    foreach deck {magic klayout} {
      set r [::t::report [::t::rpt drc $b.$deck]]
      if {[dict get $r total] != 0} { lappend bad "$b $deck: [dict get $r total]" }
    }
    set r [::t::report [::t::rpt lvs $b]]
    if {[dict get $r match] != 1 || [dict get $r tally] != 1} { lappend bad "$b lvs: [dict get $r reason]" }
  }
  set bad
} -result {}

proc ::t::bank::orderrpt {b k} {
  set r [::t::report [file join $::t::B reports bank $b.$k.order.txt]]
  return $r
}

test bank-2.2 {the nine steps in order (DC sweep) at every retention corner, both banks} -body {
  set bad {}
  foreach b $::t::bank::banks {
    foreach k $corners {
      set r [::t::bank::orderrpt $b $k]
      if {[dict get $r ok] != 1} { lappend bad "$b $k: [dict get $r why]" }
    }
  }
  set bad
} -result {}

# the order check reads the library cells' figures from make retention's
# reports (the same sweep on the same extraction) and sweeps the bank-only
# steps; sweeping one of the reused cells again gives the same figure
test bank-2.2b {order: library cells' figures reused from the retention reports, the same as a fresh sweep} -body {
  set out {}
  foreach b $::t::bank::banks {
    set d [::icary::bank::get $b]
    set lib [lmap c [concat [list [dict get $d core]] [dict keys [dict get $d steps]]] {
      expr {[::icary::bank::libcell $c] ne "" ? $c : [continue]}
    }]
    foreach k $::corners {
      set r [::t::bank::orderrpt $b $k]
      lappend out [expr {[lsort [dict get $r reused]] eq [lsort $lib]}] [llength [dict get $r swept]]
    }
  }
  set b [lindex $::t::bank::banks 0]
  set core [dict get [::icary::bank::get $b] core]
  set rc [::icary::ret::asbase [file join $::t::B sim ext $core.rc.spice] $core $core [file join $::t::B tmp bank core.spice]]
  set v [dict get [::icary::ret::dconly $core $rc tt_025C [file join $::t::B tmp bank sweep] [dict get [::icary::bank::get $b] state]] \
    hold[dict get [::icary::bank::get $b] state]]
  lappend out [expr {abs($v - [dict get [::t::bank::orderrpt $b tt_025C] core]) < 1e-9}]
} -result {1 5 1 5 1 5 1 5 1 5 1 5 1}

test bank-2.3 {the order check catches two steps exchanged (steps 3 and 7 of the real figures)} -body {
  set out {}
  foreach b $::t::bank::banks {
    set r [::t::bank::orderrpt $b tt_025C]
    set v [dict get $r values]
    set w [lreplace [lreplace $v 2 2 [lindex $v 6]] 6 6 [lindex $v 2]]
    lappend out [lindex [::icary::bank::order [dict get $r core] $w] 0]
  }
  set out
} -result {0 0}

proc ::t::bank::tranrpt {b k} {
  set f [file join $::t::B reports bank $b.$k.tran.txt]
  set d {}; set lv {}
  foreach l [split [::icary::readfile $f] \n] {
    if {[regexp {^level (\S+) (\S+) (\S+)$} $l -> v qs n]} { lappend lv [list $v $qs $n]; continue }
    if {[regexp {^(\S+)\s+(.*)$} $l -> k2 v]} { dict set d $k2 $v }
  }
  dict set d levels $lv
  return $d
}

test bank-2.4 {readout transient at tt: the code counts up from 0 to 9 as KAPWR goes down to the core cell's retention voltage, no bubble, each step lost at or just below its DC retention voltage} -body {
  set bad {}
  foreach b $::t::bank::banks {
    foreach k {tt_025C} {
      set st [dict get [::icary::bank::get $b] state]
      set o [::t::bank::orderrpt $b $k]
      set lv [lmap x [dict get [::t::bank::tranrpt $b $k] levels] { list [lindex $x 0] [lindex $x 1] [::icary::bank::code [split [lindex $x 1] {}] $st] }]
      lassign [::icary::bank::verdict $lv [dict get $o core]] bu mo fi n
      if {$bu != 0 || $mo != 1 || $fi != 9} { lappend bad "$b $k: bubble $bu monotonic $mo final code $fi" }
      if {[lindex $lv 0 2 0] != 0} { lappend bad "$b $k: code [lindex $lv 0 2 0] at the top level" }
      # the second method: each step lost at or just below its DC retention voltage
      set lost [::icary::bank::lost $lv $st]
      if {![::icary::bank::agree $lost [dict get $o values]]} { lappend bad "$b $k: readout lost at $lost, DC retention [dict get $o values]" }
    }
  }
  set bad
} -result {}

test bank-2.4a {verdict judges only the levels at or above the core cell's retention voltage; agree wants each step lost at or below its DC figure} -body {
  set lv {{0.2 111111111 {0 0}} {0.1 111100000 {5 0}} {0.08 000000000 {9 0}} {0.07 001000000 {8 1}}}
  list [::icary::bank::verdict $lv 0.075] [::icary::bank::verdict $lv 0.07] \
       [::icary::bank::agree {0.09 0.1} {0.09 0.105}] [::icary::bank::agree {0.1 0.1} {0.09 0.105}] [::icary::bank::agree {0.06 0.1} {0.09 0.105}]
} -result {{0 1 9 3} {1 0 8 4} 1 0 0}

test bank-2.5 {the readout check catches a bubble (two Q of a real reading exchanged)} -body {
  set b [lindex $::t::bank::banks 0]
  set r [::t::bank::tranrpt $b tt_025C]
  set st [dict get [::icary::bank::get $b] state]
  # the first level with a code between 1 and 8: exchange Q1 and Q9
  foreach x [dict get $r levels] {
    if {[lindex $x 2] > 0 && [lindex $x 2] < 9} { set qs [split [lindex $x 1] {}]; break }
  }
  set sw [lreplace [lreplace $qs 0 0 [lindex $qs 8]] 8 8 [lindex $qs 0]]
  list [lindex [::icary::bank::code $qs $st] 1] [lindex [::icary::bank::code $sw $st] 1]
} -result {0 1}

test bank-2.6 {readout at ss 25 C and ss 100 C (make bank-ss, committed reports/banks-ss.txt): 0 -> 9 down to the core cell, no bubble, agreeing with the DC sweep, both banks} -body {
  set a [split [::icary::readfile [file join $::t::root reports banks-ss.txt]] \n]
  set bad {}; set n 0
  for {set i 0} {$i < [llength $a]} {incr i} {
    set l [lindex $a $i]
    if {![regexp {^(\S+) +(\S+) +bubble (\d) +monotonic (\d) +final code (\d) +agree (\S+) +judged (\d+)} $l -> b k bu mo fi ag nj]} continue
    incr n
    set codes [lindex $a [expr {$i + 3}]]
    if {$bu != 0 || $mo != 1 || $fi != 9 || $ag != 1 || $nj < 2 || [string trimright [lindex $codes 0] b] != 0} { lappend bad "$b $k: bubble $bu monotonic $mo final $fi agree $ag judged $nj codes $codes" }
  }
  # stale? its order lines (DC sweep at ss) must be those of this build
  # (reports/banks.txt, regenerated by make test)
  set now [split [::icary::readfile [file join $::t::root reports banks.txt]] \n]
  foreach l $a {
    if {[regexp {^(\S+) +(ss_\S+) +\S+ +\S+/} $l] && $l ni $now} { lappend bad "stale (make bank-ss): $l" }
  }
  list $n $bad
} -result {4 {}}

test bank-3.1 {the committed bank LEF files are the ones the flow writes now (else make bank-lef)} -body {
  lmap b $::t::bank::banks {
    expr {[::icary::readfile [file join $::t::root lef $b.lef]] eq [::icary::readfile [file join $::t::B bank $b.lef]]}
  }
} -result {1 1}

test bank-3.2 {the committed table has both banks at every corner, no absolute path} -body {
  set a [::icary::readfile [file join $::t::root reports banks.txt]]
  set n 0
  foreach b $::t::bank::banks { foreach k $corners { incr n [regexp -line "^$b +$k " $a] } }
  list $n [regexp {/work/|/home/|/tmp/} $a]
} -result [list [expr {2 * [llength $corners]}] 0]

::t::finish
