# Always-on buffer: X = A, supplied from KAPWR (pfet sources and wells), so it
# keeps driving the sleep/retention control nets while the row's VPWR is off.
set definition {
  description "always-on buffer on KAPWR"
  class logic
  supply KAPWR
  footprint bufkapwr
  pins {
    A {direction input}
    X {direction output function "A"}
  }
  power {KAPWR backup_power VPWR primary_power VGND primary_ground VPB nwell VNB pwell}
  liberty {always_on true}
  compare {hs sky130_fd_sc_hs__buf_{drive} hd sky130_fd_sc_hd__lpflow_clkbufkapwr_{drive}}
}
