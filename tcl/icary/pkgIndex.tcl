# ICARY Tcl packages.  One package; files are sourced in dependency order.
package ifneeded icary 0.1 [list apply {{dir} {
  foreach f {util.tcl rules.tcl template.tcl geom.tcl gds.tcl check.tcl tools.tcl pex.tcl sim.tcl libtable.tcl char.tcl cost.tcl domain.tcl} {
    source [file join $dir $f]
  }
  package provide icary 0.1
}} $dir]
package ifneeded icary::draw 0.1 [list apply {{dir} {
  package require icary
  foreach f {draw.tcl prim.tcl cell.tcl logic.tcl dense.tcl} { source [file join $dir $f] }
  package provide icary::draw 0.1
}} $dir]
