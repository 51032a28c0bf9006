# block/tapcell_psw.tcl -- ORFS TAPCELL_TCL of the ICARY block
# (power-switch-facts.md 2b).  Sourced by the ORFS tapcell step in place of
# the platform's `tapcell`; the kit tap sky130_fd_sc_hs__tapvpwrvgnd_1 is never
# placed (it would tie the nwell to the virtual VPWR).
#
# Columns: at site ICARY_COL_OFFSET_SITES + k * ICARY_COL_PITCH_SITES of every
# row stands one ICARY well tap ($TAP_CELL_NAME, nwell -> KAPWR); block/pdn.tcl
# runs a met2 KAPWR strap down each column, over the taps only; the cell
# placed right of a tap gets KAPWR through its met2 track abutting the tap's.
# Next to the tap of column 0 of row r goes header u_hdr_<r> (top.v has one
# per row); next to the taps of the other columns go the remaining ICARY
# (KAPWR) instances of top.v -- always-on buffers, isolation clamps, ties --
# spread evenly over the free slots.  All are LOCKED: placement cannot move
# them off their strap.  Any mismatch (row count, a cell that does not fit)
# is an error, never a silent skip.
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

# rows bottom-up
set rows [lsort -integer -index 0 [lmap r [$block getRows] { list [lindex [$r getOrigin] 1] $r }]]
set rows [lmap p $rows { lindex $p 1 }]
set nrows [llength $rows]

# ICARY instances of the netlist: headers by row, the other KAPWR cells
set hdr [dict create]
set aon {}
foreach i [$block getInsts] {
  set m [[$i getMaster] getName]
  if {![string match ${lib}__* $m]} continue
  set n [$i getName]
  if {[string match ${lib}__hvthdr_* $m]} {
    if {![regexp {^u_hdr_(\d+)$} $n -> r]} { error "tapcell_psw.tcl: header instance $n is not named u_hdr_<row>" }
    dict set hdr [scan $r %d] $i
  } else {
    lappend aon [list $n $i]
  }
}
set want {}
for {set r 0} {$r < $nrows} {incr r} { lappend want $r }
if {[lsort -integer [dict keys $hdr]] ne $want} {
  error "tapcell_psw.tcl: $nrows rows but headers for rows {[lsort -integer [dict keys $hdr]]}; top.v must have u_hdr_0..[expr {$nrows-1}] (one per row)"
}
set aon [lmap p [lsort -index 0 $aon] { lindex $p 1 }]

proc ::icary_place {inst row x} {
  $inst setOrient [$row getOrient]
  $inst setLocation $x [lindex [$row getOrigin] 1]
  $inst setPlacementStatus LOCKED
}

set ntap 0
set slots {}
set r 0
foreach row $rows {
  set sw [[$row getSite] getWidth]
  set x0 [lindex [$row getOrigin] 0]
  set xend [expr {$x0 + [$row getSiteCount] * $sw}]
  set tw [$tap getWidth]
  for {set k 0} {1} {incr k} {
    set x [expr {$x0 + ($off + $k * $pitch) * $sw}]
    if {$x + $tw > $xend} break
    set t [odb::dbInst_create $block $tap PTAP_${r}_$k]
    ::icary_place $t $row $x
    incr ntap
    # the slot right of the tap: up to the next column (or the row end)
    set lim [expr {min($xend, $x + $pitch * $sw)}]
    if {$k == 0} {
      set h [dict get $hdr $r]
      if {$x + $tw + [[$h getMaster] getWidth] > $lim} { error "tapcell_psw.tcl: header [$h getName] does not fit in row $r column 0" }
      ::icary_place $h $row [expr {$x + $tw}]
    } else {
      lappend slots [list $k $r $row [expr {$x + $tw}] $lim]
    }
  }
  incr r
}
# spread the other KAPWR cells evenly over the slots (column-major order)
set slots [lsort -integer -index 0 [lsort -integer -index 1 $slots]]
set S [llength $slots]
set N [llength $aon]
if {$N > $S} { error "tapcell_psw.tcl: $N always-on cells but only $S column slots" }
set i 0
foreach inst $aon {
  lassign [lindex $slots [expr {($i * $S) / $N}]] k r row x lim
  if {$x + [[$inst getMaster] getWidth] > $lim} { error "tapcell_psw.tcl: [$inst getName] does not fit in row $r column $k" }
  ::icary_place $inst $row $x
  incr i
}
puts "tapcell_psw.tcl: $nrows rows, $ntap taps $::env(TAP_CELL_NAME), [dict size $hdr] headers, $N other ICARY cells in $S column slots (all LOCKED)"
