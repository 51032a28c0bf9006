# Retention master-slave D flip-flop, rising edge, true output.  The slave
# latch and its clock gate run from KAPWR; master, master clock and output
# driver from the row's virtual VPWR.  SLEEP_B = 0 closes the slave whatever
# CLK does and keeps its state while VPWR is off; Q shows it again once
# VPWR is back, without a clock edge.
set definition {
  description "retention D flip-flop, slave on KAPWR, SLEEP_B active-low retention"
  class seq
  supply VPWR
  footprint srdfxtp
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
