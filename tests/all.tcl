# tests/all.tcl -- run every tests/*.test file in its own tclsh, in parallel,
# and end with the plain line "N passed, N failed".  Exit 1 on any failure,
# including a file that died without printing its tcltest summary; a skipped
# test counts as failed (nothing may be skipped).
#   tclsh tests/all.tcl ?file.test ...?     (ICARY_JOBS sets the parallelism)
set here [file dirname [file normalize [info script]]]
set files [expr {$argc ? $argv : [lsort [glob -directory $here *.test]]}]
set jobs [expr {[info exists env(ICARY_JOBS)] ? $env(ICARY_JOBS) : 2}]
set queue $files
set running 0
array set out {}
set passed 0; set failed 0; set skipped 0
set bad {}

proc start {f} {
  global running out
  set ch [open |[list [info nameofexecutable] $f 2>@1] r]
  fconfigure $ch -blocking 0
  set out($ch) [list $f [::tcl::clock::milliseconds] ""]
  fileevent $ch readable [list collect $ch]
  incr running
}

proc collect {ch} {
  global out running passed failed skipped bad
  lassign $out($ch) f t0 text
  append text [read $ch]
  set out($ch) [list $f $t0 $text]
  if {![eof $ch]} return
  fconfigure $ch -blocking 1
  set rc [catch {close $ch}]
  set secs [expr {([::tcl::clock::milliseconds] - $t0) / 1000.0}]
  set name [file tail $f]
  if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text -> n p s fl]} {
    incr passed $p; incr skipped $s; incr failed $fl
    if {$fl || $rc} {
      lappend bad $name
      puts "---- $name\n$text"
      if {!$fl} { incr failed }
    }
    puts [format "%-22s %4d passed %3d failed %3d skipped  %6.1f s" $name $p $fl $s $secs]
  } else {
    incr failed
    lappend bad $name
    puts "---- $name died without a tcltest summary (exit $rc):\n$text"
  }
  incr running -1
  unset out($ch)
}

while {[llength $queue] || $running} {
  while {$running < $jobs && [llength $queue]} {
    start [lindex $queue 0]
    set queue [lrange $queue 1 end]
  }
  vwait running
}
if {[llength $bad]} { puts "failing: [join $bad {, }]" }
# nothing may be skipped: a skipped test counts as failed
if {$skipped} { puts "skipped (counted as failed): $skipped" }
incr failed $skipped
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
