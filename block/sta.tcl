# block/sta.tcl -- OpenSTA: timing of the routed block at tt (025C 1v80),
# reading the kit hs Liberty and ours (ICARY_LIB: a list, our cells' and the
# canary banks'), the final netlist, SDC and SPEF.
#   ICARY_HSLIB ICARY_LIB ICARY_V ICARY_SDC ICARY_SPEF ICARY_TOP
#   (the checker's fault case is a copy of the SDC with a tenth of the
#   period, tests/cases/mutants-domain/tenth.tcl: no override here)
#   sta -no_init -exit block/sta.tcl
# Prints "RESULT key=value" lines for scripts/block_check.tcl: slacks, the
# worst path, and the count of max_transition / max_capacitance / max_fanout
# violations (RESULT_LIMITS).
read_liberty $::env(ICARY_HSLIB)
foreach l $::env(ICARY_LIB) { read_liberty $l }
read_verilog $::env(ICARY_V)
link_design $::env(ICARY_TOP)
read_sdc $::env(ICARY_SDC)
read_spef $::env(ICARY_SPEF)
report_checks -path_delay max -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -digits 3
set period [get_property [get_clocks vclk] period]
set wns [sta::worst_slack -max]
set whs [sta::worst_slack -min]
set tns [sta::total_negative_slack -max]
puts "RESULT period=$period wns=[format %.4f $wns] tns=[format %.4f $tns] whs=[format %.4f $whs]"
# the SDC's design limits (max_transition, max_capacitance, max_fanout)
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "RESULT_LIMITS slew=[sta::max_slew_violation_count] cap=[sta::max_capacitance_violation_count] fanout=[sta::max_fanout_violation_count]"
# the worst path: its startpoint and endpoint
# (find_timing_paths gives a list: one path per path group)
set p [lindex [find_timing_paths -path_delay max -group_path_count 1 -sort_by_slack] 0]
puts "RESULT_PATH [get_full_name [get_property $p startpoint]] [get_full_name [get_property $p endpoint]] [format %.4f [get_property $p slack]]"
