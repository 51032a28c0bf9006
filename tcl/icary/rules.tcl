# rules.tcl -- access to tech/rules.tcl in the current rule mode.
#
# ::icary::rules::mode ?min|relaxed?   get or set the mode (default min)
# ::icary::rules::get ID                value in nm for the mode (ID = kit rule name)
# ::icary::rules::min ID                kit minimum in nm, whatever the mode
# ::icary::rules::info ID               the rule's data dict
# ::icary::rules::mincuts               cuts required per node in the mode

source [file join $::icary::root tech rules.tcl]

namespace eval ::icary::rules {
  variable current min
  variable used {}
}

proc ::icary::rules::mode {args} {
  variable current
  if {[llength $args] == 0} { return $current }
  set m [lindex $args 0]
  if {$m ni {min relaxed}} {
    ::icary::fail [list RULES MODE] "rules::mode: unknown mode \"$m\"; allowed: min, relaxed"
  }
  set current $m
}

proc ::icary::rules::info {id} {
  variable table
  if {![dict exists $table $id]} {
    ::icary::fail [list RULES UNKNOWN $id] "rules::get: unknown rule \"$id\" (not in tech/rules.tcl)"
  }
  return [dict get $table $id]
}

proc ::icary::rules::min {id} {
  variable used
  dict incr used $id
  set r [info $id]
  if {[dict get $r kind] eq "area"} {
    return [expr {int(round([dict get $r value] * 1e6))}]   ;# nm^2
  }
  return [::icary::nm [dict get $r value]]
}

proc ::icary::rules::get {id} {
  variable current
  variable relaxed_margin
  set v [min $id]
  if {$current eq "min"} { return $v }
  set m [::icary::nm $relaxed_margin]
  switch -- [dict get [info $id] kind] {
    size { return $v }
    area {
      set s [expr {sqrt($v) + $m}]
      return [expr {int(ceil($s * $s))}]
    }
    default { return [expr {$v + $m}] }
  }
}

proc ::icary::rules::mincuts {} {
  variable current
  variable relaxed_min_cuts
  return [expr {$current eq "relaxed" ? $relaxed_min_cuts : 1}]
}

proc ::icary::rules::ids {} {
  variable table
  return [dict keys $table]
}
