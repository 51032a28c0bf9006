* sky130_icary_sc_hsr__iso1p_1 -- LVS schematic, written apart from the layout.
* X = A | SLEEP on KAPWR: NOR2 (A at the KAPWR end of the series stack) into
* an inverter.  VPWR passes through.  Instance names are plain X<n>.
.subckt sky130_icary_sc_hsr__iso1p_1 A SLEEP X KAPWR VPWR VGND VPB VNB
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
X2 Y SLEEP VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
X3 p1 A KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
X4 Y SLEEP p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
X5 X Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
X6 X Y KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
.ends
