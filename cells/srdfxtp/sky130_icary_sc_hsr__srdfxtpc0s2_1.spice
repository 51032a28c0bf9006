* sky130_icary_sc_hsr__srdfxtpc0s2_1 -- LVS schematic (written apart from the layout): canary of
* sky130_icary_sc_hsr__srdfxtp_1 for state 0, step 2 of 4.  Identical to the core
* cell's schematic except for the two nfets of the storage-loop NAND
* qbs = !(rb & qs), w=0.50 instead of 0.42: that NAND's P/N ratio is lowered so
* that the cell loses a stored 0 (qs = 0, qbs = 1) early: the qbs NAND's pull-down
* leaks harder against its pull-up,
* at a higher KAPWR than the core cell (reports/retention.txt, canary ladder).
.subckt sky130_icary_sc_hsr__srdfxtpc0s2_1 CLK D SLEEP_B Q KAPWR VPWR VGND VPB VNB
* ckn = !(CLK & SLEEP_B)  (KAPWR)
X1 ckn CLK KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
X2 ckn SLEEP_B KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
X3 n1 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
X4 ckn SLEEP_B n1 VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
* cks = !ckn  (KAPWR)
X5 cks ckn KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
X6 cks ckn VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
* ckm = !cks  (VPWR)
X7 ckm cks VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
X8 ckm cks VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
* db = !D, a = !(D & ckm)  (VPWR)
X9 db D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
X10 db D VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
X11 a D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
X12 a ckm VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
X13 n2 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
X14 a ckm n2 VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
* b = !(db & ckm)  (VPWR)
X15 b db VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
X16 b ckm VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
X17 n3 db VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
X18 b ckm n3 VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
* master latch m = !(a & mb), mb = !(b & m)  (VPWR)
X19 m a VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
X20 m mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
X21 n4 a VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
X22 m mb n4 VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
X23 mb b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
X24 mb m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
X25 n5 b VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
X26 mb m n5 VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
* slave gating sb = !(m & cks), rb = !(mb & cks)  (KAPWR)
X27 sb m KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
X28 sb cks KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
X29 n6 m VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
X30 sb cks n6 VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
X31 rb mb KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
X32 rb cks KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
X33 n7 mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
X34 rb cks n7 VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
* storage loop qs = !(sb & qbs), qbs = !(rb & qs)  (KAPWR)
X35 qs sb KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X36 qs qbs KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X37 n8 sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X38 qs qbs n8 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X39 qbs rb KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X40 qbs qs KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X41 n9 rb VGND VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
X42 qbs qs n9 VNB sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
* output Q = !qbs  (VPWR)
X43 Q qbs VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
X44 Q qbs VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
.ends
