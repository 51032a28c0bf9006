# cells/srlfdfxtp/layout.tcl -- leakage-feedback retention D flip-flop
# (LFBFF): the generator of cells/srdfxtp with lfb 1 (see lfbff there).
source [file join [file dirname [file normalize [info script]]] .. srdfxtp layout.tcl]
proc ::icary::cells::srlfdfxtp {params} {
  return [::icary::cells::retff srlfdfxtp [dict merge {lfb 1} $params]]
}
