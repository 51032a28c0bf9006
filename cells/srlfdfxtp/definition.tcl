# Leakage-feedback retention D flip-flop (LFBFF), rising edge, true output.
# The clock gate, the slave gating, the slave's holding gate (qs) and the
# sleep and feedback devices run from KAPWR in the library's default
# flavours (pfet_01v8_hvt, nfet_01v8); the slave's fast gate (qbs), the
# master, the master clock and Q use the fast ones (nfet_01v8_lvt,
# pfet_01v8).  The fast gate sits on rails vp/vn that feedback devices,
# gated by qs, keep on the side the state needs; the sleep pfet (gate rb)
# joins vp to KAPWR only while the slave writes a 1.  SLEEP_B = 0 closes the slave whatever CLK does and keeps its
# state while VPWR is off; Q shows it again once VPWR is back.
set definition {
  description "leakage-feedback retention D flip-flop (LFBFF), slave on KAPWR, SLEEP_B active-low retention"
  class seq
  supply VPWR
  footprint srlfdfxtp
  pins {
    CLK {direction input clock true}
    D {direction input}
    SLEEP_B {direction input retention true always_on true}
    Q {direction output function "IQ"}
  }
  ff {IQ IQN clocked_on "CLK" next_state "D"}
  retention {nodes {qs qbs} hold_inputs {CLK D} init {ckn 1 cks 0 sb 1 rb 1 m 0 mb 0}}
  power {KAPWR backup_power VPWR primary_power VGND primary_ground VPB nwell VNB pwell}
  liberty {retention_cell srdff}
  compare {hs sky130_fd_sc_hs__dfxtp_1 hd sky130_fd_sc_hd__dfxtp_1}
}
