# scripts/summary.tcl -- short committed tables from the build reports.
#   tclsh scripts/summary.tcl primitives REPORTDIR OUT LAYOUT...
#   tclsh scripts/summary.tcl minedges   REPORTDIR OUT LAYOUT...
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
  default { puts stderr "usage: summary.tcl primitives|minedges DIR OUT LAYOUT..."; exit 2 }
}
::icary::writefile $out $text
