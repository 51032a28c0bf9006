# A row of our own well taps only, normal and flipped, for the cut check on
# rails that run through every cell (one mcon per site each).  The tap is
# drawn at kit minimums (its implant bands leave no room for the relaxed
# margin in 0.48 x 3.33), so the row is checked at one cut per node.
set mode min
set rows {
  {N  {sky130_icary_sc_hsr__tapkapwrvgnd_1 sky130_icary_sc_hsr__tapkapwrvgnd_1 sky130_icary_sc_hsr__tapkapwrvgnd_1}}
  {MX {sky130_icary_sc_hsr__tapkapwrvgnd_1 sky130_icary_sc_hsr__tapkapwrvgnd_1 sky130_icary_sc_hsr__tapkapwrvgnd_1}}
}
