# kitcal.test -- the calibration against the kit's own Liberty
# (tcl/icary/kitcal.tcl, scripts/kitcal.tcl, make kitcal): the gate at the
# edges of each tolerance of spec/signoff.tcl kitcal, on each side; a kit
# file, cell, pin, table or capacitance that is missing, and a kit header
# that is not our corner, are errors naming them; the report is read line
# by line (a line it cannot read or a part missing is an error); the
# committed report is what the built figures and the kit Liberty give, its
# RC netlist passes the gate and its extresist (raw) netlist fails it;
# its context lines (rkept: supply resistance kept, conly: C only, never
# gated) read back, and keeping the supply resistance reads slower than
# shorting it (the library's convention).
# The ngspice figures are read from what make kitcal built (build/kitcal/),
# never simulated again here.
# Run: tclsh tests/kitcal.test
source [file join [file dirname [file normalize [info script]]] lib testlib.tcl]
source [file join $::t::root tcl icary spec.tcl]
source [file join $::t::root tcl icary kitcal.tcl]

::t::need kitcal

namespace eval ::kc {
  variable tmp [file join $::t::B tmp kitcal]
  variable report [file join $::t::root reports kit-calibration.txt]
  variable tol [::icary::kitcal::tolerance]
  variable eps 1e-6
  variable libtext [::icary::readfile [::icary::kitcal::kitfile lib]]
  proc err {script} {
    if {[catch {uplevel 1 $script} m]} { return $m }
    return "no error"
  }
  # n rows of one kind, every ratio 1 but the first, at ratio x
  proc rows {kind x {n 28}} {
    set rs {}
    for {set i 0} {$i < $n} {incr i} {
      lappend rs [dict create cell sky130_fd_sc_hs__c$i arc A->X table t kind $kind slew 0.04 load 0.005 \
          ratio [expr {$i == 0 ? $x : 1.0}]]
    }
    return $rs
  }
  # rows of kind delay at the given ratios
  proc ratios {xs} {
    set rs {}
    set i 0
    foreach x $xs {
      lappend rs [dict create cell sky130_fd_sc_hs__c[incr i] arc A->X table t kind delay slew 0.04 load 0.005 ratio $x]
    }
    return $rs
  }
  # the gate's verdict and the kinds of its failures
  proc verdict {g} {
    list [dict get $g ok] [lmap f [dict get $g fails] { regexp -inline {\((\w+)\)$} $f }]
  }
  # the committed report with one exact text replaced (must occur)
  proc damaged {from to} {
    variable report
    set t [::icary::readfile $report]
    if {[string first $from $t] < 0} { error "damaged: \"$from\" is not in the report" }
    return [string map [list $from $to] $t]
  }
}
file delete -force $::kc::tmp
file mkdir $::kc::tmp

# ---- the gate at its tolerances: each kind just inside passes, just
# outside fails, ratio above and below 1
set i 0
foreach {kind key} {delay delay_rel trans trans_rel cap cap_rel} {
  set t [dict get $::kc::tol $key]
  foreach {side sgn} {above 1 below -1} {
    test kitcal-1.[incr i] "$kind ratio just inside 1 $sgn x $key ($side): passes" -body {
      ::kc::verdict [::icary::kitcal::gate [::kc::rows $kind [expr {1 + $sgn * ($t - $::kc::eps)}]] $::kc::tol]
    } -result {1 {}}
    test kitcal-1.[incr i] "$kind ratio just outside 1 $sgn x $key ($side): fails, naming the kind" -body {
      ::kc::verdict [::icary::kitcal::gate [::kc::rows $kind [expr {1 + $sgn * ($t + $::kc::eps)}]] $::kc::tol]
    } -result [list 0 [list [list ($kind) $kind]]]
  }
}
# the mean ratio: every row at the same ratio (inside its own tolerance)
set t [dict get $::kc::tol mean_rel]
foreach {side sgn} {above 1 below -1} {
  test kitcal-1.[incr i] "mean ratio just inside 1 $sgn x mean_rel ($side): passes" -body {
    ::kc::verdict [::icary::kitcal::gate [::kc::ratios [lrepeat 10 [expr {1 + $sgn * ($t - $::kc::eps)}]]] $::kc::tol]
  } -result {1 {}}
  test kitcal-1.[incr i] "mean ratio just outside 1 $sgn x mean_rel ($side): fails on mean_rel alone" -body {
    ::kc::verdict [::icary::kitcal::gate [::kc::ratios [lrepeat 10 [expr {1 + $sgn * ($t + $::kc::eps)}]]] $::kc::tol]
  } -result {0 {{(mean_rel) mean_rel}}}
}
# the mean deviation: 8 rows on one side, 2 on the other, the mean ratio
# at 1 +- 3/4 mean_rel (inside), the mean |ratio - 1| just inside / outside
# mean_abs; every row inside delay_rel
proc ::kc::meanabs {sgn m} {
  set b [expr {0.75 * [dict get $::kc::tol mean_rel]}]
  set x [expr {($b + $m) * 10 / 16.0}]
  set y [expr {($m - $b) * 10 / 4.0}]
  if {$x >= [dict get $::kc::tol delay_rel] || $y >= [dict get $::kc::tol delay_rel] || $y < 0} { error "meanabs: rows outside delay_rel" }
  return [::kc::ratios [concat [lrepeat 8 [expr {1 + $sgn * $x}]] [lrepeat 2 [expr {1 - $sgn * $y}]]]]
}
set t [dict get $::kc::tol mean_abs]
foreach {side sgn} {above 1 below -1} {
  test kitcal-1.[incr i] "mean |ratio - 1| just inside mean_abs (ratios mostly $side 1): passes" -body {
    set g [::icary::kitcal::gate [::kc::meanabs $sgn [expr {$t - $::kc::eps}]] $::kc::tol]
    list {*}[::kc::verdict $g] [expr {abs([dict get $g mean_abs] - ($t - $::kc::eps)) < 1e-9}]
  } -result {1 {} 1}
  test kitcal-1.[incr i] "mean |ratio - 1| just outside mean_abs (ratios mostly $side 1): fails on mean_abs alone" -body {
    ::kc::verdict [::icary::kitcal::gate [::kc::meanabs $sgn [expr {$t + $::kc::eps}]] $::kc::tol]
  } -result {0 {{(mean_abs) mean_abs}}}
}
test kitcal-1.[incr i] {a ratio that is not a positive number, or a row of no known kind, is an error} -body {
  list [::kc::err { ::icary::kitcal::gate [::kc::rows delay 0] $::kc::tol }] \
       [::kc::err { ::icary::kitcal::gate [::kc::rows power 1.0] $::kc::tol }] \
       [::kc::err { ::icary::kitcal::gate {} $::kc::tol }]
} -match glob -result {{*ratio "0" is not a positive number} {*unknown kind "power"*} {*no rows to judge}}

# ---- the tolerances are spec/signoff.tcl's, checked by ::icary::spec::signoff
proc ::kc::signoff {from to} {
  set f [file join $::kc::tmp signoff[incr ::kc::n].tcl]
  set t [::icary::readfile [file join $::t::root spec signoff.tcl]]
  if {[string first $from $t] < 0} { error "signoff: \"$from\" is not in spec/signoff.tcl" }
  ::icary::writefile $f [string map [list $from $to] $t]
  return $f
}
set ::kc::n 0
test kitcal-2.1 {signoff: the kitcal section, a tolerance or its source missing, or a tolerance not a fraction: errors naming it} -body {
  set s [::icary::readfile [file join $::t::root spec signoff.tcl]]
  regexp {\n  kitcal \{.*?\n  \}\n} $s sec
  list [::kc::err { ::icary::spec::signoff [::kc::signoff $sec "\n"] }] \
       [::kc::err { ::icary::spec::signoff [::kc::signoff "    cap_rel   0" "    cap_relx  0"] }] \
       [::kc::err { ::icary::spec::signoff [::kc::signoff "      mean_abs  \"" "      mean_absx \""] }] \
       [::kc::err { ::icary::spec::signoff [::kc::signoff "    trans_rel 0" "    trans_rel 1"] }] \
       [::kc::err { ::icary::spec::signoff [::kc::signoff "    delay_rel 0.10" "    delay_rel ten"] }]
} -match glob -result {{*signoff: missing kitcal} {*kitcal: missing cap_rel} {*kitcal: no source for mean_abs} {*kitcal: trans_rel "1*" is not a number between 0 and 1*} {*kitcal: delay_rel "ten" is not a number*}}
test kitcal-2.2 {the gate's tolerance is spec/signoff.tcl kitcal, every key} -body {
  set s [::icary::spec::signoff]
  set r {}
  foreach k {delay_rel trans_rel cap_rel mean_rel mean_abs} { lappend r [expr {[dict get $::kc::tol $k] == [dict get $s kitcal $k]}] }
  set r
} -result {1 1 1 1 1}

# ---- the kit: its files, cells, pins, tables and header
test kitcal-3.1 {a kit that is not there (FLOW_HOME at nokit) or no FLOW_HOME: an error naming the file} -body {
  set saved $::env(FLOW_HOME)
  try {
    set ::env(FLOW_HOME) [file join $::kc::tmp nokit]
    set a [::kc::err { ::icary::kitcal::kitfile lib }]
    set b [::kc::err { ::icary::kitcal::kitfile gds }]
    unset ::env(FLOW_HOME)
    set c [::kc::err { ::icary::kitcal::kitfile gds }]
  } finally { set ::env(FLOW_HOME) $saved }
  list $a $b $c
} -match glob -result {{kitcal: the kit file */nokit/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib is missing or unreadable} {kitcal: the kit file */nokit/platforms/sky130hs/gds/sky130_fd_sc_hs.gds is missing or unreadable} {kitcal: FLOW_HOME is not set*}}
test kitcal-3.2 {a calibration cell missing from the Liberty: an error naming it} -body {
  set t [string map {sky130_fd_sc_hs__inv_4 sky130_fd_sc_hs__inv_40} [::icary::char::cellsection $::kc::libtext sky130_fd_sc_hs__inv_4]]
  ::kc::err { ::icary::kitcal::kitcell $t sky130_fd_sc_hs__inv_4 }
} -result {kitcal: the kit Liberty has no cell sky130_fd_sc_hs__inv_4}
# one kit cell's section, damaged: exact text replaced (must occur)
proc ::kc::cell {cell from to} {
  set t [::icary::char::cellsection $::kc::libtext $cell]
  if {[string first $from $t] < 0} { error "cell: \"$from\" is not in $cell" }
  return [::icary::char::parse [string map [list $from $to] $t]]
}
test kitcal-3.3 {a pin of the calibration missing from the kit cell: an error naming cell and pin (input, output, capacitance pin)} -body {
  list [::kc::err { ::icary::kitcal::kitrows [::kc::cell sky130_fd_sc_hs__buf_2 {pin ("A")} {pin ("B")}] sky130_fd_sc_hs__buf_2 }] \
       [::kc::err { ::icary::kitcal::kitrows [::kc::cell sky130_fd_sc_hs__inv_4 {pin ("Y")} {pin ("Z")}] sky130_fd_sc_hs__inv_4 }] \
       [::kc::err { ::icary::kitcal::kitrows [::kc::cell sky130_fd_sc_hs__dfxtp_1 {pin ("D")} {pin ("E")}] sky130_fd_sc_hs__dfxtp_1 }] \
       [::kc::err { ::icary::kitcal::cellinfo [::kc::cell sky130_fd_sc_hs__dfxtp_1 {pin ("CLK")} {pin ("CK")}] sky130_fd_sc_hs__dfxtp_1 }]
} -result {{kitcal: the kit Liberty's cell sky130_fd_sc_hs__buf_2 has no pin A} {kitcal: the kit Liberty's cell sky130_fd_sc_hs__inv_4 has no pin Y} {kitcal: the kit Liberty's cell sky130_fd_sc_hs__dfxtp_1 has no pin D} {kitcal: the kit Liberty's cell sky130_fd_sc_hs__dfxtp_1 has no pin CLK}}
test kitcal-3.4 {a table or a pin capacitance missing from the kit cell: an error naming it} -body {
  list [::kc::err { ::icary::kitcal::kitrows [::kc::cell sky130_fd_sc_hs__buf_2 {rise_transition (} {rise_transitionx (}] sky130_fd_sc_hs__buf_2 }] \
       [::kc::err { ::icary::kitcal::kitrows [::kc::cell sky130_fd_sc_hs__dfxtp_1 {capacitance : 0.0017700000;} {}] sky130_fd_sc_hs__dfxtp_1 }]
} -result {{kitcal: the kit Liberty's cell sky130_fd_sc_hs__buf_2 has no rise_transition table A -> X} {kitcal: the kit Liberty's pin D of sky130_fd_sc_hs__dfxtp_1 has no capacitance}}
test kitcal-3.5 {the kit cells read as the characteriser's info: logic with the kit's function as it writes it, the flip-flop as seq} -body {
  lmap c {buf_2 inv_4 dfxtp_1} {
    set cell sky130_fd_sc_hs__$c
    ::icary::kitcal::cellinfo [::icary::kitcal::kitcell $::kc::libtext $cell] $cell
  }
} -result {{name sky130_fd_sc_hs__buf_2 class logic pins {A {direction input} X {direction output function (A)}}} {name sky130_fd_sc_hs__inv_4 class logic pins {A {direction input} Y {direction output function (!A)}}} {name sky130_fd_sc_hs__dfxtp_1 class seq pins {CLK {direction input} D {direction input} Q {direction output}}}}
test kitcal-3.6 {a flip-flop clocked on another pin or edge is refused} -body {
  ::kc::err { ::icary::kitcal::cellinfo [::kc::cell sky130_fd_sc_hs__dfxtp_1 {clocked_on : "CLK";} {clocked_on : "!CLK";}] sky130_fd_sc_hs__dfxtp_1 }
} -match glob -result {kitcal: sky130_fd_sc_hs__dfxtp_1 is not a D flip-flop clocked on the rising edge of CLK*}
test kitcal-3.7 {the kit Liberty's header is our corner and thresholds; one moved is an error naming it} -body {
  set head [string range $::kc::libtext 0 [string first "cell (" $::kc::libtext]]
  list [::icary::kitcal::header $head] \
       [::kc::err { ::icary::kitcal::header [string map {"nom_voltage : 1.8000000000;" "nom_voltage : 1.6000000000;"} $head] }] \
       [::kc::err { ::icary::kitcal::header [string map {"slew_upper_threshold_pct_fall : 80.000000000;" "slew_upper_threshold_pct_fall : 90.000000000;"} $head] }] \
       [::kc::err { ::icary::kitcal::header [string map {"input_threshold_pct_rise : 50.000000000;" ""} $head] }]
} -match glob -result {{temp 25.000000000 vdd 1.8000000000 delay 50.000000000 slew_lower 20.000000000 slew_upper 80.000000000} {kitcal: the kit Liberty's nom_voltage is 1.6000000000, ours * 1.80: the figures would not compare} {kitcal: the kit Liberty's slew_upper_threshold_pct_fall is 90.000000000, ours * 80*} {kitcal: the kit Liberty states no input_threshold_pct_rise}}

# ---- the report, read line by line
test kitcal-4.1 {the committed report reads back whole: every row of the calibration, both summaries, both context lines, the gate} -body {
  set d [::icary::kitcal::readreport [::icary::readfile $::kc::report]]
  list [llength [dict get $d rows]] [dict keys [dict get $d summary]] [dict keys [dict get $d context]] [dict get $d gate]
} -result {28 {rc raw} {rkept conly} {rc pass raw fail}}
test kitcal-4.2 {a line the reader cannot read, a part missing, a row missing or a word changed: errors, never a pass} -body {
  list [::kc::err { ::icary::kitcal::readreport [::kc::damaged "\ngate rc" "\nsomething else\ngate rc"] }] \
       [::kc::err { ::icary::kitcal::readreport [regsub -line {^summary raw .*$} [::icary::readfile $::kc::report] ""] }] \
       [::kc::err { ::icary::kitcal::readreport [regsub -line {^gate .*$} [::icary::readfile $::kc::report] ""] }] \
       [::kc::err { ::icary::kitcal::readreport [regsub -line {^tolerance .*$} [::icary::readfile $::kc::report] ""] }] \
       [::kc::err { ::icary::kitcal::readreport [regsub -line {^dfxtp_1 +D +capacitance .*$} [::icary::readfile $::kc::report] ""] }] \
       [::kc::err { ::icary::kitcal::readreport [regsub -line {^(buf_2 .*) pass(.*)$} [::icary::readfile $::kc::report] {\1 fine\2}] }] \
       [::kc::err { ::icary::kitcal::readreport [regsub -line {^(summary rc .*) verdict pass$} [::icary::readfile $::kc::report] {\1 verdict ok}] }]
} -match glob -result {{kitcal report line *: cannot read "something else"} {kitcal report: the summary of raw is missing} {kitcal report: the gate line is missing} {kitcal report: the tolerance line is missing} {kitcal report: its rows are not those of the calibration (missing: dfxtp_1:D:capacitance; extra: *} {kitcal report line *: a verdict is not pass or fail} {kitcal report line *: cannot read "summary rc *verdict ok"}}

# ---- the committed report against what make kitcal built and the kit
# Liberty read again (the ngspice figures from build/kitcal/*.dat)
proc ::kc::built {} {
  variable built
  if {[info exists built]} { return $built }
  set kit {}
  set ours {rc {} raw {} rkept {} conly {}}
  foreach cell [dict keys $::icary::kitcal::cells] {
    lappend kit {*}[::icary::kitcal::kitrows [::icary::kitcal::kitcell $::kc::libtext $cell] $cell]
    set f [file join $::t::B kitcal $cell.dat]
    if {![file readable $f]} { error "$f is missing (make kitcal)" }
    set d [::icary::readfile $f]
    foreach n [dict keys $ours] { dict set ours $n [concat [dict get $ours $n] [dict get $d $n]] }
  }
  set built [list $kit $ours]
  return $built
}
test kitcal-5.1 {the committed report is the one the built figures, the kit Liberty and spec/signoff.tcl give, byte for byte} -body {
  lassign [::kc::built] kit ours
  lassign [::icary::kitcal::report $kit $ours $::kc::tol [::icary::kitcal::header $::kc::libtext]] t
  expr {$t eq [::icary::readfile $::kc::report]}
} -result 1
test kitcal-5.2 {its tolerance line is spec/signoff.tcl kitcal; its kit column the kit Liberty's figures} -body {
  set d [::icary::kitcal::readreport [::icary::readfile $::kc::report]]
  lassign [::kc::built] kit
  set bad {}
  foreach r [dict get $d rows] k $kit {
    if {abs([dict get $r kit] - [dict get $k value]) > 1e-7} { lappend bad [::icary::kitcal::key $r] }
  }
  list [expr {[dict get $d tolerance] == $::kc::tol}] $bad
} -result {1 {}}
# the report's own figures judged again: ratio = ours / kit as printed
proc ::kc::regate {d n} {
  set rows [lmap r [dict get $d rows] { dict merge $r [dict create ratio [expr {[dict get $r $n] / [dict get $r kit]}]] }]
  return [::icary::kitcal::gate $rows $::kc::tol]
}
test kitcal-5.3 {the RC netlist's figures in the report pass the gate, row by row as printed, and its summary is theirs} -body {
  set d [::icary::kitcal::readreport [::icary::readfile $::kc::report]]
  set g [::kc::regate $d rc]
  set s [dict get $d summary rc]
  list [dict get $g ok] [lsort -unique [lmap r [dict get $d rows] {dict get $r rcverdict}]] \
       [expr {abs([dict get $s mean_ratio] - [dict get $g mean]) < 2e-4}] \
       [expr {abs([dict get $s mean_abs_pct] - 100 * [dict get $g mean_abs]) < 0.02}] \
       [expr {abs([dict get $s worst_pct] - 100 * [dict get $g worst]) < 0.02}] [dict get $s verdict]
} -result {1 pass 1 1 1 pass}
test kitcal-5.4 {the raw (extresist) netlist's figures in the report fail the gate: rows of every kind, the mean and the mean deviation} -body {
  set d [::icary::kitcal::readreport [::icary::readfile $::kc::report]]
  set g [::kc::regate $d raw]
  set kinds [lsort -unique [lmap f [dict get $g fails] { lindex [regexp -inline {\((\w+)\)$} $f] 1 }]]
  set printed [lmap r [dict get $d rows] { expr {[dict get $r rawverdict] eq "fail" ? [::icary::kitcal::key $r] : [continue]} }]
  set judged [lmap r [dict get $g rows] { expr {[dict get $r verdict] eq "fail" ? [::icary::kitcal::key $r] : [continue]} }]
  list [dict get $g ok] $kinds [expr {$printed eq $judged}] [dict get $d summary raw verdict] \
       [expr {[dict get $d summary raw fails] == [llength [dict get $g fails]]}]
} -result {0 {cap delay mean_abs mean_rel trans} 1 fail 1}
test kitcal-5.5 {the raw netlist's built figures (full precision) fail the gate too, the rc ones pass} -body {
  lassign [::kc::built] kit ours
  list [dict get [::icary::kitcal::gate [::icary::kitcal::ratios $kit [dict get $ours rc]] $::kc::tol] ok] \
       [dict get [::icary::kitcal::gate [::icary::kitcal::ratios $kit [dict get $ours raw]] $::kc::tol] ok]
} -result {1 0}
test kitcal-5.6 {a figure of ours missing for a kit row, or one with no kit row: an error naming it} -body {
  lassign [::kc::built] kit ours
  set rc [dict get $ours rc]
  list [::kc::err { ::icary::kitcal::ratios $kit [lrange $rc 1 end] }] \
       [::kc::err { ::icary::kitcal::ratios [lrange $kit 1 end] $rc }]
} -result {{kitcal: no figure of ours for buf_2:A->X:cell_rise:0.04/0.005} {kitcal: figures of ours with no kit figure: buf_2:A->X:cell_rise:0.04/0.005}}
test kitcal-5.7 {the decks make kitcal ran: one a cell and netlist (context ones too), one thread each, every point in one .control block} -body {
  set r {}
  foreach cell [dict keys $::icary::kitcal::cells] {
    foreach n {rc raw rkept conly} {
      set f [file join $::t::B kitcal run $cell.$n.sp]
      set t [::icary::readfile $f]
      lappend r [list [regexp -all -line {^\.control$} $t] [regexp -all -line {^tran } $t] [regexp -all -line {^\.ic } $t]]
    }
  }
  list [lsort -unique $r] [string trim [::icary::readfile [file join $::t::B kitcal run .spiceinit]]]
} -result {{{1 3 0}} {set num_threads=1}}

# ---- the context lines (rkept, conly): reported, never gated
test kitcal-6.1 {the context lines: one each of rkept and conly after the summaries, every row counted, their figures those of the rows as printed (rkept, conly not in the table: from the built figures)} -body {
  set t [::icary::readfile $::kc::report]
  set d [::icary::kitcal::readreport $t]
  lassign [::kc::built] kit ours
  set r {}
  foreach n {rkept conly} {
    set c [dict get $d context $n]
    set g [::icary::kitcal::gate [::icary::kitcal::ratios $kit [dict get $ours $n]] $::kc::tol]
    lappend r $n [dict get $c n] [expr {abs([dict get $c mean_ratio] - [dict get $g mean]) < 1e-4}] \
        [expr {abs([dict get $c mean_abs_pct] - 100 * [dict get $g mean_abs]) < 0.01}] \
        [expr {abs([dict get $c worst_pct] - 100 * [dict get $g worst]) < 0.01}] [expr {[dict get $c worst] eq [dict get $g worst_key]}]
  }
  lappend r [regexp -all -line {^context } $t] [expr {[string first "\ncontext rkept " $t] > [string first "\nsummary raw " $t]}]
  lappend r [expr {[string first {context, reported and NOT gated} $t] >= 0}]
} -result {rkept 28 1 1 1 1 conly 28 1 1 1 1 2 1 1}
test kitcal-6.2 {a context line missing, doubled, of an unknown netlist or with a verdict: errors; a context line never changes the gate} -body {
  set t [::icary::readfile $::kc::report]
  regexp -line {^context rkept .*$} $t kl
  list [::kc::err { ::icary::kitcal::readreport [regsub -line {^context conly .*$} $t ""] }] \
       [::kc::err { ::icary::kitcal::readreport [string map [list $kl "$kl\n$kl"] $t] }] \
       [::kc::err { ::icary::kitcal::readreport [string map [list "context rkept " "context rkepx "] $t] }] \
       [::kc::err { ::icary::kitcal::readreport [string map [list $kl "$kl verdict pass"] $t] }] \
       [dict get [::icary::kitcal::readreport [string map [list $kl [regsub {mean_ratio \S+} $kl {mean_ratio 9.9999}]] $t]] gate]
} -match glob -result {{kitcal report: the context line of conly is missing} {kitcal report line *: a second context line of rkept} {kitcal report line *: cannot read "context rkepx *"} {kitcal report line *: cannot read "context rkept * verdict pass"} {rc pass raw fail}}
test kitcal-6.3 {supply resistance kept inside the cell (rkept) reads slower than shorted (rc, the convention): its mean ratio above rc's, and its timing rows slower row by row} -body {
  set d [::icary::kitcal::readreport [::icary::readfile $::kc::report]]
  lassign [::kc::built] kit ours
  set rk [::icary::kitcal::ratios $kit [dict get $ours rkept]]
  set rc [::icary::kitcal::ratios $kit [dict get $ours rc]]
  set notslower [lmap a $rc b $rk {
    expr {[dict get $a kind] ne "cap" && [dict get $b ratio] <= [dict get $a ratio] ? [::icary::kitcal::key $a] : [continue]}
  }]
  list [expr {[dict get $d context rkept mean_ratio] > [dict get $d summary rc mean_ratio]}] $notslower
} -result {1 {}}
test kitcal-6.4 {the netlists make kitcal measured: rkept keeps resistors on supply and well nets, rc has none there, conly none at all; rkept's capacitances are conly's (pex check)} -body {
  set r {}
  foreach cell [dict keys $::icary::kitcal::cells] {
    set nl [::icary::readfile [file join $::t::B kitcal ext $cell.nets]]
    set sup {}
    foreach n {rc rkept conly} {
      set p [::icary::pex::parse [::icary::readfile [dict get $nl $n]]]
      set k 0
      foreach x [dict get $p res] {
        foreach node [lrange $x 0 1] { if {[regexp {^(VPWR|VGND|VPB|VNB)(\.|$)} $node]} { incr k; break } }
      }
      lappend sup $n [expr {$k > 0}] [expr {[llength [dict get $p res]] > 0}]
    }
    set chk [::icary::pex::check [::icary::readfile [dict get $nl rkept]] [::icary::readfile [dict get $nl conly]] [::icary::pex::tolerance]]
    lappend r [list {*}$sup [dict get $chk ok]]
  }
  lsort -unique $r
} -result {{rc 0 1 rkept 1 1 conly 0 0 1}}
test kitcal-6.5 {keptnet: the built rkept netlist is what keptnet gives from the built raw and C-only netlists, byte for byte} -body {
  lmap cell [dict keys $::icary::kitcal::cells] {
    set nl [::icary::readfile [file join $::t::B kitcal ext $cell.nets]]
    expr {[::icary::kitcal::keptnet [dict get $nl raw] [dict get $nl conly]] eq [::icary::readfile [dict get $nl rkept]]}
  }
} -result {1 1 1}

::t::finish
