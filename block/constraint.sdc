# block/constraint.sdc -- timing of a combinational domain between the block
# ports, against a virtual clock.  make domain (scripts/domain.tcl) writes
# each design's SDC as "set period <PERIOD>", this file, and the design's
# nets kept whole (set_dont_touch: no buffer may go on the control and
# isolated nets: a kit buffer sits on the virtual VPWR and would lose power
# in standby, power-switch-facts.md 2b c).
# Every value is spec/signoff.tcl's (block), where each has its source;
# tests/spec.test compares the two (this file stays plain SDC).
if {![info exists period]} { set period 5.0 }
create_clock -name vclk -period $period
set io [expr {0.2 * $period}]
set_input_delay  $io -clock vclk [all_inputs]
set_output_delay $io -clock vclk [all_outputs]
set_load 0.005 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hs__buf_2 -pin X [all_inputs]
set_clock_uncertainty 0.1 [get_clocks vclk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_max_transition 1.0 [current_design]
set_max_capacitance 1.4 [current_design]
set_max_fanout 16 [current_design]
