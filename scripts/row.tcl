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
  if {[info exists ::env(ICARY_TAPFIT)] && $::env(ICARY_TAPFIT) ne ""} {
    # issue 22: a cell of ours right of our tap, kit inv_1 (then fill_1)
    # filling the rest of the slot up to the next tap, the taps as far apart
    # as make domain puts them for a domain holding this cell
    # (::icary::domain::colpitch), then the same in a slot of the widest
    # pitch any of our cells makes, then a slot of kit cells; CELL "kit":
    # slots of kit cells only at the widest pitch.  A row N and a row MX.
    set c $::env(ICARY_TAPFIT)
    set tap sky130_icary_sc_hsr__tapkapwrvgnd_1
    set top tapfit_$c
    set rowfile "tapfit $c"
    source [file join $::icary::root tcl icary spec.tcl]
    set ds [dict get [::icary::spec::signoff] domain]
    set site [::icary::um [::icary::template::get site_width]]
    set lef [::icary::readfile [file join $::env(FLOW_HOME) platforms sky130hs lef sky130_fd_sc_hs_merged.lef]]
    proc ::kitw {lef m} {
      set i [string first "MACRO $m\n" $lef]
      if {$i < 0 || ![regexp -start $i {\n\s+SIZE\s+(\S+)\s+BY} $lef -> w]} { error "row.tcl: no SIZE of $m in the kit LEF" }
      return $w
    }
    proc ::ourw {gdsdir c} {
      set f [::icary::gds::flatten [::icary::gds::read [file join $gdsdir $c.gds]] $c]
      if {![dict exists $f 235/4]} { error "row.tcl: $c has no prBoundary 235/4" }
      lassign [lindex [dict get $f 235/4] 0] a b cc d
      return [::icary::um [expr {$cc - $a}]]
    }
    set tapw [ourw $gdsdir $tap]
    source [file join $::icary::root cells cells.tcl]
    # the widest pitch any cell of ours makes (a domain holding it and a
    # narrower cell puts the narrower one in slots that wide)
    set wmax 0.0
    foreach {n f m p} $::icary::cells { if {$n ne $tap} { set wmax [expr {max($wmax, [ourw $gdsdir $n])}] } }
    set pmax [::icary::domain::colpitch [list $wmax] $site $tapw [dict get $ds col_pitch_sites] [dict get $ds lu_um]]
    if {$c eq "kit"} {
      set w $wmax
      set first {}
    } else {
      set w [ourw $gdsdir $c]
      set first [list $c]
    }
    set pitch [::icary::domain::colpitch [list $w] $site $tapw [dict get $ds col_pitch_sites] [dict get $ds lu_um]]
    set inv sky130_fd_sc_hs__inv_1; set fill sky130_fd_sc_hs__fill_1
    set wi [kitw $lef $inv]; set wf [kitw $lef $fill]
    # a slot of P sites: our tap, then CELLS, then kit inv_1 and fill_1 to its end
    proc ::slot {P cells} {
      upvar site site tapw tapw wi wi wf wf inv inv fill fill gdsdir gdsdir tap tap
      set rest [expr {$P * $site - $tapw}]
      foreach x $cells { set rest [expr {$rest - [ourw $gdsdir $x]}] }
      set n [expr {int(floor($rest / $wi + 1e-6))}]
      set k [expr {int(round(($rest - $n * $wi) / $wf))}]
      return [list [concat [list $tap] $cells [lrepeat $n $inv] [lrepeat $k $fill]] $n]
    }
    # the cell in a slot of its own pitch, the cell in a slot of the widest
    # pitch, a slot of kit cells only beyond the tap, the closing tap
    lassign [slot $pitch $first] s1 n
    lassign [slot $pmax $first] s2 n2
    lassign [slot $pitch {}] s3 n3
    set cells [concat $s1 $s2 $s3 [list $tap]]
    set rows [list [list N $cells] [list MX $cells]]
    ::icary::writefile [file join $out $top.pitch] "pitch_sites $pitch\ncell_um $w\nkit_inv_1 $n\nwidest_pitch_sites $pmax\nkit_inv_1_widest $n2\n"
  } elseif {[info exists ::env(ICARY_TAPPED)] && $::env(ICARY_TAPPED) ne ""} {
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
