# cells/cells.tcl -- the ICARY cell list: name, function folder, rule mode,
# parameters of the function's layout proc.  A new drive strength is a new
# line here, not a new file.
set ::icary::library sky130_icary_sc_hsr
set ::icary::cells {
  sky130_icary_sc_hsr__tapkapwrvgnd_1 tapkapwrvgnd relaxed {}
}
