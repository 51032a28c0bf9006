* sky130_icary_sc_hsr__srlfdfxtp_1 -- LVS schematic (written apart from the layout): leakage-
* feedback retention D flip-flop (LFBFF), rising edge.  Always-on part on
* KAPWR in pfet_01v8_hvt 1.12/0.15 and nfet_01v8 0.74/0.15 per finger:
* slave clock gate (ckn, cks), slave gating NANDs (sb, rb), the holding
* NAND qs (0.42/0.42) and the rails of the fast gate: vp from KAPWR
* through a feedback (qs) and a sleep (rb) pfet (0.74), vn to VGND through
* a feedback (qs) nfet (0.42).  Fast part in pfet_01v8 and
* nfet_01v8_lvt: the slave's fast NAND qbs on vp/vn (0.42 n, 0.74 p:
* balanced, see reports/retention.txt) and Q (1.12/0.74) on the virtual VPWR.  The master clock
* ckm and the master on VPWR in the default flavours.  Series nfets are
* listed in their order from the source.
.subckt sky130_icary_sc_hsr__srlfdfxtp_1 CLK D SLEEP_B Q KAPWR VPWR VGND VPB VNB
* ckn = !(CLK & SLEEP_B)  (KAPWR)
X1 ckn CLK KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
X2 ckn SLEEP_B KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
X3 n1 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
X4 ckn SLEEP_B n1 VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
* cks = !ckn  (KAPWR)
X5 cks ckn KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
X6 cks ckn VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
* slave gating sb = !(m & cks), rb = !(mb & cks)  (KAPWR)
X7 sb m KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
X8 sb cks KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
X9 n2 m VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
X10 sb cks n2 VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
X11 rb mb KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
X12 rb cks KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
X13 n3 mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
X14 rb cks n3 VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
* holding gate qs = !(sb & qbs)  (KAPWR)
X15 qs sb KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X16 qs qbs KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X17 n4 sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X18 qs qbs n4 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* vp: feedback pfet (qs) and sleep pfet (rb) from KAPWR
X19 vp qs KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.74 l=0.15
X20 vp rb KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.74 l=0.15
* vn: feedback nfet (qs) to VGND
X21 vn qs VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* fast gate qbs = !(rb & qs) on vp/vn
X22 qbs rb vp VPB sky130_fd_pr__pfet_01v8 w=0.74 l=0.15
X23 qbs qs vp VPB sky130_fd_pr__pfet_01v8 w=0.74 l=0.15
X24 n5 rb vn VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X25 qbs qs n5 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
* output Q = !qbs  (VPWR)
X26 Q qbs VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
X27 Q qbs VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
* ckm = !cks  (VPWR)
X28 ckm cks VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
X29 ckm cks VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
* db = !D, a = !(D & ckm)  (VPWR)
X30 db D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
X31 db D VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
X32 a D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
X33 a ckm VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
X34 n6 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
X35 a ckm n6 VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
* b = !(db & ckm)  (VPWR)
X36 b db VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
X37 b ckm VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
X38 n7 db VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
X39 b ckm n7 VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
* master latch m = !(a & mb), mb = !(b & m)  (VPWR)
X40 m a VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
X41 m mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
X42 n8 a VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
X43 m mb n8 VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
X44 mb b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
X45 mb m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
X46 n9 b VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
X47 mb m n9 VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
.ends
