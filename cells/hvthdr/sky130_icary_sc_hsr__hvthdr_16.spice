* sky130_icary_sc_hsr__hvthdr_16 -- LVS schematic, written apart from the layout.
* Header switch: 16 pfet_01v8_hvt fingers of 1.12/0.15 from KAPWR to the
* virtual VPWR, gates on SLEEP; VGND and VNB pass through.
.subckt sky130_icary_sc_hsr__hvthdr_16 SLEEP KAPWR VPWR VGND VPB VNB
X1 VPWR SLEEP KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
X2 VPWR SLEEP KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
X3 VPWR SLEEP KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
X4 VPWR SLEEP KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
X5 VPWR SLEEP KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
X6 VPWR SLEEP KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
X7 VPWR SLEEP KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
X8 VPWR SLEEP KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
X9 VPWR SLEEP KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
X10 VPWR SLEEP KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
X11 VPWR SLEEP KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
X12 VPWR SLEEP KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
X13 VPWR SLEEP KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
X14 VPWR SLEEP KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
X15 VPWR SLEEP KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
X16 VPWR SLEEP KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
.ends
