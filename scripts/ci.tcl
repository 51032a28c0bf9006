# scripts/ci.tcl -- `make test`: build and check in stages, timing each one,
# then run the tcltest suite; its last line ("N passed, N failed") is the
# last line printed.  The wall time of every stage goes to build/ci-times.txt (reports/ci-times.txt
# is a copy of it from a clean clone on 2 cores, taken by hand).
#   tclsh scripts/ci.tcl JOBS STAGE...      (a stage is a make target)
set root [file dirname [file dirname [file normalize [info script]]]]
set jobs [lindex $argv 0]
set stages [lrange $argv 1 end]
foreach v {MAKEFLAGS MAKELEVEL MFLAGS} { catch {unset env($v)} }
set times {}
set t00 [clock milliseconds]
set failed {}
foreach st $stages {
  set t0 [clock milliseconds]
  puts "==== stage $st"
  flush stdout
  set rc [catch {exec make -C $root -j$jobs $st >@ stdout 2>@ stderr}]
  set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
  lappend times $st $dt $rc
  if {$rc} { lappend failed $st }
}
set t0 [clock milliseconds]
set env(ICARY_JOBS) $jobs
set rc [catch {exec [info nameofexecutable] [file join $root tests all.tcl] >@ stdout 2>@ stderr}]
lappend times tests [expr {([clock milliseconds] - $t0) / 1000.0}] $rc
set total [expr {([clock milliseconds] - $t00) / 1000.0}]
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
if {[llength $failed]} {
  # a failed build stage is a failure of the check even if the tests pass
  puts "stages failed: [join $failed {, }]"
  puts "0 passed, [llength $failed] failed"
  exit 1
}
exit $rc
