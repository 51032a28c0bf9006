* tgff -- LVS schematic of ::icary::cells::tgff (cells/srdfxtp/layout.tcl),
* written apart from the layout: retention master-slave D flip-flop, rising
* edge, transmission-gate master and slave; not yet a library cell.  Clock
* gate (ckn, cks), slave TG, slave inverter and keeper (the storage loop
* qs / qbs) on KAPWR; master and output driver on
* the virtual VPWR.  D reaches gates only (an input inverter).  Widths:
* clock gate nfet_01v8 0.74 / pfet_01v8_hvt 1.12; master and slave 0.55 /
* 1.0, the keepers' pfets 0.42 (weak: the TG overrides them); output driver
* nfet_01v8 0.74 / pfet_01v8 1.12.  Series
* nfets are listed in their order from VGND.
.subckt tgff CLK D SLEEP_B Q KAPWR VPWR VGND VPB VNB
* ckn = !(CLK & SLEEP_B), cks = !ckn  (KAPWR)
X1 ckn CLK KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
X2 ckn SLEEP_B KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
X3 n1 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
X4 ckn SLEEP_B n1 VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
X5 cks ckn KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
X6 cks ckn VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
* master (VPWR): d1 = !D (D reaches gates only); TG d1 -> m (n on ckn, p on
* cks: open while CLK = 0)
X7a d1 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
X7b d1 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
X7 m ckn d1 VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
X8 m cks d1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* mb = !m; m kept by !mb, its pull-down through an nfet on cks
X9 mb m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
X10 mb m VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
X11 m mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X12 k2 mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
X13 m cks k2 VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
* mbb = !mb: the slave's strong source (VPWR)
X13a mbb mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
X13b mbb mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
* slave (KAPWR): TG mbb -> qbs (n on cks, p on ckn: open while CLK = 1 and
* SLEEP_B = 1)
X14 qbs cks mbb VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
X15 qbs ckn mbb VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* storage loop: qs = !qbs; qbs kept by !qs, its pull-down through an nfet
* on ckn (off while the slave writes, on in retention)
X16 qs qbs KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
X17 qs qbs VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
X18 qbs qs KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X19 k4 qs VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
X20 qbs ckn k4 VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
* output Q = !qbs  (VPWR)
X21 Q qbs VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
X22 Q qbs VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
.ends
