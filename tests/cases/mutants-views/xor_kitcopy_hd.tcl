# A planted fault for the kit XOR (scripts/xor.tcl mutant): the kit's hd
# nand2_1 copied (flattened) under an ICARY name, built at run time in
# build/xor, never committed.  The XOR must report it equal to nand2_1.
set kitcopy {lib hd cell sky130_fd_sc_hd__nand2_1 as sky130_icary_sc_hsr__kitcopy_2}
