# cells/tielo/layout.tcl -- tie-low: the tie pair of cells/tiehi, pin LO.
source [file join [file dirname [file dirname [file normalize [info script]]]] tiehi layout.tcl]
proc ::icary::cells::tielo {params} {
  ::icary::checkparams cells::tielo {} $params
  return [tie {output LO}]
}
