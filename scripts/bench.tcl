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
# the slowest deck of each kind that is still there (the log's tool runs,
# read by ::icary::cost::parse: {tool start end dir lastarg} per target)
set slow [dict create]
dict for {target d} [::icary::cost::parse [::icary::readfile $log] $root [::icary::cost::tck]] {
  foreach run [dict get $d runs] {
    lassign $run tool s e dir deck
    set deck [file join $dir $deck]
    if {$tool ne "ngspice" || ![file isfile $deck]} continue
    set kind [::icary::cost::area $target]
    set t [expr {$e - $s}]
    if {![dict exists $slow $kind] || $t > [lindex [dict get $slow $kind] 0]} {
      dict set slow $kind [list $t $deck]
    }
  }
}
if {![dict size $slow]} { puts stderr "bench: no ngspice deck of $log is still there"; exit 1 }

set load0 [::icary::cost::loadavg]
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
    set c0 [::icary::cost::childcpu]
    set t0 [clock milliseconds]
    cd $bdir
    set rc [catch {exec env OMP_NUM_THREADS=1 ngspice -b [file tail $bdeck] >& [file rootname $bdeck].bench.log} m]
    cd $root
    lappend walls [expr {([clock milliseconds] - $t0) / 1000.0}]
    lappend cpus [expr {[::icary::cost::childcpu] - $c0}]
    if {$rc} { puts stderr "bench: $kind: ngspice failed on [::icary::cost::rel $bdeck $root]: $m"; exit 1 }
  }
  set walls [lsort -real $walls]
  set cpus [lsort -real $cpus]
  set mid [expr {$runs / 2}]
  lappend rows [format "%-18s %5d %8.2f %8.2f %8.2f %8.2f %8.1f  %s" $kind $runs [lindex $walls 0] \
      [lindex $walls $mid] [lindex $walls end] [lindex $cpus $mid] $logged [::icary::cost::rel $deck $root]]
  puts [lindex $rows end]
}
set load1 [::icary::cost::loadavg]
set L [list "# reports/bench.txt -- make bench (scripts/bench.tcl): the slowest ngspice deck of each kind" \
    "# of the last make test, alone, single-threaded, $runs runs each (a benchmark, not a test)." \
    "# wall: min / median / max seconds; cpu: median CPU seconds; logged: its wall time in make test." \
    "# [exec nproc] cores visible; load average (1/5/15 min) $load0 at start, $load1 at end" \
    [format "%-18s %5s %8s %8s %8s %8s %8s  %s" kind runs min_s median_s max_s cpu_s logged_s deck] {*}$rows]
::icary::writefile [file join $root $out] "[join $L \n]\n"
