# Isolation clamp to 1 (active-high enable): X = A | SLEEP.  NOR2 + inverter on
# KAPWR: with SLEEP = 1 the NOR's series pfet is off and its SLEEP nfet holds
# the NOR output low, so a floating A draws no crowbar current.
set definition {
  description "isolation clamp to 1, enable SLEEP active high, on KAPWR"
  class logic
  supply KAPWR
  footprint iso1p
  pins {
    A {direction input isolation_data true}
    SLEEP {direction input isolation_enable true always_on true}
    X {direction output function "A|SLEEP" always_on true}
  }
  power {KAPWR backup_power VPWR primary_power VGND primary_ground VPB nwell VNB pwell}
  liberty {is_isolation_cell true}
  compare {hd sky130_fd_sc_hd__lpflow_inputiso1p_1}
}
