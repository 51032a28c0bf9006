# block/pre_droute.tcl -- ORFS PRE_DETAIL_ROUTE_TCL of every make domain run.
# The control nets and the clamped outputs are dont_touch from the SDC on
# (scripts/domain.tcl, ::icary::domain::keepsdc): no resizer or port buffer
# may put a kit buffer (on the virtual VPWR) on them.  After global routing
# nothing buffers any more, but detailed routing's antenna repair may need
# a diode on one of them, and OpenROAD refuses to connect a diode to a
# dont_touch net (ODB-0373: retacc with the canary banks, its long sleep
# net).  So every dont_touch is lifted here; a diode (the kit's diode_2,
# no supply of its own) is no buffer, and the checks after routing (LVS
# against the powered netlist, the standby run) see whatever was added.
set n 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net isDoNotTouch]} { $net setDoNotTouch 0; incr n }
}
puts "pre_droute.tcl: dont_touch lifted from $n nets before detailed routing (antenna repair)"
