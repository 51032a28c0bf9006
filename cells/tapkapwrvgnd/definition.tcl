# Well tap for gated rows: nwell -> KAPWR, substrate -> VGND, no devices.
set definition {
  description "well tap: nwell to KAPWR, substrate to VGND"
  class tap
  supply KAPWR
  footprint tapkapwrvgnd
  pins {}
  power {KAPWR primary_power VPWR primary_power VGND primary_ground}
  liberty {}
  compare {hs sky130_fd_sc_hs__tapvpwrvgnd_1}
}
