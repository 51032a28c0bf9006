# scripts/row.tcl -- Magic batch: build a test row layout from a row file.
#   ICARY_ROW     a row file (tests/cases/rows/NAME.tcl) setting `rows`, a list of
#                 {orient {cell cell ...}} from the bottom row up; orient N or MX
#                 (MX rows are flipped and share the rail of the row below)
#                 -- or ICARY_TAPPED=CELL: the cell between two of our well taps,
#                 in a normal and a flipped row (top cell tapped_CELL)
#   ICARY_GDSDIR  where our cells' GDS are (each <cell>.gds)
#   ICARY_OUT     output directory; writes row_NAME.gds (top cell row_NAME)
# Kit hs cells are read from $FLOW_HOME/platforms/sky130hs/gds where they lie.
if {[catch {
  lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
  package require icary::draw
  source [file join $::icary::root scripts lib build.tcl]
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
  drc off
  snap internal
  gds read $::env(FLOW_HOME)/platforms/sky130hs/gds/sky130_fd_sc_hs.gds
  addpath $gdsdir
  set loaded {}
  foreach r $rows {
    foreach c [lindex $r 1] {
      if {[string match sky130_fd_sc_* $c] || $c in $loaded} continue
      # our cells come from the .mag written beside their GDS (it keeps FIXED_BBOX)
      set g [file join $gdsdir $c.mag]
      if {![file exists $g]} { ::icary::fail [list ROW CELL $c] "row.tcl: $rowfile names $c but $g does not exist" }
      lappend loaded $c
    }
  }
  load $top -silent
  # internal units per um (5 nm grid with the sky130A rc)
  magic::box values 0um 0um 1um 1um
  set upu [lindex [magic::box values] 2]
  set H [expr {round([::icary::template::get row_height] * $upu / 1000.0)}]
  set y 0
  set ymax 0
  foreach r $rows {
    lassign $r orient cells
    if {$orient ni {N MX}} { ::icary::fail [list ROW ORIENT] "row.tcl: orientation \"$orient\" in $rowfile; allowed N, MX" }
    set x 0
    foreach c $cells {
      load $c
      if {[catch {magic::property FIXED_BBOX} fb] || [llength $fb] != 4} {
        ::icary::fail [list ROW BBOX $c] "row.tcl: $c has no FIXED_BBOX (prBoundary)"
      }
      if {$c in $loaded} {
        # Magic 8.3 saves MASKHINTS_STDCELL into the .mag without its value
        # and skips it on reading: restore areaid.sc from the prBoundary
        magic::property MASKHINTS_STDCELL $fb
      }
      load $top
      magic::box values $x $y $x $y
      getcell $c child [lindex $fb 0] [lindex $fb 1]
      if {$orient eq "MX"} { upsidedown }
      select clear
      set x [expr {$x + [lindex $fb 2] - [lindex $fb 0]}]
    }
    set y [expr {$y + $H}]
  }
  # power labels at the top level (ports of the row), on the first cell of
  # the bottom row, which row files that ask for them (set power_labels 1)
  # make our well tap: KAPWR on its met2 track, VPWR and VGND on the rails
  if {[info exists power_labels] && $power_labels} {
    set first [lindex $rows 0 1 0]
    if {![string match *__tapkapwrvgnd_* $first]} {
      ::icary::fail [list ROW LABELS] "row.tcl: power_labels needs our tap cell first in the bottom row, not $first"
    }
    set T ::icary::template::get
    set xc [$T li1_xoffset]
    set yk [expr {([$T kapwr_m2_bottom] + [$T kapwr_m2_top]) / 2}]
    # a small square of the same metal under each label: Magic attaches a
    # top-level label only to top-level paint (it lies inside the cell's own)
    set h [expr {[::icary::rules::min m2.1] / 2}]
    foreach {net layer y} [list KAPWR met2 $yk VPWR met1 [$T row_height] VGND met1 0] {
      set b [list [expr {$xc - $h}] [expr {$y - $h}] [expr {$xc + $h}] [expr {$y + $h}]]
      ::icary::draw::rect $layer {*}$b
      ::icary::draw::label $net $layer {*}$b inout [expr {$net eq "VGND" ? "ground" : "power"}]
    }
  }
  select top cell
  file mkdir $out
  gds write [file join $out $top.gds.tmp]
  file rename -force [file join $out $top.gds.tmp] [file join $out $top.gds]
  # rule mode of the row for the cut check: the row file may set `mode`
  ::icary::writefile [file join $out $top.mode] "[expr {[info exists mode] ? $mode : "min"}]\n"
} msg opts]} {
  puts stderr "ERROR row.tcl: $msg\n$::errorInfo"
  exit 1
}
exit 0
