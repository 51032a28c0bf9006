# block/tapcell_psw.tcl -- ORFS TAPCELL_TCL of every make domain run
# (power-switch-facts.md 2b).  Sourced by the ORFS tapcell step in place of
# the platform's `tapcell`; the kit tap sky130_fd_sc_hs__tapvpwrvgnd_1 is never
# placed (it would tie the nwell to the virtual VPWR).
#
# Columns: at site ICARY_COL_OFFSET_SITES + k * ICARY_COL_PITCH_SITES of every
# row stands one ICARY well tap ($TAP_CELL_NAME, nwell -> KAPWR); block/pdn.tcl
# runs a met2 KAPWR strap down each column, over the taps only.  Right of
# each tap is a slot, up to the next tap or the row end: the wrapper's ICARY
# (KAPWR) instances go there, abutting the tap or the cell before them in the
# slot, so that each gets KAPWR through the chain of full-width met2 KAPWR
# tracks from the tap under the strap.
# Which cell goes into which slot is the plan's (ICARY_SLOTS, written by
# scripts/domain.tcl size, ::icary::domain::pack: the headers spread over
# the rows, the others widest first over all slots), so that the floorplan
# the plan sized is the one placed.  All are LOCKED: placement cannot move
# them off their chain.  A cell the plan does not place is an error, never
# a silent skip.
# With the canary banks (ICARY_BANKS, block/macro_place.tcl) the rows are
# first cut around them; a column gets a tap in each row segment it falls
# in, and a slot ends at its segment's end; in the banks' band the first
# column's tap has a second one beside it, which the banks abut.
set block [ord::get_db_block]
set db [ord::get_db]
set lib sky130_icary_sc_hsr
foreach v {TAP_CELL_NAME ICARY_COL_OFFSET_SITES ICARY_COL_PITCH_SITES} {
  if {![info exists ::env($v)] || $::env($v) eq ""} { error "tapcell_psw.tcl: $v is not set" }
}
if {![string match ${lib}__tap* $::env(TAP_CELL_NAME)]} {
  error "tapcell_psw.tcl: TAP_CELL_NAME=$::env(TAP_CELL_NAME) is not an ICARY tap (pass TAP_CELL_NAME on the make command line)"
}
set tap [$db findMaster $::env(TAP_CELL_NAME)]
if {$tap eq "NULL"} { error "tapcell_psw.tcl: no LEF master $::env(TAP_CELL_NAME)" }
set off $::env(ICARY_COL_OFFSET_SITES)
set pitch $::env(ICARY_COL_PITCH_SITES)

# a domain with the canary banks (block/macro_place.tcl placed them): the
# rows under them cut away, and the row above each (one row height of halo
# above and below: the row between two banks, the one above the last)
if {[info exists ::env(ICARY_BANKS)] && $::env(ICARY_BANKS) ne ""} {
  set r0 [lindex [$block getRows] 0]
  set dbu [$block getDbUnitsPerMicron]
  cut_rows -halo_width_x 0 -halo_width_y [expr {double([[$r0 getSite] getHeight]) / $dbu}]
  # in the band's rows only the segment left of the banks stays: a segment
  # right of them would hold rails that reach the grid only through the
  # banks' own rails (block/pdn.tcl feeds the band from the left)
  set bx1 {}
  set by1 {}
  foreach n $::env(ICARY_BANKS) {
    set bb [[$block findInst $n] getBBox]
    lappend bx1 [$bb xMax]
    lappend by1 [$bb yMax]
  }
  set bx1 [tcl::mathfunc::min {*}$bx1]
  set by1 [expr {[tcl::mathfunc::max {*}$by1] + [[$r0 getSite] getHeight]}]
  foreach r [$block getRows] {
    lassign [$r getOrigin] x y
    if {$y < $by1 && $x >= $bx1} { odb::dbRow_destroy $r }
  }
  set bandtop $by1
}

# rows bottom-up: each a list of its segments (a row cut by a bank is two)
set segs [lsort -integer -index 0 [lsort -integer -index 1 [lmap r [$block getRows] { list [lindex [$r getOrigin] 1] [lindex [$r getOrigin] 0] $r }]]]
set rows {}
set ys {}
foreach s $segs {
  lassign $s y x r
  if {![llength $ys] || [lindex $ys end] != $y} { lappend ys $y; lappend rows [list $r] } else { lset rows end [concat [lindex $rows end] [list $r]] }
}
set nrows [llength $rows]
# the tap columns are counted from the core's left edge
set cx0 [[$block getCoreArea] xMin]
# ICARY instances of the netlist: headers, the other KAPWR cells
set hdr {}
set aon {}
foreach i [$block getInsts] {
  set m [[$i getMaster] getName]
  if {![string match ${lib}__* $m]} continue
  # the canary banks are blocks, placed by block/macro_place.tcl
  if {[[$i getMaster] isBlock]} continue
  set n [$i getName]
  if {[string match ${lib}__hvthdr_* $m]} {
    if {![regexp {^u_hdr_\d+$} $n]} { error "tapcell_psw.tcl: header instance $n is not named u_hdr_<n>" }
    lappend hdr [list $n $i]
  } else {
    lappend aon [list $n $i]
  }
}
if {![llength $hdr]} { error "tapcell_psw.tcl: the netlist has no header (u_hdr_*)" }

proc ::icary_place {inst row x} {
  $inst setOrient [$row getOrient]
  $inst setLocation $x [lindex [$row getOrigin] 1]
  $inst setPlacementStatus LOCKED
}

# taps and slots: slot {row-index column row x-free x-limit}; a column
# whose tap does not fit in a segment (a bank covers it) has no tap there
set ntap 0
set slots {}
set r 0
set tw [$tap getWidth]
foreach segsr $rows {
  foreach row $segsr {
    set sw [[$row getSite] getWidth]
    set x0 [lindex [$row getOrigin] 0]
    set xend [expr {$x0 + [$row getSiteCount] * $sw}]
    for {set k 0} {1} {incr k} {
      set x [expr {$cx0 + ($off + $k * $pitch) * $sw}]
      if {$x + $tw > $xend} break
      if {$x < $x0} continue
      set t [odb::dbInst_create $block $tap PTAP_${r}_$k]
      ::icary_place $t $row $x
      incr ntap
      # in the banks' band, a second tap right of the first column's: it
      # abuts the banks (block/macro_place.tcl); no slot there
      if {[info exists bandtop] && [lindex [$row getOrigin] 1] < $bandtop && $k == 0} {
        set t [odb::dbInst_create $block $tap PTAPB_${r}]
        ::icary_place $t $row [expr {$x + $tw}]
        incr ntap
        continue
      }
      lappend slots [list $r $k $row [expr {$x + $tw}] [expr {min($xend, $x + $pitch * $sw)}]]
    }
  }
  incr r
}
set S [llength $slots]
# the locked cells by the one packing of the plan (ICARY_SLOTS, written by
# scripts/domain.tcl size, ::icary::domain::pack): each line a slot (row
# from the core's bottom, tap column) and the masters it holds in order;
# each master's instances are taken in name order (the headers u_hdr_NN
# first).  A slot the rows do not have, a cell past its slot's end, a
# master with too few instances or an instance left over is an error.
if {![info exists ::env(ICARY_SLOTS)] || ![file readable $::env(ICARY_SLOTS)]} {
  error "tapcell_psw.tcl: ICARY_SLOTS (the plan's packing, scripts/domain.tcl size) is not set or not readable"
}
set byslot [dict create]
foreach s $slots j [lsearch -all $slots *] { dict set byslot "[lindex $s 0],[lindex $s 1]" $j }
set queue [dict create]
foreach p [lsort -dictionary -index 0 [concat $hdr $aon]] {
  lassign $p n i
  dict lappend queue [[$i getMaster] getName] $i
}
set f [open $::env(ICARY_SLOTS)]
set lines [split [read $f] \n]
close $f
set N 0; set M 0
foreach l $lines {
  if {[string trim $l] eq "" || [string match "#*" $l]} continue
  set ms [lassign $l r k]
  if {![dict exists $byslot "$r,$k"]} { error "tapcell_psw.tcl: the plan's slot row $r column $k is not a slot of these rows ($::env(ICARY_SLOTS))" }
  set j [dict get $byslot "$r,$k"]
  foreach m $ms {
    if {![dict exists $queue $m] || ![llength [dict get $queue $m]]} { error "tapcell_psw.tcl: the plan puts one more $m in row $r column $k than the netlist has" }
    set q [dict get $queue $m]
    set inst [lindex $q 0]
    dict set queue $m [lrange $q 1 end]
    lassign [lindex $slots $j] - - row x lim
    set w [[$inst getMaster] getWidth]
    if {$x + $w > $lim} { error "tapcell_psw.tcl: [$inst getName] ($m) passes the end of its slot, row $r column $k: the plan and the rows disagree" }
    ::icary_place $inst $row $x
    lset slots $j 3 [expr {$x + $w}]
    if {[string match ${lib}__hvthdr_* $m]} { incr N } else { incr M }
  }
}
dict for {m q} $queue {
  if {[llength $q]} { error "tapcell_psw.tcl: [llength $q] $m left out of the plan's slots ([[lindex $q 0] getName] first)" }
}
puts "tapcell_psw.tcl: $nrows rows, $ntap taps $::env(TAP_CELL_NAME), $N headers, $M other ICARY cells in $S tap slots (all LOCKED)"
