# Abutment row set (sourced by scripts/row.tcl and tests/abut.test), computed
# from cells/cells.tcl so a new cell is covered without editing this file.
#
# Pairs: every ordered pair (left, right) of non-tap cells -- each ICARY cell
# and the kit's sky130_fd_sc_hs__inv_1 (not inv_1 with itself) -- and each
# flip-flop (definition class seq) with the kit's sky130_fd_sc_hs__dfxtp_1 on
# both sides.  Each pair sits after a well tap as a unit "tap left right"; the
# unit taps alternate between our tapkapwrvgnd_1 and the kit's tapvpwrvgnd_1,
# so every non-tap cell has each tap on each side, and every row ends with our
# tap.  A prefix puts our tap next to itself and to the kit tap both ways.
#
# Latch-up (LU.2/LU.3: every diffusion within 15 um of a tap of its well).
# A unit no longer than SUPPORT (26.88 um) is "narrow": its cells are within
# 15 um of the taps of their own row, and a row of narrow units is a support
# row: every point of a row sharing its nwell or pwell is within 15 um of one
# of its taps (horizontal <= 13.44 um, vertical <= 2 x 3.33 um).  Longer units
# ("wide": pairs with a flip-flop, whose cells are 23.5-29.3 um wide and have
# no tap of their own, so two of them abutted span up to 58.6 um) go in wide
# rows, each between two support rows -- as a tap checkerboard supports them
# in a placed block.  Support rows are padded to the length of their wide
# rows with kit fill cells between our taps (unit "tap fill_8 fill_8 fill_8").
#
# Stack (bottom up; rows alternate N / MX and share rails): block 1 has wide
# rows flipped (MX) between support rows N; block 2 the same with N and MX
# exchanged.  Every pair is thus drawn in a normal and a flipped row, and every
# narrow unit once in each block.  Widths come from the GDS prBoundary of our
# cells ($ICARY_GDSDIR or build/gds) and the kit LEF SIZE.  Geometry only: the
# kit tap ties its nwell to VPWR, so in a gated row it must not share an nwell
# with ours.
namespace eval ::abut {
  variable root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
  variable cells
  variable tap sky130_icary_sc_hsr__tapkapwrvgnd_1
  variable kittap sky130_fd_sc_hs__tapvpwrvgnd_1
  variable kitcell sky130_fd_sc_hs__inv_1
  variable kitflop sky130_fd_sc_hs__dfxtp_1
  variable fill sky130_fd_sc_hs__fill_8
  # nm: the latch-up distance, the row height, the longest narrow unit
  # (2 x sqrt(15^2 - (2 x 3.33)^2) = 26.88 um, on the 0.48 um site grid), the
  # length a wide row aims at
  variable LU 15000
  variable H 3330
  variable SUPPORT 26880
  variable WIDEROW 400000
  variable flops {}
  variable widths {}
  namespace eval lib [list source [file join $root cells cells.tcl]]
  set cells [lmap {n f m p} $::icary::cells {set n}]
  # canaries (a canary parameter in cells.tcl) and their core cell (the
  # same function without one)
  variable canaries {}
  foreach {n f m p} $::icary::cells {
    namespace eval def [list source [file join $root cells $f definition.tcl]]
    if {[dict get $::abut::def::definition class] eq "seq"} { lappend flops $n }
    namespace delete def
    if {[dict exists $p canary] && [dict get $p canary] ne "none"} {
      foreach {n2 f2 m2 p2} $::icary::cells {
        if {$f2 eq $f && !([dict exists $p2 canary] && [dict get $p2 canary] ne "none")} { dict set canaries $n $n2 }
      }
    }
  }
}

# width (nm) of a cell: ours from the prBoundary in its GDS, the kit's from
# the kit LEF SIZE
proc ::abut::width {c} {
  variable widths
  variable root
  if {[dict exists $widths $c]} { return [dict get $widths $c] }
  if {[string match sky130_fd_sc_hs__* $c]} {
    set lef [file join $::env(FLOW_HOME) platforms sky130hs lef sky130_fd_sc_hs_merged.lef]
    set m ""
    foreach line [split [::icary::readfile $lef] \n] {
      if {[regexp {^MACRO\s+(\S+)} $line -> m]} continue
      if {$m ne "" && [regexp {^\s+SIZE\s+(\S+)\s+BY} $line -> w]} {
        dict set widths $m [::icary::nm $w]
        set m ""
      }
    }
    if {![dict exists $widths $c]} { error "abut.tcl: kit cell $c not in $lef" }
  } else {
    set dir [expr {[info exists ::env(ICARY_GDSDIR)] && $::env(ICARY_GDSDIR) ne "" ? $::env(ICARY_GDSDIR) : [file join $root build gds]}]
    set g [::icary::gds::read [file join $dir $c.gds]]
    set f [::icary::gds::flatten $g $c]
    if {![dict exists $f 235/4]} { error "abut.tcl: $c has no prBoundary 235/4" }
    lassign [lindex [dict get $f 235/4] 0] a b cc d
    dict set widths $c [expr {$cc - $a}]
  }
  return [dict get $widths $c]
}

proc ::abut::len {cells} {
  set l 0
  foreach c $cells { incr l [width $c] }
  return $l
}

# the pairs, in order (left-major), each once.  A canary differs from its
# core cell only inside (the widths of two storage-loop nfets; tests/abut.test
# checks that its edges are the core cell's, so every pair with it is a pair
# with the core cell), so instead of every pair the canaries form one ring:
# each canary left of the next (the last left of the first), each pair after
# a tap as usual -- every canary has a tap on one side and a canary on the
# other, on each side once.
proc ::abut::pairs {} {
  variable cells; variable tap; variable kitcell; variable kitflop; variable flops; variable canaries
  set others [lsearch -all -inline -not -exact $cells $tap]
  set cans [dict keys $canaries]
  set core [lmap c $others {expr {$c in $cans ? [continue] : $c}}]
  lappend core $kitcell
  set out {}
  foreach a $core {
    foreach b $core {
      if {$a eq $kitcell && $b eq $kitcell} continue
      lappend out [list $a $b]
    }
    if {$a in $flops} { lappend out [list $a $kitflop] }
  }
  foreach f $flops { if {$f ni $cans} { lappend out [list $kitflop $f] } }
  set n [llength $cans]
  for {set i 0} {$i < $n} {incr i} {
    lappend out [list [lindex $cans $i] [lindex $cans [expr {($i + 1) % $n}]]]
  }
  return $out
}

# {narrow wide}: the units "tap left right" of each kind, taps alternating
proc ::abut::units {} {
  variable tap; variable kittap; variable SUPPORT
  set out {narrow {} wide {}}
  set i {narrow 0 wide 0}
  foreach p [pairs] {
    set kind [expr {[len [concat [list $tap] $p]] <= $SUPPORT ? "narrow" : "wide"}]
    set t [expr {[dict get $i $kind] % 2 ? $kittap : $tap}]
    dict incr i $kind
    dict lappend out $kind [list $t {*}$p]
  }
  return $out
}

# cut UNITS into N rows of about equal length, in order; each row ends with our tap
proc ::abut::cut {units n} {
  variable tap
  set total 0
  foreach u $units { incr total [len $u] }
  set rows {}
  set row {}; set l 0; set done 0
  foreach u $units {
    set ul [len $u]
    # close the row when this unit would take it further past its share
    if {[llength $row] && [llength $rows] < $n - 1 && ($done + $l + $ul / 2.0) > $total * ([llength $rows] + 1) / double($n)} {
      lappend rows [concat $row [list $tap]]
      incr done $l
      set row {}; set l 0
    }
    lappend row {*}$u
    incr l $ul
  }
  lappend rows [concat $row [list $tap]]
  while {[llength $rows] < $n} { lappend rows [list $tap] }
  return $rows
}

# pad a row (which ends with our tap) with "fill fill fill tap" up to MIN nm
proc ::abut::pad {row min} {
  variable tap; variable fill
  while {[len $row] < $min} { lappend row $fill $fill $fill $tap }
  return $row
}

proc ::abut::rows {} {
  variable tap; variable kittap; variable WIDEROW
  set u [units]
  set narrow [dict get $u narrow]
  set wide [dict get $u wide]
  set wl 0
  foreach x $wide { incr wl [len $x] }
  set k [expr {max(1, int(ceil($wl / double($WIDEROW))))}]
  set wrows [cut $wide $k]
  # support rows: the narrow units (after the tap prefix) in k+1 rows, each
  # padded to the longest wide row
  set prefix [list [list $tap $tap $kittap]]
  set srows [cut [concat $prefix $narrow] [expr {$k + 1}]]
  set L 0
  foreach r $wrows { set L [expr {max($L, [len $r])}] }
  set srows [lmap r $srows {pad $r $L}]
  set out {}
  foreach {so wo} {N MX MX N} {
    for {set i 0} {$i <= $k} {incr i} {
      lappend out [list $so [lindex $srows $i]]
      if {$i < $k} { lappend out [list $wo [lindex $wrows $i]] }
    }
  }
  return $out
}
set rows [::abut::rows]
