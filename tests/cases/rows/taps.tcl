# A row of our own cells only (drawn in relaxed mode): the rails run through
# every cell, so the two-cut rule is checked on the row, where a rail is one
# node with an mcon per site, not on a lone one-site cell.
set mode relaxed
set rows {
  {N  {sky130_icary_sc_hsr__tapkapwrvgnd_1 sky130_icary_sc_hsr__tapkapwrvgnd_1 sky130_icary_sc_hsr__tapkapwrvgnd_1}}
  {MX {sky130_icary_sc_hsr__tapkapwrvgnd_1 sky130_icary_sc_hsr__tapkapwrvgnd_1 sky130_icary_sc_hsr__tapkapwrvgnd_1}}
}
