# cells/cells.tcl -- the ICARY cell list: name, function folder, rule mode,
# parameters of the function's layout proc.  A new drive strength is a new
# line here, not a new file.
set ::icary::library sky130_icary_sc_hsr
set ::icary::cells {
  sky130_icary_sc_hsr__tapkapwrvgnd_1 tapkapwrvgnd relaxed {}
}
lappend ::icary::cells \
  sky130_icary_sc_hsr__bufkapwr_2 bufkapwr min {drive 2} \
  sky130_icary_sc_hsr__bufkapwr_4 bufkapwr min {drive 4} \
  sky130_icary_sc_hsr__bufkapwr_8 bufkapwr min {drive 8}
