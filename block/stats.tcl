# block/stats.tcl -- openroad: what the routed block is made of, from the
# final odb.  Prints "STAT key value" lines for scripts/block_check.tcl:
#   die/core size, rows, sites per row, instance counts and areas by master,
#   by group (kit logic, kit fill, ICARY cells by function), utilisation.
#   ICARY_ODB=/abs/6_final.odb openroad -no_init -exit block/stats.tcl
read_db $::env(ICARY_ODB)
set b [ord::get_db_block]
set dbu [$b getDbUnitsPerMicron]
proc um {v} { return [format %.3f [expr {double($v) / $::dbu}]] }
set d [$b getDieArea]
set c [$b getCoreArea]
puts "STAT die [um [$d dx]]x[um [$d dy]]"
puts "STAT core [um [$c dx]]x[um [$c dy]]"
# rows: one a row height (a row cut around the canary banks is several
# segments, counted apart); sites: the longest
set rows [$b getRows]
set ys [lsort -unique -integer [lmap r $rows { lindex [$r getOrigin] 1 }]]
puts "STAT rows [llength $ys]"
puts "STAT row_segments [llength $rows]"
puts "STAT sites_per_row [tcl::mathfunc::max {*}[lmap r $rows { $r getSiteCount }]]"
array set n {}; array set a {}
foreach i [$b getInsts] {
  set m [$i getMaster]
  set k [$m getName]
  incr n($k)
  if {![info exists a($k)]} { set a($k) 0.0 }
  set a($k) [expr {$a($k) + double([$m getWidth]) * [$m getHeight] / $dbu / $dbu}]
}
foreach k [lsort [array names n]] { puts "STAT master $k $n($k) [format %.3f $a($k)]" }
puts "STAT core_area [format %.3f [expr {double([$c dx]) * [$c dy] / $dbu / $dbu}]]"
# nets: the supply nets and the control nets (those our always-on buffers
# u_aon_* drive) with their iterm counts
set ctl {}
foreach i [$b getInsts] {
  if {![string match u_aon_* [$i getName]]} continue
  set it [$i findITerm X]
  if {$it ne "NULL" && [$it getNet] ne "NULL"} { lappend ctl [[$it getNet] getName] }
}
foreach net [concat {KAPWR VPWR VGND} [lsort -dictionary -unique $ctl]] {
  set nn [$b findNet $net]
  if {$nn eq "NULL"} { puts "STAT net $net missing"; continue }
  # kit cells on the net (a kit buffer sits on the virtual VPWR; a kit
  # diode of the antenna repair needs no supply) -- the dont_touch of the
  # control nets is lifted before detailed routing (block/pre_droute.tcl)
  set kit 0; set diode 0
  foreach it [$nn getITerms] {
    set m [[[$it getInst] getMaster] getName]
    if {[string match sky130_fd_sc_hs__diode_* $m]} { incr diode } elseif {[string match sky130_fd_sc_hs__* $m]} { incr kit }
  }
  puts "STAT net $net [llength [$nn getITerms]] [$nn getSigType] kit_cells=$kit diodes=$diode"
}
