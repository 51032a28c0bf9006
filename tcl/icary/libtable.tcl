# libtable.tcl -- where an output's transition table says it stops: the
# load at which its transition reaches a limit.  One home for the two users:
# the Liberty writer's max_capacitance (tcl/icary/char.tcl, banklib.tcl:
# the load where the transition reaches the library's max_transition, as
# the kit's Liberty does: hs buf_2 0.236 pF at its 1.0 ns) and make domain's
# load limits of the always-on buffers and clamps (scripts/domain.tcl: at
# the SDC's max_transition).  Tables are dicts {index_1 {slews ns} index_2
# {loads pF} rise {{row} ...} fall {{row} ...}}, one row a slew.
namespace eval ::icary::libtable {}

# loadlimit --  the largest load (pF) a cell output may drive with its
#   transition (the worse of rise and fall, linearly interpolated in the
#   tables at input slew slew, clamped to the table) at most limit ns, up
#   to the tables' last load; 0 when the first load already passes it.
#   (An arc with one of rise and fall, as a reset's clear arc, by that one.)
proc ::icary::libtable::loadlimit {tables slew limit} {
  set i1 [dict get $tables index_1]
  set i2 [dict get $tables index_2]
  # the row at the input slew: between the two rows around it
  set s [expr {min(max($slew, [lindex $i1 0]), [lindex $i1 end])}]
  set a 0
  if {[llength $i1] < 2} {
    set f 0.0; set b 0
  } else {
    while {$a < [llength $i1] - 2 && [lindex $i1 $a+1] < $s} { incr a }
    set b [expr {$a + 1}]
    set f [expr {[lindex $i1 $b] == [lindex $i1 $a] ? 0.0 : ($s - [lindex $i1 $a]) / double([lindex $i1 $b] - [lindex $i1 $a])}]
  }
  set row {}
  foreach k [lsearch -all $i2 *] {
    set w 0.0
    foreach key {rise fall} {
      if {![dict exists $tables $key]} continue
      set v0 [lindex [dict get $tables $key] $a $k]
      set v1 [lindex [dict get $tables $key] $b $k]
      set w [expr {max($w, $v0 + $f * ($v1 - $v0))}]
    }
    lappend row $w
  }
  if {[lindex $row 0] > $limit} { return 0.0 }
  for {set k 1} {$k < [llength $i2]} {incr k} {
    set t0 [lindex $row $k-1]; set t1 [lindex $row $k]
    if {$t1 > $limit} {
      set l0 [lindex $i2 $k-1]; set l1 [lindex $i2 $k]
      return [expr {$l0 + ($limit - $t0) / ($t1 - $t0) * ($l1 - $l0)}]
    }
  }
  return [expr {double([lindex $i2 end])}]
}

# maxcap --  an output's max_capacitance from its transition tables (one
#   dict a timing arc of the pin): the least, over the arcs and over every
#   input slew of their index_1, of the load where the worse of rise and
#   fall transition reaches limit (the library's max_transition), the last
#   load where it never does.  A pin whose transition passes limit at the
#   first load is an error naming what (cell and pin).
proc ::icary::libtable::maxcap {arcs limit what} {
  if {![llength $arcs]} { ::icary::fail [list LIBTABLE MAXCAP $what] "libtable: $what has no transition table" }
  set m ""
  foreach tab $arcs {
    foreach s [dict get $tab index_1] {
      set l [loadlimit $tab $s $limit]
      if {$m eq "" || $l < $m} { set m $l }
    }
  }
  if {$m <= 0} {
    ::icary::fail [list LIBTABLE MAXCAP $what] "libtable: $what passes max_transition $limit ns at its first load"
  }
  return $m
}

# outputs --  from a Liberty text: every output pin that has transition
#   tables: {cell {pin {maxcap <pF or ""> arcs {{related A index_1 ..
#   index_2 .. rise {rows} fall {rows}} ...}}}}, and the library's
#   default_max_transition under the key "" ({"" {maxtr <ns>}}).  A table
#   not of its index sizes, a values line that does not parse, or no
#   default_max_transition is an error naming the cell and pin.
proc ::icary::libtable::outputs {text {what Liberty}} {
  set out [dict create]
  set stack {}
  set cell ""; set pin ""; set dir ""; set rel ""; set tab ""
  set vals ""; set invals 0
  set n 0
  foreach line [split $text \n] {
    incr n
    set l [string trim $line]
    if {$invals} {
      append vals " " [string trimright $l "\\ "]
      if {[string match {*);} $l]} { set invals 0; _settable out $cell $pin $rel $tab values $vals "$what line $n" }
      continue
    }
    if {[regexp {^default_max_transition\s*:\s*([^;]+);} $l -> v]} { dict set out "" maxtr [string trim $v]; continue }
    if {[regexp {^(\w+)\s*\(([^)]*)\)\s*\{$} $l -> g arg]} {
      lappend stack $g
      set arg [string trim $arg {" }]
      switch -- $g {
        cell { set cell $arg }
        pin { set pin $arg; set dir ""; set mc "" }
        timing { set rel "" }
        rise_transition - fall_transition { set tab $g }
      }
      continue
    }
    if {$l eq "\}"} {
      set g [lindex $stack end]
      set stack [lrange $stack 0 end-1]
      if {$g eq "pin" && $dir ne "output" && [dict exists $out $cell $pin]} { dict unset out $cell $pin }
      if {$g in {rise_transition fall_transition}} { set tab "" }
      continue
    }
    if {[lindex $stack end] eq "pin"} {
      if {[regexp {^direction\s*:\s*(\w+);} $l -> dir]} continue
      if {[regexp {^max_capacitance\s*:\s*([^;]+);} $l -> v]} { dict set out $cell $pin maxcap [string trim $v]; continue }
    }
    if {[lindex $stack end] eq "timing" && [regexp {^related_pin\s*:\s*"([^"]*)";} $l -> rel]} continue
    if {$tab ne "" && [regexp {^(index_1|index_2)\s*\("([^"]*)"\);} $l -> k v]} {
      _settable out $cell $pin $rel $tab $k $v "$what line $n"
      continue
    }
    if {$tab ne "" && [regexp {^values\s*\((.*)$} $l -> v]} {
      set vals [string trimright $v "\\ "]
      if {[string match {*);} $l]} { _settable out $cell $pin $rel $tab values $vals "$what line $n" } else { set invals 1 }
    }
  }
  if {![dict exists $out "" maxtr]} { ::icary::fail {LIBTABLE MAXTR} "libtable: $what has no default_max_transition" }
  # each arc's tables complete and of their index sizes
  dict for {c pd} $out {
    if {$c eq ""} continue
    dict for {p d} $pd {
      if {![dict exists $d arcs]} { dict unset out $c $p; continue }
      if {![dict exists $d maxcap]} { dict set out $c $p maxcap "" }
      foreach a [dict get $d arcs] {
        foreach k {index_1 index_2} {
          if {![dict exists $a $k]} { ::icary::fail [list LIBTABLE TABLE $c $p] "libtable: $what: $c pin $p: the arc from [dict get $a related] has no $k" }
        }
        if {![dict exists $a rise] && ![dict exists $a fall]} { ::icary::fail [list LIBTABLE TABLE $c $p] "libtable: $what: $c pin $p: the arc from [dict get $a related] has no transition values" }
        foreach k {rise fall} {
          if {![dict exists $a $k]} continue
          if {[llength [dict get $a $k]] != [llength [dict get $a index_1]] || [llength [lsort -unique [lmap r [dict get $a $k] { llength $r }]]] != 1 \
              || [llength [lindex [dict get $a $k] 0]] != [llength [dict get $a index_2]]} {
            ::icary::fail [list LIBTABLE TABLE $c $p] "libtable: $what: $c pin $p: ${k}_transition from [dict get $a related] is not [llength [dict get $a index_1]] x [llength [dict get $a index_2]]"
          }
        }
      }
    }
    if {![dict size [dict get $out $c]]} { dict unset out $c }
  }
  return $out
}
# (one table line into the arc of cell/pin/related; a values line is rows
# of numbers in quotes)
proc ::icary::libtable::_settable {var cell pin rel tab key v where} {
  upvar 1 $var out
  set arcs [expr {[dict exists $out $cell $pin arcs] ? [dict get $out $cell $pin arcs] : {}}]
  set i [lsearch -exact [lmap a $arcs { dict get $a related }] $rel]
  if {$i < 0} { lappend arcs [dict create related $rel]; set i [expr {[llength $arcs] - 1}] }
  set a [lindex $arcs $i]
  set nums {}
  if {$key eq "values"} {
    set rows [regexp -all -inline {"[^"]*"} $v]
    if {![llength $rows]} { ::icary::fail [list LIBTABLE VALUES $cell $pin] "libtable: $where: $cell pin $pin: cannot read the values \"$v\"" }
    foreach r $rows { lappend nums [lmap x [split [string trim $r {"}] ,] { _num [string trim $x] $cell $pin $where }] }
    dict set a [expr {$tab eq "rise_transition" ? "rise" : "fall"}] $nums
  } else {
    set nums [lmap x [split $v ,] { _num [string trim $x] $cell $pin $where }]
    if {[dict exists $a $key] && [dict get $a $key] ne $nums} {
      ::icary::fail [list LIBTABLE INDEX $cell $pin] "libtable: $where: $cell pin $pin: rise and fall transition of one arc have different $key"
    }
    dict set a $key $nums
  }
  lset arcs $i $a
  dict set out $cell $pin arcs $arcs
}
proc ::icary::libtable::_num {x cell pin where} {
  if {![string is double -strict $x]} { ::icary::fail [list LIBTABLE NUMBER $cell $pin] "libtable: $where: $cell pin $pin: \"$x\" is not a number" }
  return $x
}

# transition --  the worse of rise and fall transition of an arc at input
#   slew s and load c, bilinear in the table (clamped to it); a check of
#   max_capacitance written apart from loadlimit: forward, where that
#   inverts
proc ::icary::libtable::transition {tab s c} {
  set w 0.0
  foreach key {rise fall} {
    if {![dict exists $tab $key]} continue
    set w [expr {max($w, [_bilin [dict get $tab index_1] [dict get $tab index_2] [dict get $tab $key] $s $c])}]
  }
  return $w
}
proc ::icary::libtable::_bilin {x y z a b} {
  lassign [_seg $x $a] i fi
  lassign [_seg $y $b] j fj
  set r0 [expr {[lindex $z $i $j] + $fj * ([lindex $z $i [expr {min($j + 1, [llength $y] - 1)}]] - [lindex $z $i $j])}]
  set i1 [expr {min($i + 1, [llength $x] - 1)}]
  set r1 [expr {[lindex $z $i1 $j] + $fj * ([lindex $z $i1 [expr {min($j + 1, [llength $y] - 1)}]] - [lindex $z $i1 $j])}]
  return [expr {$r0 + $fi * ($r1 - $r0)}]
}
# (the segment of axis x holding v, clamped: index and fraction)
proc ::icary::libtable::_seg {x v} {
  set n [llength $x]
  if {$n < 2 || $v <= [lindex $x 0]} { return {0 0.0} }
  if {$v >= [lindex $x end]} { return [list [expr {$n - 2}] 1.0] }
  for {set i 0} {$i < $n - 1} {incr i} {
    if {$v <= [lindex $x $i+1]} {
      return [list $i [expr {($v - [lindex $x $i]) / double([lindex $x $i+1] - [lindex $x $i])}]]
    }
  }
}

# checkmax --  one output's max_capacitance against its tables and the
#   library's max_transition maxtr: the worst transition over its arcs and
#   every input slew of their tables at the stated load, and the verdict:
#   "ok" when it reaches maxtr within rel (the load is where it stops), or
#   stays within maxtr at the tables' last load (the load is that last
#   one); "past" when the stated load drives a transition above maxtr
#   (more than rel), "short" when it stops below maxtr before the last
#   load (a load wasted), "beyond" when it passes the tables' last load.
#   Result: {worst <ns> last <pF> verdict <v>}
proc ::icary::libtable::checkmax {arcs maxcap maxtr rel} {
  set last ""
  set worst 0.0
  foreach a $arcs {
    set l [lindex [dict get $a index_2] end]
    if {$last eq "" || $l < $last} { set last $l }
    foreach s [dict get $a index_1] { set worst [expr {max($worst, [transition $a $s $maxcap])}] }
  }
  if {$maxcap > $last * (1 + $rel)} { set v beyond } \
  elseif {$worst > $maxtr * (1 + $rel)} { set v past } \
  elseif {$worst < $maxtr * (1 - $rel) && $maxcap < $last * (1 - $rel)} { set v short } \
  else { set v ok }
  return [dict create worst $worst last $last verdict $v]
}
