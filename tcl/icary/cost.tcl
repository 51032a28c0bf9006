# cost.tcl -- what make test spends, and where: the cost report.
# scripts/costsh (make's SHELL under make test) logs every recipe line
#   line TARGET START END TICKS RC TOOLS
# and ::icary::tools::_run every tool it starts
#   tool TARGET NAME START END DIR LASTARG
# (times in seconds since the epoch, TICKS the line's user + system CPU in
# clock ticks).  This file reads that log and writes build/ci-cost.txt: every
# make target that ran a tool with its CPU and wall seconds and its start and
# end within the run, and a summary by area.  Pure Tcl 8.6.

namespace eval ::icary::cost {
  # area of a make target: the first pattern (string match on its path
  # relative to the project) that matches; the order matters
  variable areas {
    characterisation {build/char/* build/reports/char/* reports/kit-compare.txt}
    kitcal           {build/kitcal/* reports/kit-calibration.txt}
    abutment         {build/abutment/* build/reports/abutment/* reports/abutment.txt}
    dcop             {build/reports/retention/*.op.txt}
    retention-sizing {build/reports/retention/sizing_* build/ret/* build/gds/var_*}
    retention-faults {build/reports/retention/mut_* build/gds/ret/*}
    retention        {build/reports/retention/* reports/retention*.txt retention-table-ci}
    mismatch         {build/reports/mismatch/* build/reports/mismatch-ci.txt reports/mismatch*.txt}
    loop             {build/reports/loop/* reports/closed-loop.txt}
    banks            {build/bank/* build/gds/bank_* build/gds/canary* build/reports/bank* reports/banks*}
    block            {build/domain/* reports/block* reports/domain-* domain-gate-* domains}
    simulation       {build/sim/* build/reports/sim/* reports/sim.txt reports/headers.txt}
    drc              {build/reports/drc/*}
    lvs              {build/reports/lvs/*}
    views            {build/lef/* build/reports/views/* reports/kit-xor.txt lef/*}
    layout           {build/gds/*}
    checks           {build/reports/* reports/*}
  }
  variable tools {ngspice magic klayout netgen openroad yosys sta iverilog vvp}
  # a target that ran no tool is still listed from this much CPU (s)
  variable mincpu 1.0
}

# ::icary::cost::tck --  clock ticks a second (getconf CLK_TCK, read once).
proc ::icary::cost::tck {} {
  variable tck
  if {![info exists tck]} { set tck [exec getconf CLK_TCK] }
  return $tck
}

# ::icary::cost::childcpu --  user + system CPU seconds of the children this
#   process has waited for (Linux /proc/self/stat: cutime, cstime); 0.0
#   where /proc is not there.
proc ::icary::cost::childcpu {} {
  if {[catch {set st [::icary::readfile /proc/self/stat]}]} { return 0.0 }
  set f [split [string range $st [expr {[string last ) $st] + 2}] end]]
  return [expr {([lindex $f 13] + [lindex $f 14]) / double([tck])}]
}

# ::icary::cost::loadavg --  the load average "1min/5min/15min", or ?.
proc ::icary::cost::loadavg {} {
  if {[catch {set l [::icary::readfile /proc/loadavg]}]} { return ? }
  return [join [lrange [split $l] 0 2] /]
}

# ::icary::cost::area --  the area of a target path (relative), or "other".
proc ::icary::cost::area {target} {
  variable areas
  foreach {a pats} $areas {
    foreach p $pats {
      if {[string match $p $target]} { return $a }
    }
  }
  return other
}

# ::icary::cost::parse --
#   Read a cost log.
# Arguments:
#   text  the log's text
#   root  project root: absolute target paths under it are made relative
#   tck   clock ticks a second
# Results: dict target -> {cpu S wall S start T end T lines N rc R tools {..}
#   runs {..}} (times absolute; cpu and wall summed over the target's
#   recipe lines; tools: those named on its lines or started by its
#   scripts, sorted; runs: its tool records {tool start end dir lastarg}).
# Errors: a line that is neither a line nor a tool record, or has a field
#   that is not a number where one is expected (names the line number).
proc ::icary::cost::parse {text root {tck 100}} {
  variable tools
  set who ::icary::cost::parse
  set res [dict create]
  set n 0
  foreach l [split $text \n] {
    incr n
    if {[string trim $l] eq ""} continue
    set f [regexp -all -inline {\S+} $l]
    set kind [lindex $f 0]
    if {$kind eq "line" && [llength $f] == 7} {
      lassign $f - t s e ticks rc tl
      _numbers $n $l START $s END $e TICKS $ticks RC $rc
      set t [rel $t $root]
      set d [_get $res $t]
      dict incr d lines
      dict set d cpu [expr {[dict get $d cpu] + $ticks / double($tck)}]
      dict set d wall [expr {[dict get $d wall] + ($e - $s)}]
      if {$rc != 0} { dict set d rc $rc }
      foreach w [split $tl ,] {
        if {$w in $tools} { dict lappend d tools $w }
      }
    } elseif {$kind eq "tool" && [llength $f] >= 5} {
      lassign $f - t w s e
      _numbers $n $l START $s END $e
      set t [rel $t $root]
      set d [_get $res $t]
      dict lappend d tools $w
      dict lappend d runs [list $w $s $e [lindex $f 5] [join [lrange $f 6 end]]]
    } else {
      ::icary::fail [list COST LOG $n] "$who: line $n is not a cost record (line TARGET START END TICKS RC TOOLS, or tool TARGET NAME START END ...): $l"
    }
    if {[dict get $d start] eq "" || $s < [dict get $d start]} { dict set d start $s }
    if {[dict get $d end] eq "" || $e > [dict get $d end]} { dict set d end $e }
    dict set d tools [lsort -unique [dict get $d tools]]
    dict set res $t $d
  }
  return $res
}

# _numbers --  every field named (k v ...) of log line n is a number
proc ::icary::cost::_numbers {n l args} {
  foreach {k v} $args {
    if {![string is double -strict $v]} {
      ::icary::fail [list COST LOG $n] "::icary::cost::parse: line $n: $k \"$v\" is not a number: $l"
    }
  }
}

# ::icary::cost::rel --  path relative to root when it lies under it.
proc ::icary::cost::rel {t root} {
  set root [string trimright $root /]/
  if {[string first $root $t] == 0} { return [string range $t [string length $root] end] }
  return $t
}
proc ::icary::cost::_get {res t} {
  if {[dict exists $res $t]} { return [dict get $res $t] }
  return [dict create cpu 0.0 wall 0.0 start "" end "" lines 0 rc 0 tools {} runs {}]
}

# ::icary::cost::counts --  a target is in the report when it ran a tool
#   or used at least mincpu seconds of CPU (a script that drives a tool
#   some other way, or a long Tcl step).
proc ::icary::cost::counts {d} {
  variable mincpu
  return [expr {[llength [dict get $d tools]] || [dict get $d cpu] >= $mincpu}]
}

# ::icary::cost::byarea --
#   Sum the targets that count (counts), by area.
# Results: list of {area targets cpu wall first last}, by cpu (largest
#   first); first/last: the earliest start and latest end (absolute).
proc ::icary::cost::byarea {parsed} {
  set acc [dict create]
  dict for {t d} $parsed {
    if {![counts $d]} continue
    set a [area $t]
    if {![dict exists $acc $a]} { dict set acc $a [list 0 0.0 0.0 "" ""] }
    lassign [dict get $acc $a] n c w s e
    set s1 [dict get $d start]
    set e1 [dict get $d end]
    dict set acc $a [list [incr n] [expr {$c + [dict get $d cpu]}] [expr {$w + [dict get $d wall]}] \
        [expr {$s eq "" || $s1 < $s ? $s1 : $s}] [expr {$e eq "" || $e1 > $e ? $e1 : $e}]]
  }
  set rows {}
  dict for {a v} $acc { lappend rows [list $a {*}$v] }
  return [lsort -real -decreasing -index 2 $rows]
}

# ::icary::cost::report --
#   The cost report's text.
# Arguments:
#   parsed  ::icary::cost::parse's result
#   t0      the run's start (seconds since the epoch): start/end are relative
#   stages  optional list {stage wall cpu ...} from scripts/ci.tcl
#   head    optional comment lines (list) after the title
# Results: text: the summary by area, then every target that ran a tool,
#   by CPU (largest first).  All paths relative.
proc ::icary::cost::report {parsed t0 {stages {}} {head {}}} {
  set L [list "# build/ci-cost.txt -- what make test spent (tcl/icary/cost.tcl, from scripts/costsh's log)"]
  foreach h $head { lappend L "# $h" }
  lappend L "# cpu: user + system seconds of a target's recipe and all it ran; wall: its recipe lines' time;" \
      "# start, end: seconds from the start of make test.  Listed: the targets that ran a tool or used" \
      "# at least [format %g $::icary::cost::mincpu] s of CPU (tools - : a Tcl step)."
  if {[llength $stages]} {
    lappend L "" "# stages" [format "%-18s %9s %9s" stage wall_s cpu_s]
    foreach {st w c} $stages { lappend L [format "%-18s %9.1f %9.1f" $st $w $c] }
  }
  set rows [byarea $parsed]
  lappend L "" "# summary by area" [format "%-18s %7s %9s %9s %8s %8s" area targets cpu_s wall_s start end]
  set tc 0.0; set tw 0.0; set tn 0
  foreach r $rows {
    lassign $r a n c w s e
    lappend L [format "%-18s %7d %9.1f %9.1f %8.1f %8.1f" $a $n $c $w [expr {$s - $t0}] [expr {$e - $t0}]]
    set tc [expr {$tc + $c}]; set tw [expr {$tw + $w}]; incr tn $n
  }
  lappend L [format "%-18s %7d %9.1f %9.1f" total $tn $tc $tw]
  lappend L "" "# targets that ran a tool or used [format %g $::icary::cost::mincpu] s of CPU, by cpu" \
      [format "%9s %9s %8s %8s  %-24s %s" cpu_s wall_s start end tools target]
  set ts {}
  dict for {t d} $parsed {
    if {[counts $d]} { lappend ts [list $t [dict get $d cpu]] }
  }
  foreach p [lsort -real -decreasing -index 1 $ts] {
    set t [lindex $p 0]
    set d [dict get $parsed $t]
    lappend L [format "%9.1f %9.1f %8.1f %8.1f  %-24s %s" [dict get $d cpu] [dict get $d wall] \
        [expr {[dict get $d start] - $t0}] [expr {[dict get $d end] - $t0}] [expr {[llength [dict get $d tools]] ? [join [dict get $d tools] ,] : "-"}] $t]
  }
  return [join $L \n]\n
}

# ::icary::cost::summary --  the "# summary by area" and "# stages" lines
#   of a cost report's text (for reports/ci-times.txt).
proc ::icary::cost::summary {text} {
  set out {}
  set on 0
  foreach l [split $text \n] {
    if {$l in {"# stages" "# summary by area"}} { set on 1 }
    if {[string match "# targets*" $l]} { set on 0 }
    if {$on} { lappend out $l }
  }
  return [join $out \n]
}
