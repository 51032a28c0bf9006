# unmet.test -- the unmet list (tcl/icary/unmet.tcl, make unmet) is computed:
# the committed reports/unmet.txt is what the spec and the reports give; a
# target made just unattainable adds a row and one just met removes it (each
# side); a cell removed from a copy of cells/cells.tcl appears as not built;
# a missing or unreadable report fails the run; make release refuses while
# the list holds a row; make test prints the list before its last line.
# Run: tclsh tests/unmet.test
source [file join [file dirname [file normalize [info script]]] lib testlib.tcl]
source [file join $::t::root tcl icary spec.tcl]
source [file join $::t::root tcl icary unmet.tcl]
::t::need unmet

namespace eval ::um {
  variable tmp [file join $::t::B tmp unmet]
  variable n 0
  # a copy of FILE (relative to the root) with exact texts replaced
  proc damaged {rel args} {
    variable tmp
    variable n
    set t [::icary::readfile [file join $::t::root $rel]]
    foreach {from to} $args {
      if {[string first $from $t] < 0} { error "damaged: \"$from\" is not in $rel" }
      set t [string map [list $from $to] $t]
    }
    set f [file join $tmp [incr n]-[file tail $rel]]
    ::icary::writefile $f $t
    return $f
  }
  proc err {script} { list [catch {uplevel 1 $script} m] $m }
  # the figure rows {id key} of a result
  proc figs {res} { lmap f [dict get $res figures] {lrange $f 0 1} }
  proc items {res} { lmap i [dict get $res items] {lindex $i 0} }
  # a targets copy whose target ID has FIELD set to VALUE
  proc target {id field value} {
    variable tmp
    variable n
    set t [::icary::spec::load [file join $::t::root spec targets.tcl] targets]
    set r [::icary::spec::load [file join $::t::root spec targets.tcl] reports]
    dict set t $id $field $value
    set f [file join $tmp [incr n]-targets.tcl]
    ::icary::writefile $f "set reports [list $r]\nset targets [list $t]\n"
    return $f
  }
  variable base [::icary::unmet::compute]
}
file mkdir $::um::tmp
::tcltest::temporaryDirectory $::um::tmp

test unmet-1.1 {the committed reports/unmet.txt is the list computed from the spec, the reports and the build} -body {
  string equal [::icary::unmet::text $::um::base] [::icary::readfile [file join $::t::root reports unmet.txt]]
} -result 1

test unmet-1.2 {the list ends with its row count; figures and items are counted} -body {
  set t [::icary::readfile [file join $::t::root reports unmet.txt]]
  list [regexp {\nunmet rows: (\d+)\n$} $t -> n] \
       [expr {$n == [llength [dict get $::um::base figures]] + [llength [dict get $::um::base items]]}] \
       [expr {[dict get $::um::base nmeasured] >= [dict get $::um::base nfig]}]
} -result {1 1 1}

test unmet-1.3 {the readers of the spec's check are the readers the list has} -body {
  lsort [lmap p [info commands ::icary::unmet::read::*] {namespace tail $p}]
} -result [lsort $::icary::spec::readers]

test unmet-1.4 {no absolute path in the committed list} -body {
  regexp {/work/|/home/|/tmp/} [::icary::readfile [file join $::t::root reports unmet.txt]]
} -result 0

# ---- a target just missed adds a row, just met removes it (each side)
test unmet-2.1 {side max: ret_balance of srlfdfxtp_1 (5 mV) against 5 (met) and 4.9 (a row)} -body {
  set a [::icary::unmet::compute -targets [::um::target ret_balance limit 5]]
  set b [::icary::unmet::compute -targets [::um::target ret_balance limit 4.9]]
  list [lsearch -all -inline -index 0 [::um::figs $a] ret_balance] [lsearch -all -inline -index 0 [::um::figs $b] ret_balance]
} -result {{} {{ret_balance srlfdfxtp_1}}}

test unmet-2.2 {side min: block_standby (99.83 %) against 99.83 (met: the row leaves) and 99.84 (a row)} -body {
  set a [::icary::unmet::compute -targets [::um::target block_standby limit 99.83]]
  set b [::icary::unmet::compute -targets [::um::target block_standby limit 99.84]]
  list [lsearch -all -inline -index 0 [::um::figs $a] block_standby] [lsearch -all -inline -index 0 [::um::figs $b] block_standby] \
       [lsearch -all -inline -index 0 [::um::figs $::um::base] block_standby]
} -result {{} {{block_standby tt_025C_1v80}} {{block_standby tt_025C_1v80}}}

test unmet-2.3 {side range: loop_2x_tt (1.41) in {1.41 3} (met), {1.42 3} and {0 1.40} (rows)} -body {
  set r {}
  foreach lim {{1.41 3} {1.42 3} {0 1.40}} {
    set f [::um::target loop_2x_tt side range]
    set t [::icary::spec::load $f targets]
    dict set t loop_2x_tt limit $lim
    ::icary::writefile $f "set reports [list [::icary::spec::load $f reports]]\nset targets [list $t]\n"
    lappend r [llength [lsearch -all -index 0 [::um::figs [::icary::unmet::compute -targets $f]] loop_2x_tt]]
  }
  set r
} -result {0 1 1}

test unmet-2.4 {a keyed limit: bufkapwr_rise just met for bufkapwr_2 (118.0) and just missed (117.9)} -body {
  set a [::icary::unmet::compute -targets [::um::target bufkapwr_rise limit {bufkapwr_2 118.0 bufkapwr_4 103.0 bufkapwr_8 98.5}]]
  set b [::icary::unmet::compute -targets [::um::target bufkapwr_rise limit {bufkapwr_2 117.9 bufkapwr_4 103.0 bufkapwr_8 98.5}]]
  list [lsearch -all -inline -index 0 [::um::figs $a] bufkapwr_rise] [lsearch -all -inline -index 0 [::um::figs $b] bufkapwr_rise]
} -result {{} {{bufkapwr_rise bufkapwr_2}}}

test unmet-2.5 {best of: mm_drv_sd_tt met when the best cell (26.8 mV) is within the limit} -body {
  set a [::icary::unmet::compute -targets [::um::target mm_drv_sd_tt limit 26.8]]
  set b [::icary::unmet::compute -targets [::um::target mm_drv_sd_tt limit 26.7]]
  list [llength [lsearch -all -index 0 [::um::figs $a] mm_drv_sd_tt]] [lsearch -all -inline -index 0 [::um::figs $b] mm_drv_sd_tt]
} -result {0 {{mm_drv_sd_tt {best of 3 (srdfrtp_1)}}}}

# ---- the inventory is probed, never marked
test unmet-3.1 {a cell removed from a copy of cells/cells.tcl appears as not built} -body {
  set c [::um::damaged cells/cells.tcl "  sky130_icary_sc_hsr__iso0n_1    iso0n  min \{\} \\\n" ""]
  set r [::icary::unmet::compute -cells $c]
  list [expr {"cell.iso0n_1" in [::um::items $::um::base]}] \
       [lsearch -inline -index 0 [dict get $r items] cell.iso0n_1]
} -result {0 {cell.iso0n_1 {isolation clamp to 0, x1} {not in cells/cells.tcl} brief}}

test unmet-3.2 {an item whose file exists is built; a probe of a missing one names it} -body {
  set f [::um::damaged spec/inventory.tcl "kind file path reports/xcheck.txt" "kind file path reports/retention.txt" \
      "kind file path reports/domain-gcd-sleep.txt" "kind file path reports/nokit.txt"]
  set r [::icary::unmet::compute -inventory $f]
  list [expr {"report.xcheck" in [::um::items $r]}] [lsearch -inline -index 0 [dict get $r items] block.gcdsleep]
} -result {0 {block.gcdsleep {gcd power-cycled after extraction (save, headers off, KAPWR low, restore)} {no reports/nokit.txt} {issue 26}}}

test unmet-3.3 {the fault probe reads reports/mutants.txt: a damage caught is built, one not there is not} -body {
  list [::icary::unmet::probe::k_fault {match {inputs D and CLK swapped}}] [::icary::unmet::probe::k_fault {match {nokit cell swapped}}]
} -result {{} {no damaged copy caught in reports/mutants.txt}}

# ---- a figure that cannot be measured fails the run (never a row)
test unmet-4.1 {a missing report is an error naming it} -body {
  ::um::err { ::icary::unmet::compute -targets [::um::damaged spec/targets.tcl "path reports/headers.txt" "path reports/nokit-headers.txt"] }
} -result {1 {unmet: reports/nokit-headers.txt: missing (a figure of the spec cannot be measured)}}

test unmet-4.2 {an unreadable report (no table the reader knows) is an error naming it} -body {
  set bad [file join $::um::tmp garbage.txt]
  ::icary::writefile $bad "nothing here\n"
  ::um::err { ::icary::unmet::compute -root $::um::tmp -targets [::um::damaged spec/targets.tcl "path reports/headers.txt" "path garbage.txt"] }
} -result {1 {unmet: garbage.txt: no header at tt_025C_1v80}}

test unmet-4.3 {a number the reader cannot read is an error, not a row} -body {
  set src [::icary::readfile [file join $::t::root reports block-standby.txt]]
  set bad [file join $::um::tmp standby.txt]
  ::icary::writefile $bad [regsub {(tt_025C_1v80 +\S+ +\S+ +\S+ +\S+ +)99\.83 } $src {\1n/a }]
  ::um::err { ::icary::unmet::compute -targets [::um::damaged spec/targets.tcl "path reports/block-standby.txt" "path [file join $::um::tmp standby.txt]"] }
} -result {1 {unmet: *: reduct_% at tt_025C_1v80 "n/a" is not a number}} -match glob

# ---- the release gate
test unmet-5.1 {make release refuses while the list holds a row, naming the count} -body {
  regexp {unmet rows: (\d+)} [::icary::readfile [file join $::t::root reports unmet.txt]] -> n
  set r [catch {exec make -s -C $::t::root release VERSION=0.1 2>@1} m]
  list $r [string match "*refused: unmet.txt holds $n unmet rows*" $m] \
       [file exists [file join $::t::B release 0.1]] [catch {exec git -C $::t::root rev-parse -q --verify refs/tags/v0.1}]
} -result {1 1 0 1}

test unmet-5.2 {release: a bad VERSION and a list without its count are errors naming them} -body {
  set f [file join $::um::tmp nocount.txt]
  ::icary::writefile $f "figures not met: 0\n"
  list [::um::err { exec tclsh [file join $::t::root scripts unmet.tcl] release 1 $f $::um::tmp }] \
       [::um::err { exec tclsh [file join $::t::root scripts unmet.tcl] release 1.0 $f $::um::tmp }]
} -result {{1 {release: VERSION "1" must be MAJOR.MINOR (digits, e.g. VERSION=1.0)}} {1 {release: * has no "unmet rows: N" line: not written by make unmet}}} -match glob

# ---- the test command's last lines
test unmet-6.1 {tests/all.tcl: a failing and a skipped test count as failed, the last line is "N passed, N failed", exit 1} -body {
  set f [file join $::um::tmp one.test]
  ::icary::writefile $f "package require tcltest 2\nnamespace import ::tcltest::*\ntest a {} -body {expr 1} -result 1\ntest b {} -body {expr 1} -result 2\ntest c {} -constraints nokit -body {} -result {}\ncleanupTests\n"
  set r [catch {exec tclsh [file join $::t::root tests all.tcl] $f 2>@1} m]
  # (exec appends its own line to the output of a child that exits non-zero)
  list $r [lindex [lsearch -all -inline -regexp [split $m \n] {^\d+ passed, \d+ failed$}] end] [lindex [split [string trim [regsub {child process exited abnormally\s*$} $m {}]] \n] end]
} -result {1 {1 passed, 2 failed} {1 passed, 2 failed}}

foreach f [glob -nocomplain -directory $::um::tmp *] { file delete -force $f }
::t::finish
