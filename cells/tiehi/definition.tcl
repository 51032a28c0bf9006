# Tie-high: HI is driven by a pfet from KAPWR whose gate is held low by an
# nfet (gate on HI): no gate is tied straight to a rail.
set definition {
  description "tie high on KAPWR"
  class tie
  supply KAPWR
  footprint tiehi
  pins {
    HI {direction output function "1"}
  }
  power {KAPWR backup_power VPWR primary_power VGND primary_ground VPB nwell VNB pwell}
  liberty {}
  compare {hs sky130_fd_sc_hs__conb_1}
}
