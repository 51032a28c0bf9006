# magic_drc.tcl -- full (drc(full)) Magic DRC of one top cell of a GDS file.
#
# Run (arguments through the environment; all paths absolute):
#   ICARY_GDS=/abs/x.gds ICARY_TOP=cell ICARY_REPORT=/abs/x.drc [ICARY_FLAT=1] \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         scripts/magic_drc.tcl </dev/null
#
# Report (written to a temp file, then renamed; absent if anything failed):
#   total N
#   count<TAB>why            (one line per rule, sorted by why)
#
# Counting: `drc listall why` with the box on the whole top cell descends the
# hierarchy and reports errors in context (errors inside subcell instances are
# included; stand-alone errors of a subcell that its context cures -- e.g. the
# tap rules of a cell flanked by taps -- are not).  `drc list ...` only sees
# the top cell's own plane, and `drc listall count` counts every subcell's
# stand-alone errors; neither is used.  ICARY_FLAT=1 flattens the top into a
# new cell first and counts there (slower, ground truth for cross-checks).
#
# Magic exits 0 after a Tcl error in a script file, so the body is caught and
# any error ends with `exit 1`.  Magic's Tcl has no `clock`: use
# ::tcl::clock::milliseconds.

if {[catch {
  set t0 [::tcl::clock::milliseconds]
  foreach v {ICARY_GDS ICARY_TOP ICARY_REPORT} {
    if {![info exists ::env($v)] || $::env($v) eq ""} {
      error "magic_drc.tcl: environment variable $v is not set"
    }
  }
  set gds $::env(ICARY_GDS)
  set top $::env(ICARY_TOP)
  set report $::env(ICARY_REPORT)
  set flat [expr {[info exists ::env(ICARY_FLAT)] && $::env(ICARY_FLAT) ne "" && $::env(ICARY_FLAT)}]
  if {![file readable $gds]} { error "magic_drc.tcl: cannot read GDS \"$gds\"" }

  drc off
  gds read $gds
  if {$top ni [cellname list allcells]} {
    error "magic_drc.tcl: top cell \"$top\" not found in $gds"
  }
  load $top -silent
  if {$flat} {
    set fc icary_flat_$top
    flatten $fc
    load $fc -silent
  }
  drc style drc(full)
  drc on
  select top cell
  drc check
  drc catchup
  select top cell
  set counts [dict create]
  set total 0
  foreach {why boxes} [drc listall why] {
    set n [llength $boxes]
    dict incr counts $why $n
    incr total $n
  }
  set text "total $total\n"
  foreach why [lsort [dict keys $counts]] {
    append text "[dict get $counts $why]\t$why\n"
  }
  file mkdir [file dirname $report]
  set tmp $report.tmp[pid]
  set f [open $tmp w]
  puts -nonewline $f $text
  close $f
  file rename -force $tmp $report
  puts "magic_drc.tcl: $top total $total ([expr {[::tcl::clock::milliseconds] - $t0}] ms)"
} msg]} {
  puts stderr "magic_drc.tcl: ERROR: $msg"
  if {[info exists tmp]} { catch {file delete $tmp} }
  exit 1
}
quit -noprompt
