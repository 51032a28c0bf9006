# scripts/row.tcl -- build a test row layout (tclsh): our cells and kit hs
# cells side by side, normal (N) and flipped (MX) rows sharing rails.
#   ICARY_ROW     a row file (tests/cases/rows/NAME.tcl) setting `rows`, a list of
#                 {orient {cell cell ...}} from the bottom row up; orient N or MX
#                 (MX rows are flipped and share the rail of the row below);
#                 it may set `mode` (rule mode of the row for the cut check) and
#                 `power_labels 1` (top-level KAPWR/VPWR/VGND ports, see below)
#                 -- or ICARY_TAPPED=CELL: the cell between two of our well taps,
#                 in a normal and a flipped row (top cell tapped_CELL)
#   ICARY_GDSDIR  where our cells' GDS are (each <cell>.gds)
#   ICARY_OUT     output directory; writes <top>.gds and <top>.mode
# The row is assembled by KLayout (scripts/row.rb) from the cells' own GDS --
# ours as generated, the kit's from the hs GDS where it lies -- as the flow's
# GDS merge does.  (Magic redraws the implants of cells it re-reads and lost
# our cells' implant bands doing so.)
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require icary
source [file join $::icary::root scripts lib build.tcl]
try {
  set gdsdir [::icary::build::env ICARY_GDSDIR]
  set out [::icary::build::env ICARY_OUT]
  if {[info exists ::env(ICARY_TAPPED)] && $::env(ICARY_TAPPED) ne ""} {
    set c $::env(ICARY_TAPPED)
    set tap sky130_icary_sc_hsr__tapkapwrvgnd_1
    set top tapped_$c
    set rowfile "tapped $c"
    set rows [list [list N [list $tap $c $tap]] [list MX [list $tap $c $tap]]]
  } else {
    set rowfile [::icary::build::env ICARY_ROW]
    set top row_[file rootname [file tail $rowfile]]
    source $rowfile
  }
  set place "top $top\n"
  set files {}
  foreach r $rows {
    lassign $r orient cells
    if {$orient ni {N MX}} {
      ::icary::fail [list ROW ORIENT] "row.tcl: orientation \"$orient\" in $rowfile; allowed N, MX"
    }
    append place "row $orient $cells\n"
    foreach c $cells {
      if {[string match sky130_fd_sc_* $c]} continue
      set g [file join $gdsdir $c.gds]
      if {![file exists $g]} { ::icary::fail [list ROW CELL $c] "row.tcl: $rowfile names $c but $g does not exist" }
      if {$g ni $files} { lappend files $g }
    }
  }
  foreach g $files { append place "gds $g\n" }
  append place "gds $::env(FLOW_HOME)/platforms/sky130hs/gds/sky130_fd_sc_hs.gds\n"
  # power labels at the top level (ports of the row) on the first cell of
  # the bottom row, which must then be our well tap: KAPWR on its met2 track,
  # VPWR and VGND on the rails; each on a small square of the same metal
  if {[info exists power_labels] && $power_labels} {
    set first [lindex $rows 0 1 0]
    if {![string match *__tapkapwrvgnd_* $first]} {
      ::icary::fail [list ROW LABELS] "row.tcl: power_labels needs our tap cell first in the bottom row, not $first"
    }
    set T ::icary::template::get
    set xc [$T li1_xoffset]
    set yk [expr {([$T kapwr_m2_bottom] + [$T kapwr_m2_top]) / 2}]
    set h [expr {[::icary::rules::min m2.1] / 2}]
    foreach {net layer y} [list KAPWR 69/20 $yk VPWR 68/20 [$T row_height] VGND 68/20 0] {
      set lt [dict get {69/20 69/5 68/20 68/5} $layer]
      append place "label $net $layer $lt [expr {$xc - $h}] [expr {$y - $h}] [expr {$xc + $h}] [expr {$y + $h}]\n"
    }
  }
  append place "height [::icary::template::get row_height]\n"
  file mkdir $out
  set pf [file join $out $top.place]
  ::icary::writefile $pf $place
  set gds [file join $out $top.gds]
  set tmp [file rootname $gds].tmp.gds
  exec klayout -b -rd place=$pf -rd out=$tmp -r [file join $::icary::root scripts row.rb] 2>@1
  file rename -force $tmp $gds
  ::icary::writefile [file join $out $top.mode] "[expr {[info exists mode] ? $mode : "min"}]\n"
} on error {msg} {
  puts stderr "ERROR row.tcl: $msg"
  exit 1
}
