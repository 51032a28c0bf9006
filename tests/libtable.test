# libtable.test -- where an output stops (issue 47; tcl/icary/libtable.tcl,
# scripts/libmaxcap.tcl, mk/char.mk): the load at which a transition
# reaches a limit on made-up tables at its edges, the least over arcs and
# input slews in both orders, rise and fall either way round; the forward
# check one step past and one step inside each side; the Liberty reader on
# a garbled file; the check on the committed libraries (every pin passes)
# and on the damaged copy (bufkapwr_2 at its tables' last load: fails).
# Run: tclsh tests/libtable.test
source [file join [file dirname [file normalize [info script]]] lib testlib.tcl]

namespace eval ::lt {
  variable tmp [file join $::t::B tmp libtable]
  file delete -force $tmp
  file mkdir $tmp
  proc err {script} { list [catch {uplevel 1 $script} m] $m }
  # transition linear in the load: 0.1 ns + 10 ns/pF at slew 0.01,
  # 0.2 + 10 ns/pF at slew 1.0 (falls 20 % faster)
  variable a {related A index_1 {0.01 1.0} index_2 {0.0 0.1 0.2} rise {{0.1 1.1 2.1} {0.2 1.2 2.2}} fall {{0.08 0.88 1.68} {0.16 0.96 1.76}}}
  # a second arc, slower: 0.3 + 10 ns/pF
  variable b {related B index_1 {0.01 1.0} index_2 {0.0 0.1 0.2} rise {{0.3 1.3 2.3} {0.3 1.3 2.3}} fall {{0.3 1.3 2.3} {0.3 1.3 2.3}}}
  proc swap {t} { dict merge $t [list rise [dict get $t fall] fall [dict get $t rise]] }
  proc run {args} {
    set rc [catch {exec tclsh [file join $::t::root scripts libmaxcap.tcl] {*}$args 2>@1} msg]
    return [list $rc $msg]
  }
}

test libtable-1.1 {maxcap: the least over input slews (the slow row: 1.5 ns at 0.13 pF, not 0.14 of the fast one); rise and fall swapped give the same} -body {
  list [format %.4f [::icary::libtable::maxcap [list $::lt::a] 1.5 a]] [format %.4f [::icary::libtable::maxcap [list [::lt::swap $::lt::a]] 1.5 a]]
} -result {0.1300 0.1300}
test libtable-1.2 {maxcap: the least over arcs, in both orders (fails if the greatest is taken)} -body {
  list [format %.4f [::icary::libtable::maxcap [list $::lt::a $::lt::b] 1.5 x]] [format %.4f [::icary::libtable::maxcap [list $::lt::b $::lt::a] 1.5 x]]
} -result {0.1200 0.1200}
test libtable-1.3 {maxcap: never reached within the table, its last load; passed at the first load, an error naming the pin; no table, an error} -body {
  list [::icary::libtable::maxcap [list $::lt::a] 3.0 a] \
       [::lt::err { ::icary::libtable::maxcap [list $::lt::b] 0.29 "c pin X" }] [::lt::err { ::icary::libtable::maxcap {} 1.5 "c pin X" }]
} -result {0.2 {1 {libtable: c pin X passes max_transition 0.29 ns at its first load}} {1 {libtable: c pin X has no transition table}}}
test libtable-1.4 {maxcap: an arc with fall alone (a reset's clear arc) counts by its fall} -body {
  set f [dict remove $::lt::b rise]
  format %.4f [::icary::libtable::maxcap [list $::lt::a $f] 1.5 x]
} -result 0.1200

test libtable-2.1 {checkmax: at the crossing ok; 1 % past it "past", 1 % short of it "short"; the last load where never reached ok, 1 % beyond it "beyond"} -body {
  set m [::icary::libtable::maxcap [list $::lt::a $::lt::b] 1.5 x]
  set arcs [list $::lt::a $::lt::b]
  list [dict get [::icary::libtable::checkmax $arcs $m 1.5 0.005] verdict] \
       [dict get [::icary::libtable::checkmax $arcs [expr {$m * 1.01}] 1.5 0.005] verdict] \
       [dict get [::icary::libtable::checkmax $arcs [expr {$m * 0.99}] 1.5 0.005] verdict] \
       [dict get [::icary::libtable::checkmax $arcs 0.2 3.0 0.005] verdict] \
       [dict get [::icary::libtable::checkmax $arcs 0.202 3.0 0.005] verdict] \
       [format %.3f [dict get [::icary::libtable::checkmax $arcs $m 1.5 0.005] worst]]
} -result {ok past short ok beyond 1.500}
test libtable-2.2 {checkmax: the worst arc decides, in both orders; each arc alone at the other's limit: one past, one short} -body {
  set m [::icary::libtable::maxcap [list $::lt::b] 1.5 x]
  set n [::icary::libtable::maxcap [list $::lt::a] 1.5 x]
  list [dict get [::icary::libtable::checkmax [list $::lt::a $::lt::b] $n 1.5 0.005] verdict] \
       [dict get [::icary::libtable::checkmax [list $::lt::b $::lt::a] $n 1.5 0.005] verdict] \
       [dict get [::icary::libtable::checkmax [list $::lt::a] $m 1.5 0.005] verdict]
} -result {past past short}
test libtable-2.3 {transition: bilinear in slew and load, clamped to the table} -body {
  list [format %.3f [::icary::libtable::transition $::lt::a 0.505 0.05]] [format %.3f [::icary::libtable::transition $::lt::a 5.0 0.5]] \
       [format %.3f [::icary::libtable::transition $::lt::a 0.0 0.0]]
} -result {0.650 2.200 0.100}

# ------------------------------------------------------------------ the reader
set ::lt::good {library (x) {
  default_max_transition : 1.5;
  cell ("c") {
    pin ("A") {
      direction : input;
      capacitance : 0.002;
    }
    pin ("X") {
      direction : output;
      max_capacitance : 0.13;
      timing () {
        related_pin : "A";
        rise_transition ("t") {
          index_1 ("0.01, 1.0");
          index_2 ("0.0, 0.1, 0.2");
          values ("0.1, 1.1, 2.1", \
            "0.2, 1.2, 2.2");
        }
        fall_transition ("t") {
          index_1 ("0.01, 1.0");
          index_2 ("0.0, 0.1, 0.2");
          values ("0.08, 0.88, 1.68", \
            "0.16, 0.96, 1.76");
        }
      }
    }
  }
}
}
test libtable-3.1 {outputs: the output pin with its max_capacitance and tables, the input left out, default_max_transition} -body {
  set o [::icary::libtable::outputs $::lt::good t]
  list [dict get $o "" maxtr] [dict keys $o] [dict keys [dict get $o c]] [dict get $o c X maxcap] [dict get [lindex [dict get $o c X arcs] 0] rise]
} -result {1.5 {{} c} X 0.13 {{0.1 1.1 2.1} {0.2 1.2 2.2}}}
test libtable-3.2 {outputs: a value that is no number, a short row, no default_max_transition: errors naming the cell and pin} -body {
  list [lindex [::lt::err { ::icary::libtable::outputs [string map {"0.88, 1.68" "0.88, x"} $::lt::good] t }] 1] \
       [lindex [::lt::err { ::icary::libtable::outputs [string map {"0.2, 1.2, 2.2" "0.2, 1.2"} $::lt::good] t }] 1] \
       [lindex [::lt::err { ::icary::libtable::outputs [string map {"default_max_transition : 1.5;" ""} $::lt::good] t }] 1]
} -match glob -result {{libtable: t line * c pin X: "x" is not a number} {libtable: t: c pin X: rise_transition from A is not 2 x 3} {libtable: t has no default_max_transition}}

# ------------------------------------------------------------------ the check
test libtable-4.1 {the committed libraries (ours and the banks', every corner): every output passes} -body {
  set libs [lsort [glob -directory [file join $::t::root lib] *.lib]]
  set out [file join $::lt::tmp mc.txt]
  set r [::lt::run -expect pass $out {*}$libs]
  set t [::icary::readfile $out]
  list [lindex $r 0] [regexp -line {^verdict pass$} $t] [regexp -line {^failed 0$} $t] \
       [expr {[lindex [regexp -inline -line {^pins (\d+)$} $t] 1] >= 5 * 16 + 10 * 9}]
} -result {0 1 1 1}
test libtable-4.2 {the damaged copy (bufkapwr_2 X at its tables' last load): fails naming it, exit 0 with -expect fail, exit 1 with -expect pass} -body {
  set cp [file join $::lt::tmp mut.lib]
  exec tclsh [file join $::t::root tests lib patch.tcl] [file join $::t::root tests cases mutants-lib maxcap-lastload.tcl] \
      [file join $::t::root lib sky130_icary_sc_hsr__tt_025C_1v80.lib] $cp
  set a [::lt::run -expect fail [file join $::lt::tmp f1.txt] $cp]
  set b [::lt::run -expect pass [file join $::lt::tmp f2.txt] $cp]
  list [lindex $a 0] [lindex $b 0] [regexp -line {^failed 1: mut.lib sky130_icary_sc_hsr__bufkapwr_2 X \(past\)$} [::icary::readfile [file join $::lt::tmp f1.txt]]]
} -result {0 1 1}
test libtable-4.3 {a missing file, a garbled one: exit 1 and no report} -body {
  set g [file join $::lt::tmp garbled.lib]
  ::icary::writefile $g [string map {"0.88, 1.68" "0.88, x"} $::lt::good]
  set a [::lt::run [file join $::lt::tmp m1.txt] [file join $::lt::tmp none.lib]]
  set b [::lt::run [file join $::lt::tmp m2.txt] $g]
  list [lindex $a 0] [file exists [file join $::lt::tmp m1.txt]] [lindex $b 0] [file exists [file join $::lt::tmp m2.txt]] \
       [string match "*none.lib is missing*" [lindex $a 1]] [string match "*is not a number*" [lindex $b 1]]
} -result {1 0 1 0 1 1}

::t::finish
