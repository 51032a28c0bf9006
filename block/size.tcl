# block/size.tcl -- OpenSTA: the figures make domain sizes a domain from
# (scripts/domain.tcl size), on the design's own synthesised netlist (the
# sizing synthesis, ideal wires), at the drop corner's hs Liberty.
#   ICARY_HSLIB ICARY_V ICARY_TOP ICARY_PERIOD ICARY_ACTIVITY ICARY_LOAD
#   ICARY_DRIVER ICARY_CLOCK (empty: a virtual clock)
#   sta -no_init -exit block/size.tcl
# Prints RESULT lines:
#   power      internal switching leakage total (W), every input toggling
#              ICARY_ACTIVITY times a period of the virtual clock (OpenSTA
#              set_power_activity -input), outputs loaded with ICARY_LOAD pF
#   settle     the latest arrival at an output or a flip-flop (ns): inputs
#              and outputs at 0 delay from the clock, so period - worst slack
#              (with flip-flops: clock to Q, the logic and the setup)
#   area       the sum of the instances' Liberty areas (um2) and their count
read_liberty $::env(ICARY_HSLIB)
read_verilog $::env(ICARY_V)
link_design $::env(ICARY_TOP)
set period $::env(ICARY_PERIOD)
if {[info exists ::env(ICARY_CLOCK)] && $::env(ICARY_CLOCK) ne ""} {
  # a design with flip-flops: its clock on its port
  create_clock -name vclk -period $period [get_ports $::env(ICARY_CLOCK)]
  set ins [all_inputs -no_clocks]
} else {
  create_clock -name vclk -period $period
  set ins [all_inputs]
}
set_input_delay 0 -clock vclk $ins
set_output_delay 0 -clock vclk [all_outputs]
set_load $::env(ICARY_LOAD) [all_outputs]
set_driving_cell -lib_cell $::env(ICARY_DRIVER) -pin X $ins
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
