# Abutment row set (sourced by scripts/row.tcl and tests/abut.test), computed
# from cells/cells.tcl so a new cell is covered without editing this file.
# Every ordered pair (left, right) of non-tap cells -- each ICARY cell and the
# kit's sky130_fd_sc_hs__inv_1 -- sits between two well taps as a unit
# "tap left right"; the unit taps alternate between our tapkapwrvgnd_1 and the
# kit's tapvpwrvgnd_1, so every non-tap cell has each tap on each side.  A
# prefix puts our tap next to itself and to the kit tap both ways.  The units
# are cut into two halves A and B, and the four rows are  N:A  MX:B  N:B  MX:A,
# stacked sharing rails, so every pair is drawn in a normal and a flipped row.
# No two non-tap cells are more than two apart from a tap (LU.2/LU.3 need
# every diffusion within 15 um of one).  Geometry only: the kit tap ties its
# nwell to VPWR, so in a gated row it must not share an nwell with ours.
namespace eval ::abut {
  variable root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
  variable cells
  variable tap sky130_icary_sc_hsr__tapkapwrvgnd_1
  variable kittap sky130_fd_sc_hs__tapvpwrvgnd_1
  variable kitcell sky130_fd_sc_hs__inv_1
  namespace eval lib [list source [file join $root cells cells.tcl]]
  set cells [lmap {n f m p} $::icary::cells {set n}]
}
proc ::abut::rows {} {
  variable cells; variable tap; variable kittap; variable kitcell
  set others [lsearch -all -inline -not -exact $cells $tap]
  lappend others $kitcell
  set units {}
  set i 0
  foreach a $others {
    foreach b $others {
      if {$a eq $kitcell && $b eq $kitcell} continue
      lappend units [list [expr {$i % 2 ? $kittap : $tap}] $a $b]
      incr i
    }
  }
  set half [expr {[llength $units] / 2}]
  set A [concat [list $tap $tap $kittap] {*}[lrange $units 0 $half-1] [list $tap]]
  set B [concat {*}[lrange $units $half end] [list $kittap $tap]]
  return [list [list N $A] [list MX $B] [list N $B] [list MX $A]]
}
set rows [::abut::rows]
