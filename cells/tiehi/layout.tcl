# cells/tiehi/layout.tcl -- tie cells on KAPWR.  A pfet from KAPWR drives HI,
# its gate on LO; an nfet to VGND drives LO, its gate on HI.  No gate sits on
# a rail.  The tie-high labels HI, the tie-low (cells/tielo) labels LO.
proc ::icary::cells::tie {params} {
  set p [::icary::checkparams cells::tie {
    output {default HI type enum values {HI LO} desc "the output pin"}
  } $params]
  return [::icary::logic::draw [list pins [list [dict get $p output] output] segments {
    {gates {LO} p {KAPWR HI}}
    {gates {HI} n {VGND LO}}
  }]]
}
proc ::icary::cells::tiehi {params} {
  ::icary::checkparams cells::tiehi {} $params
  return [tie {output HI}]
}
