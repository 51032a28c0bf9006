# cells/iso0n/layout.tcl -- isolation clamp to 0: X = A & SLEEP_B, on KAPWR.
# Segment 1 is a NAND2 (n: VGND -A- (series) -SLEEP_B- Y; p: A and SLEEP_B in
# parallel from KAPWR), segment 2 the output inverter.
proc ::icary::cells::iso0n {params} {
  ::icary::checkparams cells::iso0n {} $params
  return [::icary::logic::draw {pins {A input SLEEP_B input X output} segments {
    {gates {A SLEEP_B} n {VGND - Y} p {KAPWR Y KAPWR}}
    {gates {Y} n {VGND X} p {KAPWR X}}
  }}]
}
