# block/figures.tcl -- OpenSTA: the figures a user compares two routed
# versions of a design by (make domain: ours against ORFS's own run of the
# same design with kit flip-flops).  Reads the Liberty files ICARY_LIBS (a
# list), the netlist ICARY_V (top ICARY_TOP), its SDC and SPEF.
#   sta -no_init -exit block/figures.tcl
# Prints RESULT lines:
#   area      the sum of the instances' Liberty areas, fill and taps left
#             out (um2), and the instance count
#   timing    the clock's period and the worst setup slack (ns): fmax =
#             1 / (period - slack)
#   leakage   the Liberty leakage of every instance, summed (W)
#             (report_power; no activity needed for it)
foreach l $::env(ICARY_LIBS) { read_liberty $l }
read_verilog $::env(ICARY_V)
link_design $::env(ICARY_TOP)
read_sdc $::env(ICARY_SDC)
read_spef $::env(ICARY_SPEF)
set a 0.0
set n 0
foreach c [get_cells *] {
  set lc [get_lib_cells -of_objects $c]
  set name [get_name $lc]
  if {[string match *__fill* $name] || [string match *__tap* $name] || [string match *__decap* $name]} continue
  set a [expr {$a + [get_property $lc area]}]
  incr n
}
puts "RESULT area um2=$a cells=$n"
set clk [lindex [all_clocks] 0]
puts "RESULT timing period=[get_property $clk period] wns=[sta::worst_slack -max]"
lassign [sta::design_power [sta::cmd_scene]] internal switching leakage total
puts "RESULT leakage W=$leakage"
