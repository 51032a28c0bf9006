# scripts/bench_domain.tcl -- make bench-domain: `make domain` on a design
# of block scale from a clean run folder, on two cores, timed whole and by
# step (a benchmark, never a test: no limit is judged).  Issue 49 asks
# what a 2,500 to 3,000-gate domain costs to sign off, standby included.
#   tclsh scripts/bench_domain.tcl OUT TOP VERILOG CLOCK PERIOD CPUS
# CPUS: the two cores the whole make is pinned to (taskset -c), e.g. 0,1.
# OUT gets the run's wall time, the step times the flow records (synthesis,
# ORFS, each check's "ms" line), the design's size and its standby figures.
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require icary
lassign $argv out top verilog clock period cpus
if {$cpus eq "" || [llength [split $cpus ,]] != 2} {
  puts stderr "usage: tclsh scripts/bench_domain.tcl OUT TOP VERILOG CLOCK PERIOD CPUS (two cores, e.g. 0,1)"; exit 2
}
set root $::icary::root
set dir [file join $root build domain $top]
file delete -force $dir
set cmd [list taskset -c $cpus make -C $root -j2 --no-print-directory domain VERILOG=$verilog TOP=$top CLOCK=$clock PERIOD=$period DOM_CORES=2]
set t0 [clock milliseconds]
set rc [catch {exec {*}$cmd >& [file join $root build bench-domain-$top.log]} msg]
set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
set sum [file join $dir summary.txt]
set L [list "# reports/bench-domain.txt -- make bench-domain (scripts/bench_domain.tcl): make domain on" \
    "# $verilog (TOP=$top CLOCK=$clock PERIOD=$period) from a clean run folder, make -j2 pinned" \
    "# to two cores, DOM_CORES=2; a benchmark, not a test.  Times in seconds." ""]
lappend L "make_exit [expr {$rc ? "nonzero" : 0}]" [format "wall_s %.0f" $wall]
if {[file readable $sum]} {
  set s [::icary::kvread $sum]
  foreach k {generic_gates flops routed_cells headers core_um synth_wall_s orfs_wall_s
             standby_tt_025C_1v80_on_A standby_tt_025C_1v80_off_A standby_tt_025C_1v80_vpwr_off_V
             standby_ss_100C_1v60_off_A standby_ss_100C_1v60_vpwr_off_V verdict} {
    if {[dict exists $s $k]} { lappend L "$k [lindex [dict get $s $k] 0]" }
  }
  foreach k [lsort [dict keys $s standby_full_*]] { lappend L "$k [lindex [dict get $s $k] 0]" }
} else {
  lappend L "summary none (the run stopped before it; see build/bench-domain-$top.log)"
}
# each check's own time (its result file's ms line)
foreach f [lsort [glob -nocomplain -directory $dir *.txt]] {
  if {[catch {::icary::kvread $f} d] || ![dict exists $d ms]} continue
  lappend L [format "step %-28s %8.1f" [file rootname [file tail $f]] [expr {[lindex [dict get $d ms] 0] / 1000.0}]]
}
set t [join $L \n]\n
::icary::writefile $out $t
puts -nonewline $t
exit [expr {$rc ? 1 : 0}]
