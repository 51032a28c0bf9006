# cells/bufkapwr/layout.tcl -- always-on buffer on KAPWR (two inverters).
# Both stages' pfets have their sources on KAPWR (met2 track), so the buffer
# keeps driving while the row's virtual VPWR is off; VPWR only passes through.
# Drive = fingers of the output stage; the input stage has drive/2 (min 1).
proc ::icary::cells::bufkapwr {params} {
  set p [::icary::checkparams cells::bufkapwr {
    drive {default 2 type int min 1 max 16 desc "output-stage fingers"}
  } $params]
  set d [dict get $p drive]
  set d1 [expr {max(1, $d / 2)}]
  return [::icary::logic::draw [list pins {A input X output} segments [list \
    [::icary::cells::inv_segment A Y $d1] \
    [::icary::cells::inv_segment Y X $d]]]]
}

# An inverter segment of nf fingers: power strips at both ends.
proc ::icary::cells::inv_segment {in out nf} {
  set n {VGND}; set p {KAPWR}
  for {set i 0} {$i < $nf} {incr i} {
    lappend n [expr {$i % 2 ? "VGND" : $out}]
    lappend p [expr {$i % 2 ? "KAPWR" : $out}]
  }
  return [list gates [lrepeat $nf $in] n $n p $p]
}
