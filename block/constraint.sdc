# block/constraint.sdc -- timing of the combinational c432 domain between
# the block ports, against a virtual clock; and the control/isolation nets
# kept whole (no buffer may be inserted on them: a kit buffer sits on the
# virtual VPWR and would lose power in standby, power-switch-facts.md 2b c).
# Every value is spec/signoff.tcl's (block), where each has its source;
# tests/spec.test compares the two (this file stays plain SDC, read as it is
# by ORFS and by block/sta.tcl).
set period 5.0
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

# nets driven or read by always-on cells: ports sleep/sleep_b, the three
# control nets, the isolated outputs and the id outputs
set_dont_touch [get_nets {sleep sleep_b sleep_hdr sleep_iso sleepb_iso}]
set_dont_touch [get_nets {out223 out329 out370 out421 out430 out431 out432}]
set_dont_touch [get_nets {id[0] id[1]}]
