# Isolation clamp to 0 (active-low enable): X = A & SLEEP_B.  NAND2 + inverter
# on KAPWR: with SLEEP_B = 0 the NAND's series nfet is off and its SLEEP_B pfet
# holds the NAND output high, so a floating A draws no crowbar current.
set definition {
  description "isolation clamp to 0, enable SLEEP_B active low, on KAPWR"
  class logic
  supply KAPWR
  footprint iso0n
  pins {
    A {direction input isolation_data true}
    SLEEP_B {direction input isolation_enable true always_on true}
    X {direction output function "A&SLEEP_B" always_on true}
  }
  power {KAPWR backup_power VPWR primary_power VGND primary_ground VPB nwell VNB pwell}
  liberty {is_isolation_cell true}
  compare {hd sky130_fd_sc_hd__lpflow_inputiso0n_1}
}
