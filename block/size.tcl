# block/size.tcl -- OpenSTA: the figures make domain sizes a domain from
# (scripts/domain.tcl size), on the design's own synthesised netlist (the
# sizing synthesis, ideal wires), at the drop corner's hs Liberty.
#   ICARY_HSLIB ICARY_V ICARY_TOP ICARY_PERIOD ICARY_ACTIVITY ICARY_LOAD
#   ICARY_DRIVER   sta -no_init -exit block/size.tcl
# Prints RESULT lines:
#   power      internal switching leakage total (W), every input toggling
#              ICARY_ACTIVITY times a period of the virtual clock (OpenSTA
#              set_power_activity -input), outputs loaded with ICARY_LOAD pF
#   settle     the latest arrival at an output from the inputs (ns): inputs
#              and outputs at 0 delay from the clock, so period - worst slack
#   area       the sum of the instances' Liberty areas (um2) and their count
read_liberty $::env(ICARY_HSLIB)
read_verilog $::env(ICARY_V)
link_design $::env(ICARY_TOP)
set period $::env(ICARY_PERIOD)
create_clock -name vclk -period $period
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_load $::env(ICARY_LOAD) [all_outputs]
set_driving_cell -lib_cell $::env(ICARY_DRIVER) -pin X [all_inputs]
set_power_activity -input -activity $::env(ICARY_ACTIVITY)
set p [sta::design_power [sta::cmd_scene]]
lassign $p internal switching leakage total
puts "RESULT power internal=$internal switching=$switching leakage=$leakage total=$total"
set ws [sta::worst_slack -max]
puts "RESULT settle ns=[expr {$period - $ws}]"
set a 0.0
set n 0
foreach c [get_cells *] {
  set a [expr {$a + [get_property [get_lib_cells -of_objects $c] area]}]
  incr n
}
puts "RESULT area um2=$a cells=$n"
