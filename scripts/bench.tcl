# scripts/bench.tcl -- make bench: the slowest ngspice deck of each kind of
# the last make test, run alone, single-threaded, RUNS times each, with the
# minimum, median and maximum wall time and the median CPU time (a
# benchmark, not a timed test; never part of make test).
#   tclsh scripts/bench.tcl OUT ?RUNS? ?LOG?     (LOG: default build/cost/log.txt)
# The decks come from build/cost/log.txt (make test's cost log: the tool
# lines of ::icary::tools::_run, kinds by ::icary::cost::area); each deck
# and the files of its run folder that it names are copied to
# build/bench/<kind>/ and the deck's folder rewritten to the copy, so the
# run folders of make test are not touched.
# OUT (reports/bench.txt) holds no absolute path.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require icary

lassign $argv out runs log
if {$out eq ""} { puts stderr "usage: tclsh scripts/bench.tcl OUT ?RUNS? ?LOG?"; exit 2 }
if {$runs eq ""} { set runs 3 }
if {![string is integer -strict $runs] || $runs < 1 || $runs > 20} {
  puts stderr "bench: RUNS \"$runs\" must be an integer from 1 to 20"
  exit 2
}
if {$log eq ""} { set log [file join $root build cost log.txt] }
if {![file isfile $log]} {
  puts stderr "bench: $log is missing: run make test first (it logs every deck it runs)"
  exit 2
}
set tck [exec getconf CLK_TCK]
proc childcpu {} {
  global tck
  set st [::icary::readfile /proc/self/stat]
  set f [split [string range $st [expr {[string last ) $st] + 2}] end]]
  return [expr {([lindex $f 13] + [lindex $f 14]) / double($tck)}]
}
proc rel {p} {
  global root
  if {[string first $root/ $p] == 0} { return [string range $p [string length $root/] end] }
  return $p
}

# the slowest deck of each kind that is still there
set slow [dict create]
foreach l [split [::icary::readfile $log] \n] {
  set f [regexp -all -inline {\S+} $l]
  if {[lindex $f 0] ne "tool" || [lindex $f 2] ne "ngspice"} continue
  lassign $f - target - s e dir deck
  set deck [file join $dir $deck]
  if {![file isfile $deck]} continue
  set kind [::icary::cost::area [rel $target]]
  set d [expr {$e - $s}]
  if {![dict exists $slow $kind] || $d > [lindex [dict get $slow $kind] 0]} {
    dict set slow $kind [list $d $deck]
  }
}
if {![dict size $slow]} { puts stderr "bench: no ngspice deck of $log is still there"; exit 1 }

set load0 [lrange [split [::icary::readfile /proc/loadavg]] 0 2]
set rows {}
foreach kind [lsort [dict keys $slow]] {
  lassign [dict get $slow $kind] logged deck
  set src [file dirname $deck]
  set bdir [file join $root build bench $kind]
  file delete -force $bdir
  file mkdir $bdir
  # the files of its folder the deck names (inputs; outputs are rewritten)
  set text [::icary::readfile $deck]
  foreach p [lsort -unique [regexp -all -inline "[string map {. \\.} $src]/\[^\\s\"'\]+" $text]] {
    if {![file isfile $p]} continue
    set to [file join $bdir [string range $p [string length $src/] end]]
    file mkdir [file dirname $to]
    file copy -force $p $to
  }
  set text [string map [list $src/ $bdir/] $text]
  set bdeck [file join $bdir [file tail $deck]]
  ::icary::writefile $bdeck $text
  ::icary::writefile [file join $bdir .spiceinit] "set num_threads=1\n"
  set walls {}; set cpus {}
  for {set i 0} {$i < $runs} {incr i} {
    set c0 [childcpu]
    set t0 [clock milliseconds]
    cd $bdir
    set rc [catch {exec env OMP_NUM_THREADS=1 ngspice -b [file tail $bdeck] >& [file rootname $bdeck].bench.log} m]
    cd $root
    lappend walls [expr {([clock milliseconds] - $t0) / 1000.0}]
    lappend cpus [expr {[childcpu] - $c0}]
    if {$rc} { puts stderr "bench: $kind: ngspice failed on [rel $bdeck]: $m"; exit 1 }
  }
  set walls [lsort -real $walls]
  set cpus [lsort -real $cpus]
  set mid [expr {$runs / 2}]
  lappend rows [format "%-18s %5d %8.2f %8.2f %8.2f %8.2f %8.1f  %s" $kind $runs [lindex $walls 0] \
      [lindex $walls $mid] [lindex $walls end] [lindex $cpus $mid] $logged [rel $deck]]
  puts [lindex $rows end]
}
set load1 [lrange [split [::icary::readfile /proc/loadavg]] 0 2]
set L [list "# reports/bench.txt -- make bench (scripts/bench.tcl): the slowest ngspice deck of each kind" \
    "# of the last make test, alone, single-threaded, $runs runs each (a benchmark, not a test)." \
    "# wall: min / median / max seconds; cpu: median CPU seconds; logged: its wall time in make test." \
    "# [exec nproc] cores visible; load average (1/5/15 min) [join $load0 /] at start, [join $load1 /] at end" \
    [format "%-18s %5s %8s %8s %8s %8s %8s  %s" kind runs min_s median_s max_s cpu_s logged_s deck] {*}$rows]
::icary::writefile [file join $root $out] "[join $L \n]\n"
