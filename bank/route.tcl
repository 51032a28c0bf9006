# bank/route.tcl -- OpenROAD: place one canary bank (bank/banks.tcl) in one
# row, its cells abutted in netlist order, and route its signals.
#   openroad -exit bank/route.tcl   with the environment
#   BANK_TOP  the bank's module; BANK_V  its structural Verilog (written from
#   bank/banks.tcl by scripts/bank.tcl); BANK_LEFS  LEF files after the tech
#   LEF (the library's and the bank-only cells'); BANK_DEF  output DEF;
#   BANK_LEF  output abstract LEF of the bank (optional);
#   KIT  the sky130hs platform.
# The row sits one row height above the die's bottom edge with a row height
# of routing room above it; inputs CLK, D, SLEEP_B and outputs Q1..Q9 are
# pins on the die edges (met3, met2); signals route on met1-met4.
foreach v {BANK_TOP BANK_V BANK_LEFS BANK_DEF KIT} {
  if {![info exists ::env($v)] || $::env($v) eq ""} { puts stderr "bank/route.tcl: environment $v not set"; exit 1 }
}
read_lef $::env(KIT)/lef/sky130_fd_sc_hs.tlef
foreach f $::env(BANK_LEFS) { read_lef $f }
read_verilog $::env(BANK_V)
link_design $::env(BANK_TOP)
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
# the row: every instance in name order (i00 tap, i01 canary 1, ...)
set insts [lsort -command {apply {{a b} { string compare [$a getName] [$b getName] }}} [$block getInsts]]
set w 0
foreach i $insts { incr w [[$i getMaster] getWidth] }
set H [expr {round(3.33 * $dbu)}]
set W $w
set dieh [expr {3 * $H}]
initialize_floorplan -die_area [list 0 0 [expr {double($W) / $dbu}] [expr {double($dieh) / $dbu}]] \
  -core_area [list 0 [expr {double($H) / $dbu}] [expr {double($W) / $dbu}] [expr {2.0 * $H / $dbu}]] -site unit
source $::env(KIT)/make_tracks.tcl
set x 0
foreach i $insts {
  $i setOrient R0
  $i setLocation $x $H
  $i setPlacementStatus FIRM
  incr x [[$i getMaster] getWidth]
}
# supplies: the cells' rails and KAPWR track abut through the row; each
# supply gets a pin on the left die edge over its rail (met1 VGND, VPWR;
# met2 KAPWR), so the merged GDS carries its label (LVS ports)
foreach {net pin use} {VPWR VPWR POWER KAPWR KAPWR POWER VGND VGND GROUND} {
  set n [odb::dbNet_create $block $net]
  $n setSpecial
  $n setSigType $use
  add_global_connection -net $net -pin_pattern "^${pin}\$" -[string tolower $use]
  set bt [odb::dbBTerm_create $n $net]
  $bt setIoType INOUT
  $bt setSigType $use
}
global_connect
# (a pin box inside its rail, drawn directly: place_pin snaps pins to
# tracks and moved KAPWR off its met2 track)
set tech [ord::get_db_tech]
proc um {v} { return [expr {round($v * [[ord::get_db_block] getDbUnitsPerMicron])}] }
set h 3.33
foreach {net layer y} [list VGND met1 $h VPWR met1 [expr {2 * $h}] KAPWR met2 [expr {$h + 2.64}]] {
  set bp [odb::dbBPin_create [$block findBTerm $net]]
  odb::dbBox_create $bp [$tech findLayer $layer] 0 [um [expr {$y - 0.2}]] [um 0.48] [um [expr {$y + 0.2}]]
  $bp setPlacementStatus FIRM
}
place_pins -hor_layers met3 -ver_layers met2 -min_distance 2
set_routing_layers -signal met1-met4
global_route
detailed_route -droute_end_iter 64
set n [detailed_route_num_drvs]
write_def $::env(BANK_DEF)
if {[info exists ::env(BANK_LEF)] && $::env(BANK_LEF) ne ""} { write_abstract_lef $::env(BANK_LEF) }
puts "bank/route.tcl: $::env(BANK_TOP): [llength $insts] instances, width [expr {double($W) / $dbu}] um, detailed route violations $n"
if {$n != 0} { exit 2 }
