# Retention D flip-flop with asynchronous active-low RESET_B.  As srdfxtp;
# RESET_B = 0 clears master and slave (Q = 0) while SLEEP_B = 1.  While
# SLEEP_B = 0 the slave ignores RESET_B (its reset is gated by SLEEP_B on
# KAPWR), so a reset during retention never corrupts the saved state; a
# RESET_B still low when SLEEP_B rises clears the flip-flop then.
set definition {
  description "retention D flip-flop with reset, slave on KAPWR, SLEEP_B active-low retention"
  class seq
  supply VPWR
  footprint srdfrtp
  pins {
    CLK {direction input clock true}
    D {direction input}
    RESET_B {direction input}
    SLEEP_B {direction input retention true always_on true}
    Q {direction output function "IQ"}
  }
  ff {IQ IQN clocked_on "CLK" next_state "D" clear "!RESET_B"}
  retention {nodes {qs qbs} hold_inputs {CLK D RESET_B} init {ckn 1 cks 0 sb 1 rb 1 rs 1 m 0 mb 0}}
  power {KAPWR backup_power VPWR primary_power VGND primary_ground VPB nwell VNB pwell}
  liberty {retention_cell srdff}
  compare {hs sky130_fd_sc_hs__dfrtp_1 hd sky130_fd_sc_hd__dfrtp_1}
}
