* sky130_icary_sc_hsr__tapkapwrvgnd_1 -- LVS schematic, written apart from the layout.
* Well tap for gated rows: nwell tapped to KAPWR, substrate to VGND, no
* devices; VPWR is the (virtual) rail passing through and touches nothing.
.subckt sky130_icary_sc_hsr__tapkapwrvgnd_1 KAPWR VGND VPWR
.ends
