# coverage.test -- the coverage check (issue 23; tcl/icary/coverage.tcl,
# scripts/coverage.tcl, mk/domain.mk coverage): every library cell and canary
# bank used by one routed block at least.  The reader on made-up reports
# (each table's lines, a garbled line, a report without its table), the
# verdict at its edge (one cell used nowhere fails, used once passes), the
# command on the committed reports and on a copy of the designs' list with
# one design dropped (tests/cases/mutants-domain/coverage-drop.tcl), which
# must fail naming the cells only that design routes.
# Run: tclsh tests/coverage.test
source [file join [file dirname [file normalize [info script]]] lib testlib.tcl]
source [file join $::t::root tcl icary coverage.tcl]
source [file join $::t::root tcl icary bank.tcl]

namespace eval ::cv {
  variable tmp [file join $::t::B tmp coverage]
  file delete -force $tmp
  file mkdir $tmp
  proc err {script} { list [catch {uplevel 1 $script} m] $m }
  # a block report: routed cells (cell count area) and macro contents
  proc rpt {routed {macro {}}} {
    set L [list "design x" "verdict pass" "" "# routed cells by type (count, area um2; openroad, 6_final.odb)"]
    foreach {c n} $routed { lappend L [format "  %-36s %5d %10.2f" $c $n 1.0] }
    if {[llength $macro]} {
      lappend L "" "# cells inside the routed macros (count, macro; bank/banks.tcl, compared by the block's LVS)"
      foreach {c n m} $macro { lappend L [format "  %-36s %5d in %s" $c $n $m] }
    }
    return [join $L \n]\n
  }
}

test coverage-1.1 {used: both tables read and summed; other key-value lines ignored} -body {
  ::icary::coverage::used [::cv::rpt {a 2 b 1 bank 1} {a 3 bank c 9 bank}]
} -result {a 5 b 1 bank 1 c 9}
test coverage-1.2 {used: a report without the routed table, and a garbled line in a table, are errors naming the report} -body {
  list [::cv::err { ::icary::coverage::used "design x\nverdict pass\n" r1 }] \
       [::cv::err { ::icary::coverage::used "[::cv::rpt {a 1}]  b two 1.0\n" r2 }]
} -match glob -result {{1 {coverage: r1 has no "# routed cells by type" table}} {1 {coverage: r2: cannot read the line "  b two 1.0"}}}
test coverage-2.1 {table and verdict: one wanted cell in no block fails naming it; in one block passes (both orders of the blocks)} -body {
  set want {a b c}
  set r1 [::cv::rpt {a 1 b 2}]
  set r2 [::cv::rpt {c 1}]
  set miss [::icary::coverage::verdict [::icary::coverage::table $want [list one $r1]]]
  set ab [::icary::coverage::table $want [list one $r1 two $r2]]
  set ba [::icary::coverage::table $want [list two $r2 one $r1]]
  list $miss [::icary::coverage::verdict $ab] [dict get $ab c blocks] [dict get $ba a blocks] [dict get $ab b blocks]
} -result {{ok 0 unused c} {ok 1 unused {}} {two 1} {one 1} {one 2}}
test coverage-2.2 {table: a cell only inside a macro counts (the canaries of a bank)} -body {
  ::icary::coverage::verdict [::icary::coverage::table {bank c1} [list one [::cv::rpt {bank 1} {c1 1 bank}]]]
} -result {ok 1 unused {}}

# the command on the committed reports of the designs make test routes
set ::cv::designs {}
foreach l [split [::icary::readfile [file join $::t::root mk domain.mk]] \n] {
  if {[regexp {^DOMAIN_DESIGNS\s*:=\s*(.*)$} $l -> d]} { set ::cv::designs $d }
}
set ::cv::reports [lmap d $::cv::designs { string cat reports/domain- $d .txt }]
proc ::cv::run {args} {
  variable tmp
  set out [file join $tmp out.txt]
  set rc [catch {exec tclsh [file join $::t::root scripts coverage.tcl] {*}$args 2>@1} msg]
  return [list $rc $msg]
}
test coverage-3.1 {the committed reports: the report lists every library cell and bank once, its unused cells are exactly those with no block, each a row of the unmet list} -body {
  set out [file join $::cv::tmp cov.txt]
  set r [::cv::run $out {*}[lmap f $::cv::reports { file join $::t::root $f }]]
  set t [::icary::readfile $out]
  set rows [regexp -all -inline -line {^(sky130_icary_sc_hsr__\S+)\s+(yes|UNUSED)\s} $t]
  set unused {}
  foreach {- c u} $rows { if {$u eq "UNUSED"} { lappend unused $c } }
  regexp -line {^unused_cells (.*)$} $t -> listed
  regexp -line {^verdict (\S+)$} $t -> verdict
  # each unused cell's inventory item (spec/inventory.tcl) is a row of the
  # unmet list naming "routed block"
  set i [interp create]
  interp eval $i [list source [file join $::t::root spec inventory.tcl]]
  set inv [interp eval $i {set inventory}]
  interp delete $i
  set unmet [split [::icary::readfile [file join $::t::root reports unmet.txt]] \n]
  set inunmet 1
  foreach c $unused {
    set id ""
    dict for {k it} $inv { if {[dict exists $it name] && [dict get $it name] eq $c} { set id $k } }
    if {$id eq "" || ![llength [lsearch -all -inline -regexp $unmet "^[string map {. \\.} $id]\\s.*routed block"]]} { set inunmet 0 }
  }
  set want [concat [::icary::char::cellnames] [dict keys [::icary::bank::banks]]]
  list [lindex $r 0] [expr {[llength $rows] / 3 == [llength $want]}] \
       [expr {$listed eq ([llength $unused] ? [join $unused { }] : "none")}] \
       [expr {$verdict eq ([llength $unused] ? "fail" : "pass")}] $inunmet
} -result {0 1 1 1 1}
test coverage-3.2 {fault: the designs' list without retacc (coverage-drop.tcl): the check fails naming the banks and canaries only retacc routes} -body {
  set keep [exec tclsh [file join $::t::root tests lib listdrop.tcl] [file join $::t::root tests cases mutants-domain coverage-drop.tcl] {*}$::cv::reports]
  set out [file join $::cv::tmp drop.txt]
  set r [::cv::run -expect pass $out {*}[lmap f $keep { file join $::t::root $f }]]
  set t [::icary::readfile $out]
  list [lindex $r 0] [llength $keep] [regexp -line {^sky130_icary_sc_hsr__canarybank1\s+UNUSED} $t] \
       [regexp -line {^sky130_icary_sc_hsr__srdfxtpc1s1_1\s+UNUSED} $t] [regexp -line {^verdict fail$} $t]
} -result [list 1 [expr {[llength $::cv::reports] - 1}] 1 1 1]
test coverage-3.3 {the same damaged list, expected to fail: exit 0, the report kept; a missing report is an error, no report left} -body {
  set keep [exec tclsh [file join $::t::root tests lib listdrop.tcl] [file join $::t::root tests cases mutants-domain coverage-drop.tcl] {*}$::cv::reports]
  set out [file join $::cv::tmp drop2.txt]
  set a [::cv::run -expect fail $out {*}[lmap f $keep { file join $::t::root $f }]]
  set b [::cv::run [file join $::cv::tmp none.txt] [file join $::t::root reports domain-nosuch.txt]]
  list [lindex $a 0] [file exists $out] [lindex $b 0] [string match "*report*domain-nosuch.txt is missing*" [lindex $b 1]] \
       [file exists [file join $::cv::tmp none.txt]]
} -result {0 1 1 1 0}
test coverage-3.4 {listdrop: a design not in the list is an error (the damage must change the list)} -body {
  set f [file join $::cv::tmp nodesign.tcl]
  ::icary::writefile $f "set damage {drop nosuch}\n"
  list [catch {exec tclsh [file join $::t::root tests lib listdrop.tcl] $f {*}$::cv::reports 2>@1} m] [string match "*not in the list*" $m]
} -result {1 1}

::t::finish
