# block/constraint.sdc -- timing of a domain between the block ports.
# make domain (scripts/domain.tcl) writes each design's SDC as "set period
# <PERIOD>" (and "set clock_port <CLOCK>" for a design with flip-flops),
# this file, and the design's nets kept whole (set_dont_touch: no buffer may
# go on the control and isolated nets: a kit buffer sits on the virtual
# VPWR and would lose power in standby, power-switch-facts.md 2b c).
# A combinational design is timed against a virtual clock.
# Every value is spec/signoff.tcl's (block), where each has its source;
# tests/spec.test compares the two (this file stays plain SDC).
if {![info exists period]} { set period 5.0 }
if {[info exists clock_port]} {
  create_clock -name vclk -period $period [get_ports $clock_port]
  set ins [all_inputs -no_clocks]
} else {
  create_clock -name vclk -period $period
  set ins [all_inputs]
}
set io [expr {0.2 * $period}]
set_input_delay  $io -clock vclk $ins
set_output_delay $io -clock vclk [all_outputs]
set_load 0.005 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hs__buf_2 -pin X $ins
set_clock_uncertainty 0.1 [get_clocks vclk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_max_transition 1.0 [current_design]
set_max_capacitance 1.4 [current_design]
set_max_fanout 16 [current_design]
