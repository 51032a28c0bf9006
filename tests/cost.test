# cost.test -- the cost report of make test (scripts/costsh, make's shell
# there, and tcl/icary/cost.tcl): every recipe line logged with its target,
# times and CPU, the tools a line names found as words only, $(shell ...)
# left unlogged, a failed line's exit code kept and passed on; the report
# sums by target and area, lists only targets that ran a tool, holds no
# absolute path, and a malformed log is an error naming its line.
# Run: tclsh tests/cost.test
source [file join [file dirname [file normalize [info script]]] lib testlib.tcl]

namespace eval ::co {
  variable tmp [file join $::t::B tmp cost]
  file delete -force $tmp
  file mkdir $tmp
  proc err {script} { list [catch {uplevel 1 $script} m] $m }
  # a scratch Makefile run through scripts/costsh with a cost log
  proc makerun {mk} {
    variable tmp
    set d [file join $tmp mk]
    file delete -force $d
    file mkdir $d
    ::icary::writefile [file join $d Makefile] $mk
    set log [file join $d cost.log]
    set env [array get ::env]
    foreach v {MAKEFLAGS MAKELEVEL MFLAGS} { catch {unset ::env($v)} }
    set ::env(ICARY_COSTLOG) $log
    try {
      set rc [catch {exec make -C $d -j2 SHELL=[file join $::t::root scripts costsh] {.SHELLFLAGS=$@ -eo pipefail -c} 2>@1} out]
    } finally {
      array unset ::env ICARY_COSTLOG
      array set ::env $env
    }
    set lines [expr {[file exists $log] ? [split [string trim [::icary::readfile $log]] \n] : {}}]
    return [list $rc $lines $out]
  }
}

test cost-1.1 {costsh: a line per recipe line, the target, CPU ticks of a busy line, tools as whole words, $(shell) unlogged} -body {
  set mk "X := \$(shell echo x)\nall: busy tools\nbusy:\n\t@i=0; while \[ \$\$i -lt 200000 \]; do i=\$\$((i+1)); done\n"
  append mk "tools:\n\t@echo magic ngspice > /dev/null; echo mystat nosta > /dev/null\n\t@true\n"
  lassign [::co::makerun $mk] rc lines
  set busy [lsearch -inline -index 1 [lmap l $lines {regexp -all -inline {\S+} $l}] busy]
  set tl [lmap l $lines {expr {[lindex $l 1] eq "tools" ? [lindex $l end] : [continue]}}]
  list $rc [llength $lines] [lindex $busy 0] [expr {[lindex $busy 4] > 0}] [expr {[lindex $busy 3] > [lindex $busy 2]}] [lsort $tl]
} -result {0 3 line 1 1 {- ngspice,magic,}}

test cost-1.1b {costsh: an ORFS run (make -f $FLOW_HOME/Makefile) counts as yosys and openroad} -body {
  set mk "all:\n\t@true make -f \$(FLOW_HOME)/Makefile DESIGN_CONFIG=x\n"
  lassign [::co::makerun $mk] rc lines
  list $rc [lindex [regexp -all -inline {\S+} [lindex $lines 0]] end]
} -result {0 yosys,openroad,}

test cost-1.2 {costsh: a failing line keeps its exit code, logged and passed on to make} -body {
  lassign [::co::makerun "all:\n\t@exit 3\n"] rc lines
  list $rc [lindex [regexp -all -inline {\S+} [lindex $lines 0]] 5]
} -result {1 3}

set ::co::log "line /r/build/char/a.tt.lib 100.0 110.5 850 0 -
tool /r/build/char/a.tt.lib ngspice 100.1 110.0 /r/build/char/x deck.sp
line /r/build/char/a.tt.lib 110.5 111.0 20 0 -
line /r/build/reports/drc/x.magic.txt 101 103 150 0 -
tool /r/build/reports/drc/x.magic.txt magic 101.5 102.5 /tmp magic.tcl
line /r/build/gds/foo.gds 99 101 100 0 magic,
line /r/reports/unmet.txt 120 121 50 0 -
line /r/build/domain/orfs.done 104 130 2600 0 openroad,
line /r/build/reports/x/tclonly.txt 104 110 500 0 -
line /r/build/reports/x/quick.txt 104 105 50 0 -
"

test cost-2.1 {parse: per target CPU (ticks / CLK_TCK) and wall summed over its lines, start and end, tools, paths relative} -body {
  set p [::icary::cost::parse $::co::log /r 100]
  set a [dict get $p build/char/a.tt.lib]
  list [lsort [dict keys $p]] [format %.2f [dict get $a cpu]] [format %.2f [dict get $a wall]] \
      [dict get $a start] [dict get $a end] [dict get $a tools] [dict get $p reports/unmet.txt tools]
} -result {{build/char/a.tt.lib build/domain/orfs.done build/gds/foo.gds build/reports/drc/x.magic.txt build/reports/x/quick.txt build/reports/x/tclonly.txt reports/unmet.txt} 8.70 11.00 100.0 111.0 ngspice {}}

test cost-2.2 {report: areas summed, the targets that ran a tool or used 1 s of CPU, largest CPU first, no absolute path, starts relative to the run} -body {
  set p [::icary::cost::parse $::co::log /r 100]
  set t [::icary::cost::report $p 99.0 {checks 31.0 45.0} {{JOBS=2}}]
  set rows [regexp -all -inline -line {^(characterisation|drc|layout|block|checks|total)\s.*$} $t]
  set first [lindex [regexp -inline -line {^\s+\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)$} [lindex [split [lindex [regexp -inline {# targets[^\n]*\n[^\n]*\n([^\n]*)} $t] 1] \n] 0]] 1]
  list [llength [regexp -all -inline -line {^block\s+1\s+26\.0\s+26\.0\s+5\.0\s+31\.0$} $t]] \
      [llength [regexp -all -inline -line {^total\s+5\s} $t]] [string match *unmet* $t] [string match */r/* $t] \
      [string match "*# JOBS=2*" $t] [llength [regexp -all -inline -line {^checks\s+31\.0\s+45\.0$} $t]] \
      [regexp -line {^\s+5\.0\s+6\.0\s+5\.0\s+11\.0\s+-\s+build/reports/x/tclonly\.txt$} $t] [string match *quick* $t]
} -result {1 1 0 0 1 1 1 0}

test cost-2.3 {report: the summary lines for reports/ci-times.txt} -body {
  set t [::icary::cost::report [::icary::cost::parse $::co::log /r 100] 99.0 {checks 31.0 45.0}]
  set s [::icary::cost::summary $t]
  list [string match "# stages*" $s] [string match "*# summary by area*" $s] [string match "*# targets*" $s] \
      [llength [regexp -all -inline -line {^area\s} $s]]
} -result {1 1 0 1}

test cost-2.4 {areas: characterisation, retention, dcop, mismatch, block, drc, lvs by path; other for the rest} -body {
  lmap t {build/char/x.lib build/reports/retention/a.tt_025C.txt build/reports/retention/a.tt_025C.op.txt \
      build/reports/retention/sizing_x.txt build/reports/mismatch/tt_025C/0/a.txt build/domain/x/standby-x.txt \
      build/reports/drc/a.klayout.txt build/reports/lvs/a.txt build/gds/a.gds somewhere/else} {::icary::cost::area $t}
} -result {characterisation retention dcop retention-sizing mismatch block drc lvs layout other}
test cost-2.4b {areas: make kitcal's targets (build/kitcal/*: extraction stamps and figures; its report) are kitcal, not characterisation or checks} -body {
  lmap t {build/kitcal/ext/sky130_fd_sc_hs__buf_2.nets build/kitcal/sky130_fd_sc_hs__dfxtp_1.dat reports/kit-calibration.txt \
      reports/kit-compare.txt build/char/x.lib reports/other.txt} {::icary::cost::area $t}
} -result {kitcal kitcal kitcal characterisation characterisation checks}
test cost-2.4c {areas: make abutment's targets are abutment} -body {
  lmap t {build/abutment/b1/junctions.txt build/reports/abutment/fault-nsdm.txt reports/abutment.txt build/abut.txt} {::icary::cost::area $t}
} -result {abutment abutment abutment other}

test cost-3.1 {parse: a malformed log line is an error naming its line number (damaged logs)} -body {
  set out {}
  foreach bad [list "line /r/a 100 x 10 0 -" "tool /r/a ngspice 1 two /d x" "lime /r/a 1 2 3 0 -" "line /r/a 1 2"] {
    lappend out [lindex [::co::err {::icary::cost::parse "line /r/b 1 2 3 0 -\n$bad\n" /r 100}] 0] \
        [string match "*line 2*" [lindex [::co::err {::icary::cost::parse "line /r/b 1 2 3 0 -\n$bad\n" /r 100}] 1]]
  }
  set out
} -result {1 1 1 1 1 1 1 1}

# make bench (scripts/bench.tcl): the slowest deck of each kind of a cost
# log, copied and run alone RUNS times; the run folder of make test is not
# touched; a bad RUNS is an error naming it and its range
test cost-4.1 {bench: the slowest deck of each kind, run from a copy, a row with min/median/max; the original run folder untouched} -body {
  set d [file join $::co::tmp bench run]
  file delete -force [file join $::co::tmp bench]
  file mkdir $d
  set net [file join $d net.spice]
  ::icary::writefile $net "* rc\nR1 in out 1k\nC1 out 0 1p\n"
  foreach {n t} {fast 1n slow 5n} {
    ::icary::writefile [file join $d $n.sp] "* $n\n.include \"$net\"\nV1 in 0 PULSE(0 1 0 1p 1p 1 2)\n.control\ntran 1p $t\nwrdata [file join $d $n.txt] v(out)\n.endc\n.end\n"
    ::icary::writefile [file join $d $n.txt] "old\n"
  }
  set before [file mtime [file join $d slow.txt]]
  set log [file join $::co::tmp bench log.txt]
  ::icary::writefile $log "line $::t::root/build/reports/retention/a.txt 1 9 10 0 -\ntool $::t::root/build/reports/retention/a.txt ngspice 1 2 $d fast.sp\ntool $::t::root/build/reports/retention/b.txt ngspice 3 9 $d slow.sp\n"
  set out [file join $::co::tmp bench bench.txt]
  set rc [catch {exec [info nameofexecutable] [file join $::t::root scripts bench.tcl] $out 1 $log 2>@1} m]
  set t [::icary::readfile $out]
  list $rc [regexp -all -line {^retention\s+1\s+[\d.]+\s+[\d.]+\s+[\d.]+\s+[\d.]+\s+6\.0\s+\S+slow\.sp$} $t] \
      [::icary::readfile [file join $d slow.txt]] [expr {[file mtime [file join $d slow.txt]] == $before}] \
      [file exists [file join $::t::B bench retention slow.txt]] [string match "*$::t::root*" $t]
} -result [list 0 1 "old\n" 1 1 0]

test cost-4.2 {bench: RUNS out of 1..20 or a missing log is an error naming it} -body {
  set a [catch {exec [info nameofexecutable] [file join $::t::root scripts bench.tcl] [file join $::co::tmp x.txt] 0 2>@1} m1]
  set b [catch {exec [info nameofexecutable] [file join $::t::root scripts bench.tcl] [file join $::co::tmp x.txt] 3 [file join $::co::tmp nokit.log] 2>@1} m2]
  list $a [string match {*RUNS "0" must be an integer from 1 to 20*} $m1] $b [string match {*nokit.log is missing*} $m2]
} -result {1 1 1 1}

::t::finish
