# A planted fault for the kit XOR (scripts/xor.tcl mutant): the kit's hs
# inv_1 copied (flattened) under an ICARY name, built at run time in
# build/xor, never committed.  The XOR must report it equal to inv_1.
set kitcopy {lib hs cell sky130_fd_sc_hs__inv_1 as sky130_icary_sc_hsr__kitcopy_1}
