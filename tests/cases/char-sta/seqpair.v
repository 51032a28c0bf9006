// seqpair.v -- two ICARY retention flip-flops with a kit hs inverter between
// them (tests/char.test, scripts/char.tcl staseq): OpenSTA must time
// ff1 CLK->Q, the inverter and the setup / hold checks at ff2/D with the
// arcs of lib/sky130_icary_sc_hsr__*.lib.
module seqpair (clk, d, sleep_b, rst_b, q);
  input clk, d, sleep_b, rst_b;
  output q;
  wire q1, n1;
  sky130_icary_sc_hsr__srdfxtp_1 ff1 (.CLK(clk), .D(d), .SLEEP_B(sleep_b), .Q(q1));
  sky130_fd_sc_hs__inv_1 u1 (.A(q1), .Y(n1));
  sky130_icary_sc_hsr__srdfrtp_1 ff2 (.CLK(clk), .D(n1), .RESET_B(rst_b), .SLEEP_B(sleep_b), .Q(q));
endmodule
