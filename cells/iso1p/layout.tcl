# cells/iso1p/layout.tcl -- isolation clamp to 1: X = A | SLEEP, on KAPWR.
# Segment 1 is a NOR2 (n: A and SLEEP in parallel to VGND; p: KAPWR -A-
# (series) -SLEEP- Y), segment 2 the output inverter.
proc ::icary::cells::iso1p {params} {
  ::icary::checkparams cells::iso1p {} $params
  return [::icary::logic::draw {pins {A input SLEEP input X output} segments {
    {gates {A SLEEP} n {VGND Y VGND} p {KAPWR - Y}}
    {gates {Y} n {VGND X} p {KAPWR X}}
  }}]
}
