* sky130_icary_sc_hsr__iso0n_1 -- LVS schematic, written apart from the layout.
* X = A & SLEEP_B on KAPWR: NAND2 (A at the VGND end of the series stack)
* into an inverter.  VPWR passes through.  Instance names are plain X<n>.
.subckt sky130_icary_sc_hsr__iso0n_1 A SLEEP_B X KAPWR VPWR VGND VPB VNB
X1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
X2 Y SLEEP_B n1 VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
X3 Y A KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
X4 Y SLEEP_B KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
X5 X Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
X6 X Y KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
.ends
