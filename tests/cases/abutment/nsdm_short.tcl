# DELIBERATE TEST BUG (issue 41, fault (a)): copies of our bufkapwr_2 (and
# of the twins below) whose nsdm band ends 0.005 um short of where the cell
# puts it, at both side edges.  It breaks nsdm.1 (nsdm spacing 0.38 um)
# wherever a kit cell's nsdm reaches the edge beside it.  scripts/abutment.tcl applies
# it to copies of build/gds (never to the cells): the abutment check must
# fail the copy beside kit nand4_1 and pass the undamaged cell there.  The
# same rows prove the reduction on a sample: two kit edges of one class,
# and two damaged cells whose edges share classes, get one verdict.
set damage "nsdm band ends 0.005 um short"
set cell   sky130_icary_sc_hsr__bufkapwr_2
# our cells damaged alike: bufkapwr_4 shares every class of bufkapwr_2's
# edges, srdfxtp_1 some (the survey says which)
set twins  {sky130_icary_sc_hsr__bufkapwr_4 sky130_icary_sc_hsr__srdfxtp_1}
set layer  93/44
set pull   0.005
set kit    sky130_fd_sc_hs__nand4_1
# kit cells whose edges anchor the sample, and the groups whose classes it
# also samples (a member of the anchor's class in the group, of another
# whole profile)
set anchors {sky130_fd_sc_hs__nand4_1 sky130_fd_sc_hs__decap_4}
set mates   2
set groups  {K.impl K.npc K.li M.fe M.li}
