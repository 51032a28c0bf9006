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
#   headers (u_hdr_*)      spread evenly over the rows: header i of N goes
#                          to row floor((i + 1/2) R / N), its first slot with
#                          room (then the next rows)
#   the others (u_aon_*, u_iso*, the retention flip-flops)  spread evenly
#                          over all slots, column by column, the widest
#                          first, each in the first slot with room from there
# All are LOCKED: placement cannot move them off their chain.  A cell that
# fits nowhere is an error, never a silent skip.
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

# ICARY instances of the netlist: headers, the other KAPWR cells
set hdr {}
set aon {}
foreach i [$block getInsts] {
  set m [[$i getMaster] getName]
  if {![string match ${lib}__* $m]} continue
  set n [$i getName]
  if {[string match ${lib}__hvthdr_* $m]} {
    if {![regexp {^u_hdr_\d+$} $n]} { error "tapcell_psw.tcl: header instance $n is not named u_hdr_<n>" }
    lappend hdr [list $n $i]
  } else {
    lappend aon [list $n $i]
  }
}
if {![llength $hdr]} { error "tapcell_psw.tcl: the netlist has no header (u_hdr_*)" }
set hdr [lmap p [lsort -dictionary -index 0 $hdr] { lindex $p 1 }]
# the widest first (retention flip-flops), then by name
set aon [lsort -dictionary -index 0 $aon]
set aon [lmap {w p} [lsort -integer -decreasing -stride 2 -index 0 [concat {*}[lmap p $aon { list [[[lindex $p 1] getMaster] getWidth] $p }]]] { lindex $p 1 }]

proc ::icary_place {inst row x} {
  $inst setOrient [$row getOrient]
  $inst setLocation $x [lindex [$row getOrigin] 1]
  $inst setPlacementStatus LOCKED
}

# taps and slots: slot {row-index column row x-free x-limit}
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
    lappend slots [list $r $k $row [expr {$x + $tw}] [expr {min($xend, $x + $pitch * $sw)}]]
  }
  incr r
}
set S [llength $slots]
# put inst in the first slot with room from index i on (wrapping); the
# slot's free x moves past it
proc ::icary_put {inst i} {
  global slots S
  set w [[$inst getMaster] getWidth]
  for {set j 0} {$j < $S} {incr j} {
    set s [expr {($i + $j) % $S}]
    lassign [lindex $slots $s] r k row x lim
    if {$x + $w <= $lim} {
      ::icary_place $inst $row $x
      lset slots $s 3 [expr {$x + $w}]
      return
    }
  }
  error "tapcell_psw.tcl: [$inst getName] ([[$inst getMaster] getName]) fits in no tap slot"
}
# slots are in row-major order: the first slot of row r is r * columns
set cols [expr {$S / $nrows}]
if {$cols * $nrows != $S} { error "tapcell_psw.tcl: $S slots in $nrows rows (rows of different widths)" }
set N [llength $hdr]
set i 0
foreach h $hdr {
  ::icary_put $h [expr {int(floor(($i + 0.5) * $nrows / $N)) * $cols}]
  incr i
}
# the others, column-major over the slots
set order {}
for {set k 0} {$k < $cols} {incr k} { for {set q 0} {$q < $nrows} {incr q} { lappend order [expr {$q * $cols + $k}] } }
set M [llength $aon]
set i 0
foreach inst $aon {
  ::icary_put $inst [lindex $order [expr {($i * $S) / max($M, 1)}]]
  incr i
}
puts "tapcell_psw.tcl: $nrows rows, $ntap taps $::env(TAP_CELL_NAME), $N headers, $M other ICARY cells in $S tap slots (all LOCKED)"
