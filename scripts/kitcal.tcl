# scripts/kitcal.tcl -- calibration against the kit's own Liberty (mk/kitcal.mk;
# method and report in tcl/icary/kitcal.tcl).
#   tclsh scripts/kitcal.tcl extract CELL OUTDIR STAMP
#       the kit cell from the kit GDS through ::icary::tools::extract into
#       OUTDIR; STAMP lists its netlists (rc, raw, and for context rkept,
#       written here to OUTDIR/CELL.rkept.spice, and conly, the C-only one)
#   tclsh scripts/kitcal.tcl sim CELL STAMP RUNDIR OUT
#       our figures of CELL on each netlist (one ngspice run each, decks
#       RUNDIR/CELL.<net>.sp) -> OUT (Tcl dict: cell, and net -> rows)
#   tclsh scripts/kitcal.tcl report OUT DAT...
#       the kit's figures read from the kit Liberty, ours from the DAT files,
#       the gate at spec/signoff.tcl kitcal -> OUT (reports/kit-calibration.txt)
# Exit 1 on any error (message on stderr), and from report when the rc
# netlist fails the gate or the raw netlist passes it (the report is
# written first, so that it shows why).
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require icary
source [file join $::icary::root tcl icary kitcal.tcl]

namespace eval ::kitcalmain {}

proc ::kitcalmain::extract {cell outdir stamp} {
  set r [::icary::tools::extract [::icary::kitcal::kitfile gds] $cell $outdir]
  set ms $::icary::tools::last_ms(extract)
  set kept [file join [file normalize $outdir] $cell.rkept.spice]
  ::icary::writefile $kept [::icary::kitcal::keptnet [dict get $r raw] [dict get $r c]]
  ::icary::writefile $stamp "[list rc [dict get $r rc] raw [dict get $r raw] rkept $kept conly [dict get $r c]]\n"
  puts "kitcal extract $cell: $ms ms"
}

# the kit Liberty's text, read once a process
proc ::kitcalmain::libtext {} {
  variable text
  if {![info exists text]} { set text [::icary::readfile [::icary::kitcal::kitfile lib]] }
  return $text
}

proc ::kitcalmain::sim {cell stamp rundir out} {
  if {![file readable $stamp]} { error "kitcal: $stamp is missing (make kitcal extracts first)" }
  set nl [::icary::readfile $stamp]
  set cg [::icary::kitcal::kitcell [libtext] $cell]
  set d [dict create cell $cell]
  foreach n [concat $::icary::kitcal::nets $::icary::kitcal::context] {
    if {![dict exists $nl $n] || ![file readable [dict get $nl $n]]} { error "kitcal: the $n netlist of $cell is missing ($stamp)" }
    set deck [file join $rundir $cell.$n.sp]
    set rows [::icary::kitcal::measure $cell $cg [dict get $nl $n] $deck]
    dict set d $n $rows
    puts "kitcal sim $cell $n: $::icary::tools::last_ms(ngspice) ms"
  }
  ::icary::writefile $out "$d\n"
}

proc ::kitcalmain::report {out args} {
  set text [libtext]
  set hdr [::icary::kitcal::header $text]
  set dats {}
  foreach f $args {
    if {![file readable $f]} { error "kitcal: $f is missing" }
    set d [::icary::readfile $f]
    dict set dats [dict get $d cell] $d
  }
  set kit {}
  set all [concat $::icary::kitcal::nets $::icary::kitcal::context]
  set ours {}
  foreach n $all { dict set ours $n {} }
  foreach cell [dict keys $::icary::kitcal::cells] {
    if {![dict exists $dats $cell]} { error "kitcal: no figures of $cell among [join $args {, }]" }
    lappend kit {*}[::icary::kitcal::kitrows [::icary::kitcal::kitcell $text $cell] $cell]
    foreach n $all {
      if {![dict exists $dats $cell $n]} { error "kitcal: no $n figures of $cell" }
      dict set ours $n [concat [dict get $ours $n] [dict get $dats $cell $n]]
    }
  }
  lassign [::icary::kitcal::report $kit $ours [::icary::kitcal::tolerance] $hdr] t rc raw
  # the report must read back as written
  set back [::icary::kitcal::readreport $t]
  ::icary::writefile $out $t
  if {![dict get $rc ok] || [dict get $raw ok]} {
    puts stderr "kitcal: rc [expr {[dict get $rc ok] ? "passes" : "fails"}] the gate, raw [expr {[dict get $raw ok] ? "passes" : "fails"}] it: rc must pass, raw must fail (see $out)"
    exit 1
  }
  puts [format "kitcal: rc passes (mean ratio %.4f, mean |dev| %.2f %%, worst %.2f %%), raw fails (%.4f, %.2f %%, %.2f %%)" \
      [dict get $rc mean] [expr {100 * [dict get $rc mean_abs]}] [expr {100 * [dict get $rc worst]}] \
      [dict get $raw mean] [expr {100 * [dict get $raw mean_abs]}] [expr {100 * [dict get $raw worst]}]]
  dict for {n c} [dict get $back context] {
    puts [format "kitcal: context %s (not gated): mean ratio %.4f, mean |dev| %.2f %%, worst %.2f %%" \
        $n [dict get $c mean_ratio] [dict get $c mean_abs_pct] [dict get $c worst_pct]]
  }
}

if {![llength $argv]} { puts stderr "usage: tclsh scripts/kitcal.tcl extract CELL OUTDIR STAMP | sim CELL STAMP RUNDIR OUT | report OUT DAT..."; exit 2 }
set argv [lassign $argv action]
try {
  switch -- $action {
    extract { ::kitcalmain::extract {*}$argv }
    sim { ::kitcalmain::sim {*}$argv }
    report { ::kitcalmain::report {*}$argv }
    default { puts stderr "kitcal.tcl: unknown action $action"; exit 2 }
  }
} on error {msg} {
  puts stderr "kitcal.tcl: $msg"
  exit 1
}
