# scripts/summary.tcl -- short committed tables from the build reports.
#   tclsh scripts/summary.tcl primitives REPORTDIR OUT LAYOUT...
#   tclsh scripts/summary.tcl minedges   REPORTDIR OUT LAYOUT...
#   tclsh scripts/summary.tcl tapfit     REPORTDIR OUT GDSDIR LAYOUT...
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require icary

# Edges left exactly at a minimum in relaxed mode, and why (the relaxed mode
# adds its margin to every layout rule; what remains is a device parameter
# the caller chose).  tests/layouts.test fails on a relaxed edge whose rule
# is not listed here.
set reasons {
  poly.1a "gate length l is a device parameter: the sweep asks for l = 0.15 um on purpose"
}

proc head {file} {
  set d {}
  if {![file isfile $file]} { return $d }
  foreach line [split [::icary::readfile $file] \n] {
    if {![regexp {^([a-z]+) (.*)$} $line -> k v]} break
    dict set d $k $v
  }
  return $d
}
proc get {d k} { expr {[dict exists $d $k] ? [dict get $d $k] : "-"} }

lassign $argv what dir out
set layouts [lrange $argv 3 end]
set text ""
switch -- $what {
  primitives {
    append text "# DRC, LVS and cut counts of every generated layout (make checks)\n"
    append text [format "%-38s %-8s %6s %8s %6s %6s %9s %6s %5s\n" layout mode magic klayout lvs tally devices nodes few]
    foreach n $layouts {
      set m [head $dir/drc/$n.magic.txt]
      set k [head $dir/drc/$n.klayout.txt]
      set l [head $dir/lvs/$n.txt]
      set c [head $dir/cuts/$n.txt]
      set mode "-"
      catch {set mode [string trim [::icary::readfile [file join $::icary::root build gds $n.mode]]]}
      append text [format "%-38s %-8s %6s %8s %6s %6s %9s %6s %5s\n" $n $mode \
        [get $m total] [get $k total] [get $l match] [get $l tally] [lindex [get $l devices] 0] \
        [get $c nodes] [get $c few]]
    }
  }
  minedges {
    append text "# Edges exactly at a kit minimum, per rule (make checks; full lists in build/reports/minedges)\n"
    foreach n $layouts {
      set f $dir/minedges/$n.txt
      set h [head $f]
      set count {}
      foreach line [split [::icary::readfile $f] \n] {
        if {[regexp {^(\S+\.\S+)\s+\S+\s+\S+\s+\S+$} $line -> rule]} { dict incr count $rule }
      }
      append text "$n ([get $h mode] mode): [get $h exact] exact, [get $h below] below\n"
      dict for {rule k} [lsort -stride 2 $count] {
        set why ""
        if {[get $h mode] eq "relaxed"} {
          set why [expr {[dict exists $reasons $rule] ? "  -- [dict get $reasons $rule]" : "  -- UNEXPLAINED"}]
        }
        append text [format "  %-10s %5d%s\n" $rule $k $why]
      }
    }
  }
  tapfit {
    # issue 22: each cell right of our tap, kit inv_1/fill_1 filling the
    # rest of its slot, the taps as far apart as make domain puts them for a
    # domain holding the cell (scripts/row.tcl ICARY_TAPFIT); a row N and a
    # row MX; tapfit_kit: a slot of kit cells only at the widest pitch
    set gdsdir [lindex $layouts 0]
    set layouts [lrange $layouts 1 end]
    append text "# Tap fit (make checks): each cell in a slot between our taps at make domain's pitch\n"
    append text "# (tcl/icary/domain.tcl colpitch), kit cells filling the slot, rows N and MX; DRC items\n"
    append text "# (pitch: the cell's own; widest: the widest any cell of ours makes, where a narrower\n"
    append text "# cell shares its slot with more kit cells; kit_inv: kit inv_1 beside it at each)\n"
    append text [format "%-40s %6s %8s %7s %7s %7s %7s %6s %8s %s\n" cell pitch pitch_um cell_um kit_inv widest kit_inv magic klayout verdict]
    set bad {}
    foreach n $layouts {
      set p [file join $gdsdir $n.pitch]
      foreach f [list $dir/drc/$n.magic.txt $dir/drc/$n.klayout.txt $p] {
        if {![file readable $f]} { puts stderr "summary.tcl tapfit: $f is missing"; exit 1 }
      }
      set m [head $dir/drc/$n.magic.txt]; set k [head $dir/drc/$n.klayout.txt]
      set q {}
      foreach line [split [::icary::readfile $p] \n] {
        if {[regexp {^([a-z_0-9]+) (\S+)$} $line -> key v]} { dict set q $key $v }
      }
      foreach {d key f} [list $m total $n.magic.txt $k total $n.klayout.txt $q pitch_sites $n.pitch] {
        if {![string is integer -strict [get $d $key]]} { puts stderr "summary.tcl tapfit: $f has no $key"; exit 1 }
      }
      set ok [expr {[get $m total] == 0 && [get $k total] == 0}]
      if {!$ok} { lappend bad $n }
      set pu [format %.2f [expr {[get $q pitch_sites] * [::icary::um [::icary::template::get site_width]]}]]
      append text [format "%-40s %6s %8s %7s %7s %7s %7s %6s %8s %s\n" [string range $n 7 end] [get $q pitch_sites] $pu \
          [get $q cell_um] [get $q kit_inv_1] [get $q widest_pitch_sites] [get $q kit_inv_1_widest] [get $m total] [get $k total] [expr {$ok ? "clean" : "FAIL"}]]
    }
    if {[llength $bad]} {
      append text "tap fit: [llength $bad] of [llength $layouts] not clean: [join $bad { }]\n"
    } else {
      append text "tap fit: every cell ([llength $layouts] rows with the kit-only slot) clean in both decks at make domain's pitch\n"
    }
  }
  default { puts stderr "usage: summary.tcl primitives|minedges|tapfit DIR OUT ..."; exit 2 }
}
::icary::writefile $out $text
