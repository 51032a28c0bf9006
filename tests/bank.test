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

# the readout (make bank-readout, committed reports/banks-readout.txt):
# per bank and corner its verdict line, lost line, levels and codes
proc ::t::bank::readout {} {
  set a [split [::icary::readfile [file join $::t::root reports banks-readout.txt]] \n]
  set out {}
  for {set i 0} {$i < [llength $a]} {incr i} {
    set l [lindex $a $i]
    if {![regexp {^(\S+) +(\S+) +bubble (\d) +monotonic (\d) +final code (\d) +agree (\S+) +judged (\d+) +core (\S+)} $l -> b k bu mo fi ag nj core]} continue
    regexp {^\s*lost (\S+)} [lindex $a [expr {$i + 1}]] -> lost
    dict set out "$b $k" [dict create bubble $bu monotonic $mo final $fi agree $ag judged $nj core $core \
      lost [split $lost /] levels [regexp -all -inline {\d+} [lindex $a [expr {$i + 2}]]] \
      codes [regexp -all -inline {\S+} [lindex $a [expr {$i + 3}]]]]
  }
  return $out
}

test bank-2.4 {readout at every corner (make bank-readout, committed): both banks count 0 -> 9 down to the core cell, no bubble, monotonic, each step lost at or within agree below its DC figure} -body {
  set r [::t::bank::readout]
  set bad {}
  foreach b $::t::bank::banks {
    foreach k $::corners {
      if {![dict exists $r "$b $k"]} { lappend bad "$b $k: no readout"; continue }
      set d [dict get $r "$b $k"]
      if {[dict get $d bubble] != 0 || [dict get $d monotonic] != 1 || [dict get $d final] != 9 || [dict get $d agree] != 1 || [dict get $d judged] < 2} {
        lappend bad "$b $k: $d"
      }
      if {[string trimright [lindex [dict get $d codes] 0] b] != 0} { lappend bad "$b $k: code [lindex [dict get $d codes] 0] at the top level" }
    }
  }
  list [dict size $r] $bad
} -result [list [expr {2 * [llength $::corners]}] {}]

test bank-2.4a {verdict judges only the levels at or above the core cell's retention voltage; agree wants each step lost at or below its DC figure} -body {
  set lv {{0.2 111111111 {0 0}} {0.1 111100000 {5 0}} {0.08 000000000 {9 0}} {0.07 001000000 {8 1}}}
  list [::icary::bank::verdict $lv 0.075] [::icary::bank::verdict $lv 0.07] \
       [::icary::bank::agree {0.09 0.1} {0.09 0.105}] [::icary::bank::agree {0.1 0.1} {0.09 0.105}] [::icary::bank::agree {0.06 0.1} {0.09 0.105}]
} -result {{0 1 9 3} {1 0 8 4} 1 0 0}

# a real reading (the first level of a committed readout with a code of 1
# to 8, as the nine Q it stands for) with Q1 and Q9 exchanged: a bubble;
# and the agree check fed a step read lost 30 mV below its DC figure
test bank-2.5 {the readout checks catch a bubble (two Q of a real reading exchanged) and a step lost too far below its DC figure} -body {
  set b [lindex $::t::bank::banks 0]
  set d [dict get [::t::bank::readout] "$b tt_025C"]
  set st [dict get [::icary::bank::get $b] state]
  foreach c [dict get $d codes] { if {$c > 0 && $c < 9} { set n $c; break } }
  set qs [concat [lrepeat [expr {9 - $n}] $st] [lrepeat $n [expr {!$st}]]]
  set sw [lreplace [lreplace $qs 0 0 [lindex $qs 8]] 8 8 [lindex $qs 0]]
  set o [::t::bank::orderrpt $b tt_025C]
  set lost [lmap v [dict get $d lost] {expr {$v / 1000.0}}]
  set far [lreplace $lost 0 0 [expr {[lindex [dict get $o values] 0] - 0.03}]]
  list [lindex [::icary::bank::code $qs $st] 1] [lindex [::icary::bank::code $sw $st] 1] \
       [::icary::bank::agree $lost [dict get $o values]] [::icary::bank::agree $far [dict get $o values]]
} -result {0 1 1 0}

test bank-2.6 {the committed readout report is this build's: its order lines (DC sweep) equal reports/banks.txt, regenerated by make test (else make bank-readout)} -body {
  set a [split [::icary::readfile [file join $::t::root reports banks-readout.txt]] \n]
  set now [split [::icary::readfile [file join $::t::root reports banks.txt]] \n]
  set n 0; set bad {}
  foreach l $a {
    if {[regexp {^\S+ +\S+ +\d+ +\S+/} $l]} {
      incr n
      if {$l ni $now} { lappend bad "stale (make bank-readout): $l" }
    }
  }
  list $n $bad
} -result [list [expr {2 * [llength $::corners]}] {}]

test bank-3.1 {the committed bank LEF files are the ones the flow writes now (else make bank-lef)} -body {
  lmap b $::t::bank::banks {
    expr {[::icary::readfile [file join $::t::root lef $b.lef]] eq [::icary::readfile [file join $::t::B bank $b.lef]]}
  }
} -result {1 1}

test bank-3.1b {each bank's GDS draws every signal pin box of its LEF as metal (scripts/pinmetal.rb): the pin purpose and the drawing layer hold the same box} -body {
  set r {}
  foreach b $::t::bank::banks {
    set g [::icary::gds::read [file join $::t::B gds $b.gds]]
    set c [dict get $g cells $b]
    set dbu [dict get $g dbu]
    set have [dict create]
    foreach el [concat [dict get $c boundaries] [dict get $c boxes]] {
      lassign $el l dt xy
      set xs [lmap {x y} $xy {set x}]; set ys [lmap {x y} $xy {set y}]
      dict set have [list $l $dt [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]] 1
    }
    # the LEF's signal pins: met2 69, met3 70
    set lef [::icary::readfile [file join $::t::root lef $b.lef]]
    set miss 0; set n 0
    foreach {- pin body} [regexp -all -inline {PIN (\S+)\n(.*?)END \1} $lef] {
      if {![regexp {USE SIGNAL} $body]} continue
      foreach {- layer x1 y1 x2 y2} [regexp -all -inline {LAYER met(\d) ;\s+RECT\s+(\S+) (\S+) (\S+) (\S+) ;} $body] {
        set box [lmap v [list $x1 $y1 $x2 $y2] { expr {round($v * 1000.0 / $dbu)} }]
        set l [expr {67 + $layer}]
        incr n
        if {![dict exists $have [list $l 16 {*}$box]] || ![dict exists $have [list $l 20 {*}$box]]} { incr miss }
      }
    }
    lappend r $n $miss
  }
  set r
} -result {12 0 12 0}

test bank-3.2 {the committed table has both banks at every corner, no absolute path} -body {
  set a [::icary::readfile [file join $::t::root reports banks.txt]]
  set n 0
  foreach b $::t::bank::banks { foreach k $corners { incr n [regexp -line "^$b +$k " $a] } }
  list $n [regexp {/work/|/home/|/tmp/} $a]
} -result [list [expr {2 * [llength $corners]}] 0]

::t::finish
