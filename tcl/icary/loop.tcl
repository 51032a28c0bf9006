# tcl/icary/loop.tcl -- closed-loop standby voltage scaling, played by a
# testbench (issue 9): a standby controller lowers KAPWR in steps until the
# first canary fails, backs off one step and holds; the core retention
# flip-flop is then checked to keep both states there, and its KAPWR current
# is compared with KAPWR at 1.8 V and at the best open-loop KAPWR.
#
# Method (settings: char/retention.tcl, loop):
# - The controller's staircase: KAPWR from vstart down by `step` V, each
#   level held ptc hold_s (ramps of ramp_s), as the DC sweep
#   does with its 5 mV steps.  Every cell runs in its own deck with the same
#   KAPWR waveform (the cells share nothing but KAPWR, which the source
#   forces, so a deck per cell is exact; ngspice lost states of bistable
#   copies that shared a deck -- retention.tcl).
# - Pass 1, the canaries: every canary of the ladders of one core cell, each
#   holding the state it is weakened for, down the whole staircase.  A
#   canary has failed at a level when its pair is no longer apart (the
#   retention sweep's criterion, separation x KAPWR) at the end of the
#   level's dwell.  The controller stops at the first level at which any
#   watched canary has failed (policy "first": every canary of both
#   ladders; policy "step1": the step-1 canaries only, for comparison) and
#   settles one step above it.
# - Pass 2, the core cell in both states (inputs 0 V, VPWR 0 V, SLEEP_B 0 V)
#   follows the controller: down the staircase to the stop level, back up
#   one step, held `settle_s` s; it must still hold both states at the end
#   (same criterion), and its KAPWR current is read there.  The transient
#   of the retention issue (store, ramp to the settled KAPWR, hold, back to
#   1.8 V, restore, read Q) confirms both states at the settled level.
# - Open loop: the best fixed KAPWR that keeps state at the worst corner is
#   the highest core retention voltage over the corners of
#   reports/retention.txt's measurement (make retention's reports); the
#   core cell's current there at each corner comes from a deck that steps
#   down to it and holds settle_s.
namespace eval ::icary::loop {}

proc ::icary::loop::config {args} { return [::icary::ret::config loop {*}$args] }

# the staircase down to vstop (inclusive) and, optionally, back up to vup
# and held: {levels} for ::icary::ret::_ptcdeck (each level held dwell_s;
# the last held settle_s is modelled by repeating it)
proc ::icary::loop::levels {vstop {vup ""}} {
  set vdd [::icary::ret::config vstart]
  set step [config step]
  if {!($vstop > 0 && $vstop <= $vdd)} {
    ::icary::fail [list LOOP LEVEL] "loop::levels: stop level $vstop V outside (0, $vdd]"
  }
  set out {}
  for {set k 0} {$vdd - $k * $step > $vstop + 1e-9} {incr k} { lappend out [::icary::ret::_g [expr {$vdd - $k * $step}]] }
  lappend out [::icary::ret::_g $vstop]
  if {$vup ne ""} {
    set reps [expr {int(round([config settle_s] / double([::icary::ret::config ptc hold_s])))}]
    for {set k 0} {$k < $reps} {incr k} { lappend out [::icary::ret::_g $vup] }
  }
  return $out
}

# the retention cells' extracted netlists: <ext>/<cell>.rc.spice
proc ::icary::loop::rc {ext cell} {
  set f [file join $ext $cell.rc.spice]
  if {![file readable $f]} {
    ::icary::fail [list LOOP RC $cell] "loop: no extraction $f (make sim)"
  }
  return [file normalize $f]
}

# one cell holding STATE with every input at 0 V down LEVELS: rows
# {kapwr separation ikap at-rest} at the end of each level
proc ::icary::loop::sweep {cell corner rc state levels dir} {
  set ci [::icary::ret::cellinfo $cell]
  file mkdir $dir
  set ports [::icary::sim::ports $rc $cell]
  lassign [::icary::ret::_ptcdeck $cell $ci $corner $rc $ports $state $dir zero $levels] text files
  set deck [file join $dir dc$state.sp]
  ::icary::writefile $deck $text
  ::icary::tools::ngspice $deck
  lassign [::icary::ret::_ptcrows [lindex $files 1] [::icary::ret::config separation] $levels] rows unsettled
  return $rows
}

# the first level (from the top) at which the pair is no longer apart, ""
# if none: what a controller reading the canary at the end of each dwell sees
proc ::icary::loop::firstfail {rows} {
  set sep [::icary::ret::config separation]
  foreach r $rows {
    lassign $r v s
    if {!($v > 1e-6 && $s >= $sep * $v)} { return $v }
  }
  return ""
}

# held at the end of the last level, and the current there
proc ::icary::loop::last {rows} {
  set sep [::icary::ret::config separation]
  lassign [lindex $rows end] v s i
  return [list [expr {$v > 1e-6 && $s >= $sep * $v}] $i]
}

# the core cell's retention voltage (max of hold1, hold0) at a corner, from
# make retention's report <retdir>/<cell>.<corner>.txt
proc ::icary::loop::vret {retdir cell corner} {
  set f [file join $retdir $cell.$corner.txt]
  if {![file readable $f]} {
    ::icary::fail [list LOOP RET $cell $corner] "loop: no retention report $f (make retention)"
  }
  set d {}
  foreach l [split [::icary::readfile $f] \n] { if {[regexp {^(\S+)\s+(.*)$} $l -> k v]} { dict set d $k $v } }
  foreach k {hold1 hold0} {
    if {![dict exists $d $k] || ![string is double -strict [dict get $d $k]]} {
      ::icary::fail [list LOOP RET $cell $corner] "loop: $f has no $k figure"
    }
  }
  return [expr {max([dict get $d hold1], [dict get $d hold0])}]
}

# ::icary::loop::run --  the closed loop of CORE at CORNER.
#   ext: directory of the extractions; retdir: make retention's reports
#   (the core's retention voltage at every corner of the config); dir: decks.
#   Result: a dict (see report).
proc ::icary::loop::run {core corner ext retdir dir} {
  ::icary::ret::corner $corner
  set dir [file normalize $dir]
  file mkdir $dir
  set t0 [clock milliseconds]
  set step [config step]
  set cans {}
  foreach c [::icary::ret::cells] {
    set x [::icary::ret::canary $c]
    if {$x ne "" && [dict get $x core] eq $core} { dict set cans $c $x }
  }
  if {![dict size $cans]} {
    ::icary::fail [list LOOP CANARY $core] "loop: $core has no canaries in cells/cells.tcl"
  }
  set res [dict create core $core corner $corner step $step]
  # pass 1: every canary down the whole staircase
  set down [levels [config bottom]]
  set fails {}
  dict for {c x} $cans {
    set rows [sweep $c $corner [rc $ext $c] [dict get $x state] $down [file join $dir p1_$c]]
    set f [firstfail $rows]
    dict set res fail_$c $f
    if {$f eq ""} {
      ::icary::fail [list LOOP CANARY $c] "loop: $corner: canary $c did not fail down to [config bottom] V"
    }
    dict set fails $c $f
  }
  # the policies: the level the controller stops at
  set vr [vret $retdir $core $corner]
  dict set res vret $vr
  set vol 0
  foreach k [dict keys [::icary::ret::config corners]] { set vol [expr {max($vol, [vret $retdir $core $k])}] }
  dict set res vopen $vol
  set stops {}
  foreach pol [config policies] {
    set watch [dict keys $cans]
    switch -- $pol {
      first  {}
      step1  { set watch [lmap c $watch {expr {[dict get $cans $c step] == 1 ? $c : [continue]}}] }
      bottom { set watch {} }
      default { ::icary::fail [list LOOP POLICY $pol] "loop: unknown policy \"$pol\"; allowed first, step1, bottom" }
    }
    set stop [config bottom]; set who "none"
    foreach c $watch {
      if {[dict get $fails $c] > $stop + 1e-9} { set stop [dict get $fails $c]; set who $c }
    }
    set settle [::icary::ret::_g [expr {$stop + $step}]]
    dict set res ${pol}_stop $stop
    dict set res ${pol}_trigger $who
    dict set res ${pol}_settle $settle
    dict set res ${pol}_margin [::icary::ret::_g [expr {$settle - $vr}]]
    # pass 2: the core cell follows the controller, both states
    set is {}
    set held 1
    foreach s {1 0} {
      set rows [sweep $core $corner [rc $ext $core] $s [levels $stop $settle] [file join $dir p2_${pol}_$s]]
      lassign [last $rows] h i
      dict set res ${pol}_held$s $h
      set held [expr {$held && $h}]
      lappend is $i
      if {$pol eq "first"} { dict set res i18_$s [lindex $rows 0 2] }
    }
    dict set res ${pol}_held $held
    dict set res ${pol}_i [::icary::ret::_g [expr {([lindex $is 0] + [lindex $is 1]) / 2.0}]]
    # the transient of the retention issue at the settled level (the
    # policies that should hold)
    if {$pol ne "bottom"} {
      set ci [::icary::ret::cellinfo $core]
      set rc [rc $ext $core]
      set ports [::icary::sim::ports $rc $core]
      set zero {}
      foreach p [dict get $ci ret hold_inputs] { dict set zero $p 0 }
      set deck [file join $dir tran_$pol.sp]
      ::icary::writefile $deck [::icary::ret::_trandeck $core $ci $corner $rc $ports [list [list 1 $settle] [list 0 $settle]] [dict create 1 $zero 0 $zero]]
      set tr [::icary::tools::ngspice $deck {q_1 q_2}]
      set vdd [::icary::ret::config vstart]
      foreach k {1 2} s {1 0} {
        set q [dict get $tr q_$k]
        dict set res ${pol}_tran$s [expr {($s ? $q > 0.8 * $vdd : $q < 0.2 * $vdd) ? 1 : 0}]
      }
    }
  }
  dict set res i18 [::icary::ret::_g [expr {([dict get $res i18_1] + [dict get $res i18_0]) / 2.0}]]
  # open loop: the core cell held at the best fixed KAPWR
  set is {}
  foreach s {1 0} {
    set rows [sweep $core $corner [rc $ext $core] $s [levels $vol $vol] [file join $dir open_$s]]
    lassign [last $rows] h i
    dict set res open_held$s $h
    lappend is $i
  }
  dict set res open_i [::icary::ret::_g [expr {([lindex $is 0] + [lindex $is 1]) / 2.0}]]
  dict set res wall_ms [expr {[clock milliseconds] - $t0}]
  return $res
}

proc ::icary::loop::report {r} {
  set s ""
  dict for {k v} $r { append s "$k $v\n" }
  return $s
}

# reports/closed-loop.txt from the per-corner reports ("key value" files)
proc ::icary::loop::summary {files} {
  set rep {}
  foreach f $files {
    set d {}
    foreach l [split [::icary::readfile $f] \n] { if {[regexp {^(\S+)\s+(.*)$} $l -> k v]} { dict set d $k $v } }
    lappend rep $d
  }
  set mv {apply {{v} { expr {[string is double -strict $v] ? [format %.0f [expr {$v * 1000}]] : "-"} }}}
  set pa {apply {{v} { expr {[string is double -strict $v] ? [format %.3f [expr {$v * 1e12}]] : "-"} }}}
  set c [::icary::ret::config loop]
  set s "# Closed-loop standby voltage scaling with the canary ladders (make loop)\n"
  append s "# Written by scripts/loop.tcl; method in tcl/icary/loop.tcl, settings in\n"
  append s "# char/retention.tcl (loop).  A testbench plays the controller: KAPWR from\n"
  append s "# [::icary::ret::config vstart] V down in [{*}$mv [dict get $c step]] mV steps, each held [::icary::ret::config ptc hold_s] s; it stops at the first\n"
  append s "# level at which a watched canary (Magic RC extraction, holding the state it is\n"
  append s "# weakened for) has lost it, backs off one step and holds [dict get $c settle_s] s.  first: every\n"
  append s "# canary of both ladders watched (the first to fail stops it); step1: only the\n"
  append s "# two step-1 canaries (for comparison); bottom: a controller that ignores the\n"
  append s "# canaries and goes to [{*}$mv [dict get $c bottom]] mV (the planted fault: the core must be lost).\n"
  append s "# core: the core cell's retention voltage at the corner (make retention); open:\n"
  append s "# the best fixed KAPWR that keeps state at the worst corner simulated (the highest\n"
  append s "# core retention voltage over tt_025C, ss_025C, ss_100C).  held: the core cell\n"
  append s "# still holds 1 / 0 at the end of the settle hold (DC) and after the transient\n"
  append s "# (store, KAPWR to the settled level [lindex [::icary::ret::config tran holds] 0] s, back, restore, Q read).  I: the core\n"
  append s "# cell's KAPWR current in retention, mean of its two states (pA); P = I x KAPWR (pW).\n"
  append s "# The first reference reports > 2x over open loop at 0.13 um (context only).\n\n"
  append s [format "%-8s %-7s %6s %-36s %6s %5s %6s %-9s %9s %9s %9s %7s %7s\n" corner policy stop trigger settle core margin held P@1.8 P@settle P@open x1.8 xopen]
  foreach d [lsort -command {apply {{a b} { string compare [dict get $a corner] [dict get $b corner] }}} $rep] {
    set vdd [::icary::ret::config vstart]
    set p18 [expr {[dict get $d i18] * $vdd}]
    set pop [expr {[dict get $d open_i] * [dict get $d vopen]}]
    foreach pol [dict get $c policies] {
      set v [dict get $d ${pol}_settle]
      set p [expr {[dict get $d ${pol}_i] * $v}]
      set held "[dict get $d ${pol}_held1]/[dict get $d ${pol}_held0]"
      if {[dict exists $d ${pol}_tran1]} { append held " [dict get $d ${pol}_tran1]/[dict get $d ${pol}_tran0]" }
      set trig [dict get $d ${pol}_trigger]
      regsub {^sky130_icary_sc_hsr__} $trig {} trig
      append s [format "%-8s %-7s %6s %-36s %6s %5s %6s %-9s %9.3f %9.4f %9.4f %7.1f %7.2f\n" [dict get $d corner] $pol \
        [{*}$mv [dict get $d ${pol}_stop]] $trig [{*}$mv $v] [{*}$mv [dict get $d vret]] [{*}$mv [dict get $d ${pol}_margin]] $held \
        [expr {$p18 * 1e12}] [expr {$p * 1e12}] [expr {$pop * 1e12}] [expr {$p18 / $p}] [expr {$pop / $p}]]
    }
  }
  append s "\n# open-loop level [{*}$mv [dict get [lindex $rep 0] vopen]] mV; x1.8, xopen: standby power at 1.8 V / open loop over the closed loop's.\n"
  return $s
}
