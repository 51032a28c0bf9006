* sky130_icary_sc_hsr__bufkapwr_4 -- LVS schematic written apart from the layout: always-on buffer
* on KAPWR.  Stage 1 (2 finger(s)) A -> Y, stage 2 (4 fingers) Y -> X; nfet
* 0.74/0.15, pfet_hvt 1.12/0.15 per finger.  VPWR (the virtual rail) passes
* through and touches no device.  (Instance names are plain X<n>: netgen
* misreads names such as XP1 here.)
.subckt sky130_icary_sc_hsr__bufkapwr_4 A X KAPWR VPWR VGND VPB VNB
X1 Y A KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
X3 Y A KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
X4 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
X5 X Y KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
X6 X Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
X7 X Y KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
X8 X Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
X9 X Y KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
X10 X Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
X11 X Y KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
X12 X Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
.ends
