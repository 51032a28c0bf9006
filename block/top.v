// block/top.v -- the ICARY demonstration block (issue 4).
// ISCAS-85 c432 (tests/fixtures/iscas85/c432.v, synthesised onto kit
// sky130_fd_sc_hs cells by ORFS) sits in a power domain whose VPWR rails are
// virtual: the hvt headers below switch them from the always-on supply
// KAPWR.  Every cell of this file is an ICARY cell doing its real job:
//   u_hdr_NN       one header per row (14 rows, see config.mk), SLEEP = 1 -> off;
//                  placed and LOCKED by block/tapcell_psw.tcl in the KAPWR
//                  strap column, next to a well tap (the taps are not here:
//                  they are physical-only, created by the same script)
//   u_aon_*        always-on buffers on KAPWR driving the control nets
//   u_iso0_* / u_iso1_*   isolation clamps on every domain output:
//                  iso0n (X = A & SLEEP_B) clamps to 0, iso1p (X = A | SLEEP) to 1
//   u_id_*         tie cells on KAPWR driving the constant block id outputs
// (* keep *): yosys would drop the headers (no output pin) and the buffer
// driving only them; it keeps every ICARY instance as written.
// Supplies are not ports of this netlist: ORFS connects them (block/pdn.tcl).
module icary_block (
  input  in1, in4, in8, in11, in14, in17, in21, in24, in27, in30, in34, in37,
  input  in40, in43, in47, in50, in53, in56, in60, in63, in66, in69, in73, in76,
  input  in79, in82, in86, in89, in92, in95, in99, in102, in105, in108, in112, in115,
  input  sleep,      // 1 = domain off (headers off, outputs clamped)
  input  sleep_b,    // its complement, for the clamp-to-0 cells
  output out223, out329, out370, out421, out430, out431, out432,
  output [1:0] id    // constant block id 2'b01, valid also in standby
);
  // domain outputs, before isolation
  wire d223, d329, d370, d421, d430, d431, d432;
  // control nets driven by the always-on buffers (dont_touch in constraint.sdc)
  wire sleep_hdr, sleep_iso, sleepb_iso;

  Circuit432 u_dom (
    .in1(in1), .in4(in4), .in8(in8), .in11(in11), .in14(in14), .in17(in17),
    .in21(in21), .in24(in24), .in27(in27), .in30(in30), .in34(in34), .in37(in37),
    .in40(in40), .in43(in43), .in47(in47), .in50(in50), .in53(in53), .in56(in56),
    .in60(in60), .in63(in63), .in66(in66), .in69(in69), .in73(in73), .in76(in76),
    .in79(in79), .in82(in82), .in86(in86), .in89(in89), .in92(in92), .in95(in95),
    .in99(in99), .in102(in102), .in105(in105), .in108(in108), .in112(in112), .in115(in115),
    .out223(d223), .out329(d329), .out370(d370), .out421(d421),
    .out430(d430), .out431(d431), .out432(d432));

  // always-on control buffers
  (* keep *) sky130_icary_sc_hsr__bufkapwr_8 u_aon_hdr   (.A(sleep),   .X(sleep_hdr));
  (* keep *) sky130_icary_sc_hsr__bufkapwr_2 u_aon_iso1  (.A(sleep),   .X(sleep_iso));
  (* keep *) sky130_icary_sc_hsr__bufkapwr_4 u_aon_iso0  (.A(sleep_b), .X(sleepb_iso));

  // headers, one per row (row r gets u_hdr_r)
  (* keep *) sky130_icary_sc_hsr__hvthdr_4  u_hdr_00 (.SLEEP(sleep_hdr));
  (* keep *) sky130_icary_sc_hsr__hvthdr_8  u_hdr_01 (.SLEEP(sleep_hdr));
  (* keep *) sky130_icary_sc_hsr__hvthdr_16 u_hdr_02 (.SLEEP(sleep_hdr));
  (* keep *) sky130_icary_sc_hsr__hvthdr_16 u_hdr_03 (.SLEEP(sleep_hdr));
  (* keep *) sky130_icary_sc_hsr__hvthdr_16 u_hdr_04 (.SLEEP(sleep_hdr));
  (* keep *) sky130_icary_sc_hsr__hvthdr_16 u_hdr_05 (.SLEEP(sleep_hdr));
  (* keep *) sky130_icary_sc_hsr__hvthdr_16 u_hdr_06 (.SLEEP(sleep_hdr));
  (* keep *) sky130_icary_sc_hsr__hvthdr_16 u_hdr_07 (.SLEEP(sleep_hdr));
  (* keep *) sky130_icary_sc_hsr__hvthdr_16 u_hdr_08 (.SLEEP(sleep_hdr));
  (* keep *) sky130_icary_sc_hsr__hvthdr_16 u_hdr_09 (.SLEEP(sleep_hdr));
  (* keep *) sky130_icary_sc_hsr__hvthdr_16 u_hdr_10 (.SLEEP(sleep_hdr));
  (* keep *) sky130_icary_sc_hsr__hvthdr_16 u_hdr_11 (.SLEEP(sleep_hdr));
  (* keep *) sky130_icary_sc_hsr__hvthdr_16 u_hdr_12 (.SLEEP(sleep_hdr));
  (* keep *) sky130_icary_sc_hsr__hvthdr_16 u_hdr_13 (.SLEEP(sleep_hdr));

  // isolation clamps on the domain outputs
  (* keep *) sky130_icary_sc_hsr__iso0n_1 u_iso0_223 (.A(d223), .SLEEP_B(sleepb_iso), .X(out223));
  (* keep *) sky130_icary_sc_hsr__iso0n_1 u_iso0_329 (.A(d329), .SLEEP_B(sleepb_iso), .X(out329));
  (* keep *) sky130_icary_sc_hsr__iso0n_1 u_iso0_370 (.A(d370), .SLEEP_B(sleepb_iso), .X(out370));
  (* keep *) sky130_icary_sc_hsr__iso0n_1 u_iso0_421 (.A(d421), .SLEEP_B(sleepb_iso), .X(out421));
  (* keep *) sky130_icary_sc_hsr__iso1p_1 u_iso1_430 (.A(d430), .SLEEP(sleep_iso),    .X(out430));
  (* keep *) sky130_icary_sc_hsr__iso1p_1 u_iso1_431 (.A(d431), .SLEEP(sleep_iso),    .X(out431));
  (* keep *) sky130_icary_sc_hsr__iso1p_1 u_iso1_432 (.A(d432), .SLEEP(sleep_iso),    .X(out432));

  // constant id 2'b01
  (* keep *) sky130_icary_sc_hsr__tiehi_1 u_id_0 (.HI(id[0]));
  (* keep *) sky130_icary_sc_hsr__tielo_1 u_id_1 (.LO(id[1]));
endmodule
