* sky130_icary_sc_hsr__tiehi_1 -- LVS schematic, written apart from the layout.
* Tie pair on KAPWR: pfet drives HI with its gate on LO, nfet drives LO with
* its gate on HI; pin HI.  Instance names are plain X<n>.
.subckt sky130_icary_sc_hsr__tiehi_1 HI KAPWR VPWR VGND VPB VNB
X1 HI LO KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
X2 LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
.ends
