# scripts/ci.tcl -- `make test`: build and check in stages, timing each one,
# then run the tcltest suite and print reports/unmet.txt (the last stage,
# make unmet, wrote it); "N passed, N failed" is the last line printed (a
# failed stage counts as a failure).  The wall time of every stage goes to
# build/ci-times.txt (reports/ci-times.txt holds it from a clean clone on 2
# cores: make ci-record), and what every make target that ran a tool cost
# to build/ci-cost.txt (make's recipes run through scripts/costsh, which
# logs them to build/cost/log.txt; tcl/icary/cost.tcl sums them).
#   tclsh scripts/ci.tcl JOBS STAGE...      (a stage is a make target)
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require icary
set jobs [lindex $argv 0]
set stages [lrange $argv 1 end]
foreach v {MAKEFLAGS MAKELEVEL MFLAGS} { catch {unset env($v)} }
set costlog [file join $root build cost log.txt]
file mkdir [file dirname $costlog]
file delete -force $costlog
set env(ICARY_COSTLOG) $costlog
set load0 [::icary::cost::loadavg]
set times {}
set cpus {}
set t00 [clock milliseconds]
set failed {}
foreach st $stages {
  set t0 [clock milliseconds]
  set c0 [::icary::cost::childcpu]
  puts "==== stage $st"
  flush stdout
  set rc [catch {exec make -C $root -j$jobs $st >@ stdout 2>@ stderr}]
  set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
  lappend times $st $dt $rc
  lappend cpus $st $dt [expr {[::icary::cost::childcpu] - $c0}]
  if {$rc} { lappend failed $st }
}
unset env(ICARY_COSTLOG)
set c0 [::icary::cost::childcpu]
set t0 [clock milliseconds]
set env(ICARY_JOBS) $jobs
# the suite's output is passed on line by line except its last line
# ("N passed, N failed"), which is printed after the unmet list
set ch [open |[list [info nameofexecutable] [file join $root tests all.tcl] 2>@1] r]
set last ""
while {[gets $ch line] >= 0} {
  if {[regexp {^(\d+) passed, (\d+) failed$} $line]} { set last $line; continue }
  puts $line
  flush stdout
}
set rc [catch {close $ch}]
lappend times tests [expr {([clock milliseconds] - $t0) / 1000.0}] $rc
lappend cpus tests [lindex $times end-1] [expr {[::icary::cost::childcpu] - $c0}]
set total [expr {([clock milliseconds] - $t00) / 1000.0}]
lappend cpus total $total [expr {[::icary::cost::childcpu]}]
# the cost report (a malformed log is a failed stage, not a silent gap)
if {[catch {
  set parsed [::icary::cost::parse [::icary::readfile $costlog] $root [::icary::cost::tck]]
  ::icary::writefile [file join $root build ci-cost.txt] [::icary::cost::report $parsed [expr {$t00 / 1000.0}] $cpus \
      [list "JOBS=$jobs, [exec nproc] cores visible, load average (1/5/15 min) at start $load0, at end [::icary::cost::loadavg]"]]
} m]} {
  puts "cost report: $m"
  lappend failed cost
}
file mkdir [file join $root build]
set f [open [file join $root build ci-times.txt.tmp] w]
puts $f "# wall time of each stage of make test (JOBS=$jobs, [exec nproc] cores visible)"
puts $f [format "%-16s %9s  %s" stage seconds status]
foreach {st dt r} $times {
  puts $f [format "%-16s %9.1f  %s" $st $dt [expr {$r ? "FAILED" : "ok"}]]
}
puts $f [format "%-16s %9.1f" total $total]
close $f
file rename -force [file join $root build ci-times.txt.tmp] [file join $root build ci-times.txt]
# committed reports make test reads and does not make again, each with
# the target that makes it
set notrerun {
  reports/domains-small.txt "make domains-small" "the small designs of issue 48 through make domain (make test compares the design files' sha1)"
  reports/ci-times.txt      "make ci-record"     "the clean-clone CI time (the unmet list's ci_goal and ci_limit rows read it)"
  reports/bench.txt         "make bench"         "ngspice benchmark of the slowest decks"
}
puts "\nnot re-run by make test (committed reports it reads):"
foreach {f tgt what} $notrerun { puts [format "  %-28s %-20s %s" $f $tgt $what] }

# the unmet list (make unmet, the last stage): printed whole, with its row count
set unmet [file join $root reports unmet.txt]
if {"unmet" in $stages && "unmet" ni $failed && [file exists $unmet]} {
  puts ""
  puts -nonewline [::icary::readfile $unmet]
} elseif {"unmet" in $stages} {
  puts "\nunmet list: not computed (stage unmet failed)"
}
if {![regexp {^(\d+) passed, (\d+) failed$} $last -> np nf]} {
  # the suite died before its summary
  set np 0
  set nf 1
}
if {[llength $failed]} {
  # a failed build stage is a failure of the check even if the tests pass
  puts "stages failed: [join $failed {, }]"
  incr nf [llength $failed]
}
puts "$np passed, $nf failed"
exit [expr {$nf > 0 || $rc}]
