# cells/hvthdr/layout.tcl -- header switch: fingers of pfet_01v8_hvt (1.12 um
# each) in the p band, sources on KAPWR (met2 track), drains up into the
# virtual VPWR rail, gates on SLEEP.  Width = fingers: a new size is a new
# line in cells/cells.tcl.
proc ::icary::cells::hvthdr {params} {
  set p [::icary::checkparams cells::hvthdr {
    fingers {default 4 type int min 1 max 64 desc "pfet fingers of 1.12 um"}
  } $params]
  set nf [dict get $p fingers]
  set s {KAPWR}
  for {set i 0} {$i < $nf} {incr i} { lappend s [expr {$i % 2 ? "KAPWR" : "VPWR"}] }
  return [::icary::logic::draw [list pins {SLEEP input} segments [list \
    [list gates [lrepeat $nf SLEEP] p $s]]]]
}
