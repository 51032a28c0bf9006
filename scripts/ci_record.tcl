# scripts/ci_record.tcl -- measure the CI run on a clean clone and write
# reports/ci-times.txt (make ci-record; about 40 minutes, outside make test).
#   tclsh scripts/ci_record.tcl OUT ?CPUS?
# Clones the repository's HEAD into build/ci-record/main (the shared folder
# copied beside it, as ../shared), then with an empty HOME, pinned to CPUS
# (taskset -c, default 0,1: two cores) and JOBS = the number of those cores:
# `make`, then .ci/run (the README's test command).  Writes the stage times
# of the clone's build/ci-times.txt and the lines read by `make unmet`
# (clean_clone_s: make + make test, seconds).  Fails if the run fails or
# leaves the clone's tree unclean.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require icary

lassign $argv out cpus
if {$out eq ""} { puts stderr "usage: tclsh scripts/ci_record.tcl OUT ?CPUS?"; exit 1 }
if {$cpus eq ""} { set cpus 0,1 }
if {![regexp {^\d+(,\d+)*$} $cpus]} {
  puts stderr "ci_record: CPUS \"$cpus\" must be a comma-separated list of CPU numbers (e.g. 0,1)"
  exit 1
}
set ncpu [llength [split $cpus ,]]
set shared [file normalize [file join $root .. shared]]
if {![file isdirectory $shared]} { puts stderr "ci_record: $shared is missing"; exit 1 }

set work [file join $root build ci-record]
file delete -force $work
file mkdir $work
exec cp -r $shared [file join $work shared]
exec git clone -q $root [file join $work main]
set clone [file join $work main]
set commit [exec git -C $clone rev-parse --short HEAD]
set home [file join $work home]
file mkdir $home

foreach v {MAKEFLAGS MAKELEVEL MFLAGS} { catch {unset env($v)} }
set env(HOME) $home
set env(JOBS) $ncpu
set env(CI) true
set load [lindex [split [::icary::readfile /proc/loadavg]] 0]

proc step {log args} {
  set t0 [clock milliseconds]
  set rc [catch {exec {*}$args > $log 2>@1}]
  return [list $rc [expr {([clock milliseconds] - $t0) / 1000.0}]]
}
lassign [step [file join $work make.log] taskset -c $cpus make -C $clone] rc1 t1
if {$rc1} { puts stderr "ci_record: make failed (see [file join $work make.log])"; exit 1 }
lassign [step [file join $work test.log] taskset -c $cpus bash [file join $clone .ci run]] rc2 t2
set tail [lindex [split [string trimright [::icary::readfile [file join $work test.log]]] \n] end]
set clean [expr {[string trim [exec git -C $clone status --porcelain]] eq "" ? "yes" : "no"}]
set stages [::icary::readfile [file join $clone build ci-times.txt]]
set load1 [lindex [split [::icary::readfile /proc/loadavg]] 0]
# the clone's cost report: its stages (wall and CPU) and its summary by area
set costf [file join $clone build ci-cost.txt]
set cost [expr {[file isfile $costf] ? [::icary::cost::summary [::icary::readfile $costf]] : ""}]

set L [list "# reports/ci-times.txt -- the CI run measured on a clean clone (make ci-record," \
    "# scripts/ci_record.tcl): git clone of HEAD, the shared folder beside it, empty HOME," \
    "# pinned to $ncpu cores (taskset -c $cpus), JOBS=$ncpu: make, then .ci/run (make test)." \
    "# Stage times of make test (the clone's build/ci-times.txt):"]
foreach l [split [string trimright $stages] \n] { lappend L "  $l" }
if {$cost ne ""} {
  lappend L "# What the run cost (the clone's build/ci-cost.txt, scripts/costsh and" \
      "# tcl/icary/cost.tcl): each stage's wall and CPU seconds, and the make targets" \
      "# that ran a tool summed by area (CPU: user + system seconds of all they ran)."
  foreach l [split [string trimright $cost] \n] { lappend L $l }
}
lappend L "" "commit $commit" "cores $ncpu" "nproc [exec nproc]" "load_at_start $load" "load_at_end $load1" \
    "make_s [format %.0f $t1]" "make_test_s [format %.0f $t2]" \
    "clean_clone_s [format %.0f [expr {$t1 + $t2}]]" \
    "clean_clone_min [format %.1f [expr {($t1 + $t2) / 60.0}]]" \
    "result $tail" "exit $rc2" "tree_clean $clean"
::icary::writefile $out "[join $L \n]\n"
puts "ci_record: $commit [format %.1f [expr {($t1 + $t2) / 60.0}]] min, $tail, tree clean $clean"
exit [expr {$rc2 || $clean ne "yes"}]
