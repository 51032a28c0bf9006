# block/pwr_netlist.tcl -- openroad: the powered netlist of the routed block
# (every instance, taps and fill included, with its supply pins) from the
# final odb.  6_final.v has no supply pins, so it cannot serve for LVS.
#   ICARY_ODB=/abs/6_final.odb ICARY_OUT=/abs/x.v openroad -no_init -exit block/pwr_netlist.tcl
read_db $::env(ICARY_ODB)
write_verilog -include_pwr_gnd $::env(ICARY_OUT).tmp
file rename -force $::env(ICARY_OUT).tmp $::env(ICARY_OUT)
