# dcop.tcl -- ICARY retention voltage by independent operating points: a
# second DC method, written apart from tcl/icary/retention.tcl, to check
# its figures (char/retention.tcl opcheck agree).
#
#   ::icary::dcop::config key ...            -> a value of char/retention.tcl
#   ::icary::dcop::corner name               -> {section S temp T}
#   ::icary::dcop::combo cell name           -> {state S inputs {PIN 0|1 ...}}
#   ::icary::dcop::reduce in cell out        -> out: the RC netlist, C dropped, R shorted
#   ::icary::dcop::levels top step bottom    -> KAPWR levels top, top-step, ... > bottom
#   ::icary::dcop::held state v one zero     -> 1 when the pair keeps the stored state
#   ::icary::dcop::figure cell state coarse fine -> {hold V top_held 0|1 again {..}}
#   ::icary::dcop::window cell state coarse  -> {top L bottom F} (F 0 when held at every coarse level)
#   ::icary::dcop::run cell corner rc primary dir -> result dict (see report)
#   ::icary::dcop::report res                -> "key value" text
#   ::icary::dcop::agree primary op          -> problems (empty: within opcheck agree)
#
# The method.  At each KAPWR level one operating point (`op`), started from
# the stored state by .nodeset (the storage pair at the nodeset level and 0 V,
# the init nodes of the cell's definition at their fraction of it); one
# ngspice process per deck runs every level of the deck (`alter` + `op`), and
# every op is independent: the nodeset is the stored state, not the previous
# solution.  Per state two decks: coarse, every `opcheck coarse` from vstart
# down to 0 V (exclusive), nodeset at vstart; fine, every `step` strictly
# inside the window between the lowest coarse level held and the first
# coarse level not held (or below the lowest coarse level, down to 0 V, when
# every coarse level is held), nodeset at the window's top.  Held at V: V > 0 and
# v(one) - v(zero) >= separation x V (the other way round for a stored 0).
# The figure is the lowest level from which every level above it (coarse
# above the window, fine inside) is held.
#
# Netlist: the cell's Magic RC extraction with every C dropped and every R
# shorted (the segments net.tN / net.nN are net): an operating point does
# not see the C, and the wiring R (ohms to a few hundred ohms) carry only
# leakage currents; the method thus runs on its own copy of the netlist.  An
# R between two different nets is an error (it would be a real resistor).
#
# Bench (that of the DC sweep): VGND = VNB = 0, VPB = KAPWR, VPWR = 0 V,
# SLEEP_B = 0 V, every hold input at 0 V or vstart (the primary report's
# worst combination of the state), outputs on their own nets.

namespace eval ::icary::dcop {
  variable settings [file join $::icary::root char retention.tcl]
  # floating-point slack of level and figure comparisons, in units of the
  # step they compare on (rounding of decimal levels, not a setting: every
  # limit comes from char/retention.tcl)
  variable slack 1e-6
}

# ---------------------------------------------------------------- settings

# ::icary::dcop::config --  a value of char/retention.tcl (dict path); the
# file is read once.
proc ::icary::dcop::config {args} {
  variable settings
  variable cfg
  if {![info exists cfg]} { set cfg [apply {{f} { source $f; return $retention }} $settings] }
  set r $cfg
  if {![dict exists $r {*}$args]} {
    ::icary::fail [list DCOP CONFIG {*}$args] "::icary::dcop::config: char/retention.tcl has no value for \"$args\""
  }
  return [dict get $r {*}$args]
}

# the table points' names: tt_025C, ss_n40C
proc ::icary::dcop::_pointname {section temp} {
  if {$temp < 0} { return [format %s_n%02dC $section [expr {-$temp}]] }
  return [format %s_%03dC $section $temp]
}

# ::icary::dcop::corner --  {section S temp T} of a corner of `corners` or a
# point of `table`.
proc ::icary::dcop::corner {name} {
  set cs [config corners]
  if {[dict exists $cs $name]} {
    set c [dict get $cs $name]
    return [dict create section [dict get $c section] temp [dict get $c temp]]
  }
  set names {}
  foreach s [config table sections] {
    foreach t [config table temps] {
      set n [_pointname $s $t]
      lappend names $n
      if {$n eq $name} { return [dict create section $s temp $t] }
    }
  }
  ::icary::fail [list DCOP CORNER $name] "::icary::dcop::corner: unknown corner \"$name\"; allowed: [join [dict keys $cs] {, }] and the table's [join $names {, }]"
}

# ---------------------------------------------------------------- cells

# ::icary::dcop::cellret --  the retention key of a cell's definition.
proc ::icary::dcop::cellret {cell} {
  set ci [::icary::sim::cellinfo $cell]
  if {![dict exists $ci retention]} {
    ::icary::fail [list DCOP CELL $cell] "::icary::dcop: $cell has no retention key in cells/[dict get $ci func]/definition.tcl"
  }
  return [dict get $ci retention]
}

# ::icary::dcop::combo --  parse a combination name of the primary report
# (h1_clk0_d0, h0_clk1_d1_reset_b1: the state, then every hold input of the
# cell in definition order, lower-cased, with its value 0/1).
# Results: {state S inputs {PIN value ...}} (PIN as in the definition).
proc ::icary::dcop::combo {cell name} {
  set pins [dict get [cellret $cell] hold_inputs]
  set re {^h([01])}
  foreach p $pins { append re _[string tolower $p] {([01])} }
  append re {$}
  set m [regexp -inline $re $name]
  if {![llength $m]} {
    set form h<state>[join [lmap p $pins {string cat _ [string tolower $p] <0|1>}] {}]
    ::icary::fail [list DCOP COMBO $cell $name] "::icary::dcop::combo: \"$name\" is not a combination of $cell: allowed the hold inputs [join $pins {, }] in that order, each 0 or 1 ($form)"
  }
  set inputs {}
  foreach p $pins v [lrange $m 2 end] { dict set inputs $p $v }
  return [dict create state [lindex $m 1] inputs $inputs]
}

# ---------------------------------------------------------------- netlist

# base net of a node name (a segment net.tN / net.nN is net)
proc ::icary::dcop::_base {node} {
  if {[regexp {^(.+)\.[tn][0-9]+$} $node -> b]} { return $b }
  return $node
}

# ::icary::dcop::reduce --
#   Write a copy of the RC extraction `in` with every C line dropped and
#   every R shorted: the segment names net.tN / net.nN of every node become
#   net.  Continuation lines (+) are joined to a .subckt or device line;
#   anywhere else they are an error, as are an R between two different nets,
#   an element other than X/M/R/C, and a file without .subckt cell.
# Results: out.
proc ::icary::dcop::reduce {in cell out} {
  set who ::icary::dcop::reduce
  set lines {}
  set last ""
  set n 0
  foreach line [split [::icary::readfile $in] \n] {
    incr n
    if {[string match +* $line]} {
      if {![regexp -nocase {^(\.subckt|[xm])} $last]} {
        ::icary::fail [list DCOP NETLIST CONT] "$who: $in line $n: continuation line after \"[string range $last 0 40]\" (only .subckt and device lines are joined): $line"
      }
      lset lines end "[lindex $lines end] [string trim [string range $line 1 end]]"
      continue
    }
    lappend lines $line
    set last $line
  }
  set res {}
  set found 0
  set nr 0
  set nc 0
  foreach line $lines {
    set t [string trim $line]
    if {$t eq "" || [string match {\**} $t]} { lappend res $line; continue }
    set toks [regexp -all -inline {\S+} $t]
    switch -regexp -- [string tolower [lindex $toks 0]] {
      {^\.subckt$} {
        if {[lindex $toks 1] eq $cell} { set found 1 }
        lappend res $t
      }
      {^\.ends} { lappend res $t }
      {^c} { incr nc }
      {^r} {
        if {[llength $toks] < 4} {
          ::icary::fail [list DCOP NETLIST R] "$who: $in: resistor line with fewer than two nodes and a value: $t"
        }
        lassign $toks name a b
        if {[_base $a] ne [_base $b]} {
          ::icary::fail [list DCOP NETLIST R [_base $a] [_base $b]] "$who: $in: $name joins two different nets [_base $a] and [_base $b] ($t); a real resistor cannot be shorted"
        }
        incr nr
      }
      {^[xm]} {
        set o {}
        foreach k $toks {
          lappend o [expr {[string first = $k] < 0 ? [_base $k] : $k}]
        }
        lappend res [join $o { }]
      }
      default {
        ::icary::fail [list DCOP NETLIST ELEMENT] "$who: $in: element \"[lindex $toks 0]\" is not handled (X, M, R, C only): $t"
      }
    }
  }
  if {!$found} {
    ::icary::fail [list DCOP NETLIST SUBCKT $cell] "$who: $in has no .subckt $cell"
  }
  set head "* $cell: [file tail $in] with $nc C dropped and $nr R shorted (written by tcl/icary/dcop.tcl)\n"
  ::icary::writefile $out $head[join $res \n]\n
  return $out
}

# ---------------------------------------------------------------- levels and figures

# ::icary::dcop::levels --  top, top - step, ... while above bottom.
proc ::icary::dcop::levels {top step bottom} {
  variable slack
  set out {}
  set n [expr {int(ceil(($top - $bottom) / $step))}]
  for {set k 0} {$k <= $n} {incr k} {
    set v [expr {$top - $k * $step}]
    if {$v <= $bottom + $step * $slack} break
    lappend out [format %.6g $v]
  }
  return $out
}

# ::icary::dcop::held --  1 when the pair keeps stored state at level v.
proc ::icary::dcop::held {state v one zero} {
  set sep [config separation]
  set d [expr {$state ? $one - $zero : $zero - $one}]
  return [expr {$v > 0 && $d >= $sep * $v}]
}

# rows {{v one zero} ...} -> held flags
proc ::icary::dcop::_flags {state rows} {
  lmap r $rows { held $state {*}$r }
}

# ::icary::dcop::window --  the coarse scan's window: {top L bottom F} with
# L the lowest coarse level held above the first one not held (F); L the
# lowest coarse level and F 0 V when every coarse level is held.  Not held
# at the first level (vstart): error.
proc ::icary::dcop::window {cell state rows} {
  if {![llength $rows]} {
    ::icary::fail [list DCOP EMPTY $cell] "::icary::dcop::window: $cell state $state: no coarse levels"
  }
  set f [_flags $state $rows]
  if {![lindex $f 0]} {
    lassign [lindex $rows 0] v one zero
    set d [expr {$state ? $one - $zero : $zero - $one}]
    ::icary::fail [list DCOP NOTHELD $cell $state] "::icary::dcop::window: $cell does not hold a stored $state at KAPWR = $v V (vstart): v(one) - v(zero) = [format %.4g [expr {$state ? $d : -$d}]] V, needs [expr {$state ? ">=" : "<="}] [expr {$state ? "" : "-"}]separation [config separation] x $v V"
  }
  set i [lsearch -exact $f 0]
  # held at every coarse level: the fine scan goes on below the lowest one
  # down to 0 V (never held), as the primary's sweep does
  if {$i < 0} { return [dict create top [lindex $rows end 0] bottom 0] }
  return [dict create top [lindex $rows [expr {$i - 1}] 0] bottom [lindex $rows $i 0]]
}

# ::icary::dcop::figure --
#   The figure of one state from the coarse rows (descending, from vstart)
#   and the fine rows (descending, strictly inside the coarse window).
# Results: dict hold (V), top_held (1: held at the lowest level scanned, the
#   figure is that level), again (levels held below the first failure: coarse
#   below the window, fine below the first fine failure).
proc ::icary::dcop::figure {cell state coarse fine} {
  variable slack
  set w [window $cell $state $coarse]
  set L [dict get $w top]; set F [dict get $w bottom]
  set step [config step]
  set again {}
  set i [lsearch -exact [_flags $state $coarse] 0]
  if {$i >= 0} {
    foreach r [lrange $coarse [expr {$i + 1}] end] {
      if {[held $state {*}$r]} { lappend again [lindex $r 0] }
    }
  }
  set hold $L
  set lost 0
  set prev $L
  foreach r $fine {
    set v [lindex $r 0]
    if {$v >= $prev - $step * $slack || $v <= $F + $step * $slack} {
      ::icary::fail [list DCOP FINE $cell] "::icary::dcop::figure: $cell state $state: fine level $v V is not below $prev V inside the window $F..$L V"
    }
    set prev $v
    if {[held $state {*}$r]} {
      if {$lost} { lappend again $v } else { set hold $v }
    } else {
      set lost 1
    }
  }
  return [dict create hold $hold top_held [expr {$i < 0 && !$lost}] again $again]
}

# ::icary::dcop::agree --  the op figures against the primary report's:
# both dicts hold hold1 and hold0 (V); a problem for each state whose
# figures differ by more than opcheck agree (or that is not a number).
proc ::icary::dcop::agree {primary op} {
  variable slack
  set agree [config opcheck agree]
  set step [config step]
  set bad {}
  foreach s {1 0} {
    set p [expr {[dict exists $primary hold$s] ? [dict get $primary hold$s] : ""}]
    set o [expr {[dict exists $op hold$s] ? [dict get $op hold$s] : ""}]
    if {![string is double -strict $p] || ![string is double -strict $o]} {
      lappend bad "hold$s: primary \"$p\", op \"$o\": not both numbers"
      continue
    }
    set d [expr {$o - $p}]
    if {abs($d) > $agree + $step * $slack} {
      lappend bad [format "hold%s: op %.1f mV, primary %.1f mV: %+.1f mV, allowed +-%.1f mV" $s [expr {$o * 1e3}] [expr {$p * 1e3}] [expr {$d * 1e3}] [expr {$agree * 1e3}]]
    }
  }
  return $bad
}

# ---------------------------------------------------------------- decks

proc ::icary::dcop::_g {v} { return [format %.6g $v] }

# ::icary::dcop::deck --  deck text: the bench, the nodeset of state at
# level top, and the .control loop over levels; the RESULT lines go to the
# file res (in the deck's directory, where ngspice runs), not to stdout:
# ngspice's stdout is a buffered pipe that its unbuffered stderr (the kit's
# model warnings, several per op) cuts in the middle of a line.
proc ::icary::dcop::deck {cell corner net ports inputs state top levels {res deck.res}} {
  set c [corner $corner]
  set ret [cellret $cell]
  set vstart [config vstart]
  set dc [config dc]
  set pins [dict get [::icary::sim::cellinfo $cell] pins]
  set s "* ICARY dcop: $cell at $corner, stored $state, nodeset at [_g $top] V (written by tcl/icary/dcop.tcl)\n"
  append s ".include \"[::icary::tools::models [dict get $c section] [list $net]]\"\n"
  append s ".include \"$net\"\n"
  append s ".temp [dict get $c temp]\n"
  append s ".option gmin=[dict get $dc gmin] abstol=[dict get $dc abstol] reltol=[dict get $dc reltol] itl2=[dict get $dc itl2] noinit klu\n"
  append s "VK KAPWR 0 DC [_g [lindex $levels 0]]\n"
  append s "VVPWR VPWR 0 DC 0\n"
  append s "VSLEEP_B SLEEP_B 0 DC 0\n"
  dict for {p v} $inputs { append s "V$p $p 0 DC [_g [expr {$v * $vstart}]]\n" }
  set nodes {}
  foreach p $ports {
    switch -- $p {
      VGND - VNB { lappend nodes 0 }
      VPB - KAPWR { lappend nodes KAPWR }
      VPWR - SLEEP_B { lappend nodes $p }
      default {
        if {[dict exists $inputs $p]} {
          lappend nodes $p
        } elseif {[dict exists $pins $p] && [dict get $pins $p direction] eq "output"} {
          lappend nodes $p
        } else {
          ::icary::fail [list DCOP PORT $cell $p] "::icary::dcop::deck: $cell: port $p is neither a supply, SLEEP_B, a hold input ([join [dict keys $inputs] {, }]) nor an output; the bench cannot drive it"
        }
      }
    }
  }
  foreach p [concat [dict keys $inputs] VPWR KAPWR VGND SLEEP_B] {
    if {$p ni $ports} { ::icary::fail [list DCOP PORT $cell $p] "::icary::dcop::deck: $net: .subckt $cell has no port $p (ports: $ports)" }
  }
  append s "x1 [join $nodes { }] $cell\n"
  lassign [dict get $ret nodes] one zero
  set ns [dict create $one [expr {$state ? $top : 0}] $zero [expr {$state ? 0 : $top}]]
  dict for {n f} [dict get $ret init] { dict set ns $n [expr {$f * $top}] }
  append s ".nodeset [join [lmap {n v} $ns {string cat "v(x1.$n)=" [_g $v]}] { }]\n"
  append s ".control\n"
  set k 0
  foreach v $levels {
    append s "alter VK dc = $v\nop\n"
    append s "let one = v(x1.$one)\nlet zero = v(x1.$zero)\n"
    append s "echo \"RESULT v_$k=$v one_$k=\$&one zero_$k=\$&zero\" [expr {$k ? ">>" : ">"}] $res\n"
    append s "destroy all\n"
    incr k
  }
  append s "quit\n.endc\n.end\n"
  return $s
}

# ::icary::dcop::_deckrun --  write and run one deck (its RESULT lines in
# <deck>.res); rows {v one zero}, ngspice's warnings and fallbacks.
proc ::icary::dcop::_deckrun {cell file text levels} {
  set res [file rootname $file].res
  file delete -force $res
  ::icary::writefile $file $text
  ::icary::tools::ngspice $file
  set got {}
  if {[file isfile $res]} {
    foreach line [split [::icary::readfile $res] \n] {
      if {![regexp {^RESULT\s+(.*)$} $line -> rest]} continue
      foreach pair [regexp -all -inline {\S+} $rest] {
        if {[regexp {^([^=]+)=(.*)$} $pair -> k v]} { dict set got $k $v }
      }
    }
  }
  set rows {}
  set k 0
  foreach v $levels {
    set r [list $v]
    foreach n {one zero} {
      if {![dict exists $got ${n}_$k] || ![string is double -strict [dict get $got ${n}_$k]]} {
        ::icary::fail [list DCOP NGSPICE $cell] "::icary::dcop: $cell: no operating point at KAPWR = $v V in $file (level $k: no numeric $n in $res; see [file rootname $file].log)"
      }
      lappend r [dict get $got ${n}_$k]
    }
    lappend rows $r
    incr k
  }
  set log [::icary::readfile [file rootname $file].log]
  # ngspice's fallbacks when the plain Newton iteration from the nodeset
  # fails (gmin / source stepping, then a transient op): counted per deck
  # (the log interleaves stdout and stderr, so they cannot be told per level)
  set wl [regexp -all -inline -line -nocase {^.*warning.*$} $log]
  set warn [llength $wl]
  set kinds [lsort -unique [lmap l $wl { regsub -all {[-+]?\m[0-9][0-9.eE+-]*} [regsub -nocase {^\s*warning:\s*} $l {}] # }]]
  set fb [regexp -all -line -nocase {^.*(starting .*stepping|transient op started).*$} $log]
  return [dict create rows $rows warnings $warn kinds $kinds fallbacks $fb]
}

# ::icary::dcop::primary --  "key value" lines of a report.
proc ::icary::dcop::primary {path} {
  if {![file isfile $path]} {
    ::icary::fail [list DCOP PRIMARY] "::icary::dcop::primary: no primary report $path (make retention)"
  }
  set d {}
  foreach line [split [::icary::readfile $path] \n] {
    if {[regexp {^([A-Za-z_]\w*) (.*)$} $line -> k v]} { dict set d $k $v }
  }
  return $d
}

# ::icary::dcop::run --
#   Both states of one cell at one corner, each at the worst combination of
#   the primary report; decks, reduced netlist and logs in dir.
# Results: dict method cell corner hold1 hold0 combo1 combo0 ops top_held1
#   top_held0 again1 again0 warnings (ngspice warning lines) warning_kinds
#   (their distinct texts, numbers as #) fallbacks (ngspice's "Starting ...
#   stepping" / "Transient op started" notes: ops whose Newton iteration from
#   the nodeset failed) wall_ms.
proc ::icary::dcop::run {cell corner rc primary dir} {
  set t0 [clock milliseconds]
  set rc [file normalize $rc]
  file mkdir $dir
  set dir [file normalize $dir]
  corner $corner
  set p [primary $primary]
  set net [reduce $rc $cell [file join $dir $cell.dc.spice]]
  set ports [::icary::sim::ports $net $cell]
  set vstart [config vstart]
  set coarse [config opcheck coarse]
  set step [config step]
  set res [dict create method op cell $cell corner $corner]
  set ops 0
  set warn 0
  set fall 0
  set kinds {}
  foreach s {1 0} {
    if {![dict exists $p worst$s]} {
      ::icary::fail [list DCOP PRIMARY worst$s] "::icary::dcop::run: $cell $corner: the primary report $primary has no worst$s"
    }
    set name [dict get $p worst$s]
    set cb [combo $cell $name]
    if {[dict get $cb state] != $s} {
      ::icary::fail [list DCOP COMBO $cell $name] "::icary::dcop::run: $cell $corner: worst$s of $primary is $name, a combination of state [dict get $cb state]"
    }
    set inputs [dict get $cb inputs]
    # one deck (coarse or fine): its rows, its counts added to the run's
    set one {{tag top lv} {
      upvar 1 cell cell corner corner net net ports ports inputs inputs s s dir dir ops ops warn warn fall fall kinds kinds
      set r [::icary::dcop::_deckrun $cell [file join $dir h${s}_$tag.sp] [::icary::dcop::deck $cell $corner $net $ports $inputs $s $top $lv h${s}_$tag.res] $lv]
      incr ops [llength $lv]
      incr warn [dict get $r warnings]
      incr fall [dict get $r fallbacks]
      set kinds [lsort -unique [concat $kinds [dict get $r kinds]]]
      return [dict get $r rows]
    }}
    set crows [apply $one coarse $vstart [levels $vstart $coarse 0]]
    set w [window $cell $s $crows]
    set frows {}
    set top [dict get $w top]
    set lv [lrange [levels $top $step [dict get $w bottom]] 1 end]
    if {[llength $lv]} { set frows [apply $one fine $top $lv] }
    set f [figure $cell $s $crows $frows]
    dict set res hold$s [_g [dict get $f hold]]
    dict set res combo$s $name
    dict set res top_held$s [dict get $f top_held]
    dict set res again$s [expr {[llength [dict get $f again]] ? [join [dict get $f again] ,] : "none"}]
    set t "v one zero held\n"
    foreach row [concat $crows $frows] { append t "[join $row { }] [held $s {*}$row]\n" }
    ::icary::writefile [file join $dir h$s.txt] $t
  }
  dict set res ops $ops
  dict set res warnings $warn
  dict set res warning_kinds [expr {[llength $kinds] ? [join $kinds { | }] : "none"}]
  dict set res fallbacks $fall
  dict set res wall_ms [expr {[clock milliseconds] - $t0}]
  return $res
}

# ::icary::dcop::report --  the report text: "key value" lines.
proc ::icary::dcop::report {res} {
  set t ""
  foreach k {method cell corner hold1 hold0 combo1 combo0 ops top_held1 top_held0 again1 again0 warnings warning_kinds fallbacks wall_ms} {
    append t "$k [dict get $res $k]\n"
  }
  return $t
}
