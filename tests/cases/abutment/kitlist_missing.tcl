# DELIBERATE TEST BUG (issue 41, fault (b)): a copy of the abutment check's
# kit-cell list (the kitcell and kitedge lines of build/abutment/profiles.txt)
# with one kit cell left out.  The check must report that cell as not
# checked and no row as clean.  scripts/abutment.tcl applies it to a copy.
set damage "kit cell missing from the abutment check's list"
set drop   sky130_fd_sc_hs__nand4_1
