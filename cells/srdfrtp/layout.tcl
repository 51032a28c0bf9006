# cells/srdfrtp/layout.tcl -- retention D flip-flop with asynchronous
# active-low RESET_B: the generator of cells/srdfxtp with reset 1.
source [file join [file dirname [file normalize [info script]]] .. srdfxtp layout.tcl]
proc ::icary::cells::srdfrtp {params} {
  return [::icary::cells::retff srdfrtp [dict merge {reset 1} $params]]
}
