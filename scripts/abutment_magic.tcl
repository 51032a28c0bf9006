# abutment_magic.tcl -- Magic drc(full) of the abutment rows (issue 41),
# run as scripts/magic_drc.tcl runs it (gds read, drc style drc(full), drc
# check and catchup of the whole top cell, `drc listall why` in context),
# writing where each error lies, not only how many.
#
# Run (arguments through the environment; all paths absolute):
#   ICARY_GDS=/abs/rows.gds ICARY_TOP=cell ICARY_REPORT=/abs/magic.txt \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         scripts/abutment_magic.tcl </dev/null
#
# Report (temp file, then renamed; absent if anything failed):
#   total N
#   box<TAB>x1 y1 x2 y2<TAB>why      (nm, in the top cell; one line per error box)
#
# Magic exits 0 after a Tcl error in a script file, so the body is caught
# and any error ends with `exit 1`.

if {[catch {
  set t0 [::tcl::clock::milliseconds]
  foreach v {ICARY_GDS ICARY_TOP ICARY_REPORT} {
    if {![info exists ::env($v)] || $::env($v) eq ""} {
      error "abutment_magic.tcl: environment variable $v is not set"
    }
  }
  set gds $::env(ICARY_GDS)
  set top $::env(ICARY_TOP)
  set report $::env(ICARY_REPORT)
  if {![file readable $gds]} { error "abutment_magic.tcl: cannot read GDS \"$gds\"" }

  drc off
  gds read $gds
  if {$top ni [cellname list allcells]} {
    error "abutment_magic.tcl: top cell \"$top\" not found in $gds"
  }
  load $top -silent
  drc style drc(full)
  drc on
  select top cell
  drc check
  drc catchup
  select top cell
  # internal units to nm (Magic's scale after the GDS read)
  set nm [expr {[cif scale out] * 1000.0}]
  set lines {}
  set total 0
  foreach {why boxes} [drc listall why] {
    foreach b $boxes {
      set c [lmap v $b { expr {int(round($v * $nm))} }]
      lappend lines "box\t[join $c { }]\t$why"
      incr total
    }
  }
  set text "total $total\n"
  foreach l [lsort $lines] { append text $l\n }
  file mkdir [file dirname $report]
  set tmp $report.tmp[pid]
  set f [open $tmp w]
  puts -nonewline $f $text
  close $f
  file rename -force $tmp $report
  puts "abutment_magic.tcl: $top total $total ([expr {[::tcl::clock::milliseconds] - $t0}] ms)"
} msg]} {
  puts stderr "abutment_magic.tcl: ERROR: $msg"
  if {[info exists tmp]} { catch {file delete $tmp} }
  exit 1
}
quit -noprompt
