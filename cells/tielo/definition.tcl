# Tie-low: LO is driven by an nfet to VGND whose gate is held high by a pfet
# from KAPWR (gate on LO): no gate is tied straight to a rail.
set definition {
  description "tie low on KAPWR"
  class tie
  supply KAPWR
  footprint tielo
  pins {
    LO {direction output function "0"}
  }
  power {KAPWR backup_power VPWR primary_power VGND primary_ground VPB nwell VNB pwell}
  liberty {}
  compare {hs sky130_fd_sc_hs__conb_1}
}
