# A planted fault for the kit XOR (scripts/xor.tcl mutant): the kit's hs
# dfxtp_1 copied (flattened) under an ICARY name, built at run time in
# build/xor, never committed, and XORed in one run with the library cells
# (`library 1`), whose flip-flops are wider than the 20 um default slot.  The
# XOR must report the copy equal to dfxtp_1 and no library cell equal.
set kitcopy {lib hs cell sky130_fd_sc_hs__dfxtp_1 as sky130_icary_sc_hsr__kitcopy_3}
set library 1
