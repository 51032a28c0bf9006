# DELIBERATE PROBE COPIES (issue 41, proof (b) of the reduction): two copies
# of kit nand4_1, each with one li shape more -- "near" 0.17 um square at its
# left edge, inside the reach of li.3; "far" the same square 1.3 um inside,
# out of every reach of li.  scripts/abutment.tcl writes them to a GDS of its
# own (never into the kit) and profiles them with the kit: near's left edge
# must get a class and an island of its own, far's edges nand4_1's classes.
set cell  sky130_fd_sc_hs__nand4_1
set layer 67/20
set near  {0 900 170 1070}
set far   {1300 900 1470 1070}
