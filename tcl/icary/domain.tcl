# domain.tcl -- make domain: a combinational design behind our headers.
# The computations of scripts/domain.tcl, kept free of tools so that
# tests/domain.test can call each one on made-up inputs.
#
#   ::icary::domain::params given            -> the checked command parameters
#   ::icary::domain::ports portlist          -> {{dir name msb lsb} ...} (yosys portlist)
#   ::icary::domain::bits port               -> the port's bit names (a[3] ... or a)
#   ::icary::domain::headerron text corner   -> {cell {w um ron ohm} ...} (reports/headers.txt)
#   ::icary::domain::headers p               -> the header choice for a current and drop
#   ::icary::domain::plan p                  -> rows, sites, core and die of the floorplan
#   ::icary::domain::tree p                  -> always-on buffers for one control net
#   ::icary::domain::libcell text cell       -> {area a pins {pin {cap c maxcap m}}} (Liberty)
#   ::icary::domain::libtrans text cell pin  -> an output's transition tables (Liberty)
#   (the load where a transition reaches a limit: ::icary::libtable::loadlimit)
#   ::icary::domain::wrapper d               -> the wrapper Verilog
#   ::icary::domain::keepsdc d               -> the design's SDC lines (nets kept whole)
#   ::icary::domain::banks banks caps        -> the canary banks' instances, ports, loads (MONITOR=banks)
#   ::icary::domain::clocks netlist          -> {net count ...} the flip-flops' clock nets
#   ::icary::domain::refsdc text period name -> ORFS's SDC of a reference design at PERIOD
#
# The numbers every computation uses come from spec/signoff.tcl (domain,
# block); none is written here.

namespace eval ::icary::domain {
  variable lib sky130_icary_sc_hsr
  # our header sizes and always-on buffers, smallest first
  variable headercells {hvthdr_4 hvthdr_8 hvthdr_16}
  variable buffercells {bufkapwr_2 bufkapwr_4 bufkapwr_8}
  # the parameters of an always-on buffer tree (tree, instances)
  variable treeparams {
    bufs   {type list required 1 desc "always-on buffers: cell -> {in maxcap}"}
    fanout {type int required 1 min 1 desc "largest fan-out"}
    wire   {type double required 1 min 0 desc "wire pF per load"}
  }
}

proc ::icary::domain::spec {} {
  if {[info commands ::icary::spec::signoff] eq ""} {
    source [file join $::icary::root tcl icary spec.tcl]
  }
  return [::icary::spec::signoff]
}

# params --  the parameters of make domain, checked: VERILOG (files), TOP,
# PERIOD (ns), CLAMP1 (outputs clamped to 1), UTIL (%).  An empty PERIOD or
# UTIL takes the spec's default.
proc ::icary::domain::params {given} {
  set s [spec]
  set d [dict get $s domain]
  variable flopmap
  foreach k {PERIOD UTIL RETENTION MONITOR} def [list [dict get $s block period] [dict get $d util] default none] {
    if {[dict exists $given $k] && [string trim [dict get $given $k]] eq ""} { dict set given $k $def }
  }
  set p [::icary::checkparams "make domain" [dict create \
      VERILOG {type list required 1 desc "the design's Verilog files"} \
      TOP     {type name required 1 desc "the design's top module"} \
      PERIOD  [dict create type double default [dict get $s block period] min [dict get $d period_min] max [dict get $d period_max] desc "clock period, ns"] \
      CLAMP1  {type list default {} desc "outputs clamped to 1 in standby"} \
      CLOCK   {type list default {} desc "the clock port of a design with flip-flops"} \
      RETENTION [dict create type enum values [dict keys $flopmap] default default desc "the retention flip-flops"] \
      MONITOR {type enum values {none banks} default none desc "the domain's retention monitor: none, or the canary banks"} \
      RESET   {type list default {} desc "the reset port the gate-level simulation drives, where the design has several"} \
      LOAD    {type list default {} desc "output loads, pF: a number for every output, port=pF or bit=pF for one"} \
      UTIL    [dict create type double default [dict get $d util] min [dict get $d util_min] max [dict get $d util_max] desc "core utilisation, %"]] $given]
  if {[llength [dict get $p CLOCK]] > 1} {
    ::icary::fail {DOMAIN CLOCK} "make domain: CLOCK=\"[dict get $p CLOCK]\" names more than one port; give the one clock port"
  }
  if {![llength [dict get $p VERILOG]]} {
    ::icary::fail {DOMAIN VERILOG} "make domain: VERILOG is empty; give the design's Verilog files (VERILOG=\"a.v b.v\")"
  }
  foreach f [dict get $p VERILOG] {
    if {![file isfile $f] || ![file readable $f]} {
      ::icary::fail [list DOMAIN FILE $f] "make domain: VERILOG file $f is missing or unreadable"
    }
  }
  return $p
}

# outloads --  LOAD (make domain): each output bit's load in pF.  Items: a
# number (every output not named), <port>=<pF> (every bit of an output
# port), <bit>=<pF> (one bit, as y[2]); the rest take def (the spec's
# block load).  A load outside 0..load_max (spec/signoff.tcl domain), a
# name that is no output port or bit, a bit given twice, a second bare
# number: errors naming the item and the range.
#   text  LOAD; ports {{dir name msb lsb} ...}; def pF; max pF
# Result: {bit pF ...} for every output bit, msb first, ports in order
proc ::icary::domain::outloads {text ports def max} {
  set outs {}
  set byport [dict create]
  foreach q $ports {
    if {[lindex $q 0] ne "output"} continue
    dict set byport [lindex $q 1] [bits $q]
    lappend outs {*}[bits $q]
  }
  set all ""
  set given [dict create]
  foreach item $text {
    if {[regexp {^([^=]+)=(.*)$} $item -> n v]} {
      if {[dict exists $byport $n]} { set bb [dict get $byport $n] } elseif {$n in $outs} { set bb [list $n] } else {
        ::icary::fail [list DOMAIN LOAD $n] "make domain: LOAD names $n, which is no output port or bit of the design (its outputs: [join [dict keys $byport] { }])"
      }
    } else {
      if {$all ne ""} { ::icary::fail {DOMAIN LOAD} "make domain: LOAD gives two loads for every output ($all and $item); give one number, and <port>=<pF> for the others" }
      set n *; set v $item; set bb {}
    }
    if {![string is double -strict $v] || $v < 0 || $v > $max} {
      ::icary::fail [list DOMAIN LOAD $n] "make domain: LOAD $item: the load must be a number of pF from 0 to $max (spec/signoff.tcl domain load_max)"
    }
    if {$n eq "*"} { set all $v; continue }
    foreach b $bb {
      if {[dict exists $given $b]} { ::icary::fail [list DOMAIN LOAD $b] "make domain: LOAD gives output $b twice ($item)" }
      dict set given $b $v
    }
  }
  if {$all eq ""} { set all $def }
  set out {}
  foreach b $outs { lappend out $b [expr {[dict exists $given $b] ? [dict get $given $b] : $all}] }
  return $out
}

# ports --  the top module's ports from yosys `portlist` ("input [31:0] a").
# An inout port is an error (a domain boundary has directions).
proc ::icary::domain::ports {text} {
  set out {}
  set top ""
  foreach l [split $text \n] {
    set l [string trim $l]
    if {$l eq ""} continue
    if {[regexp {^module\s+(\S+)$} $l -> top]} continue
    if {![regexp {^(input|output|inout)\s+\[(-?\d+):(-?\d+)\]\s+(\S+)$} $l -> dir msb lsb name]} {
      ::icary::fail {DOMAIN PORTLIST} "domain: cannot read the port line \"$l\""
    }
    if {$dir eq "inout"} {
      ::icary::fail [list DOMAIN INOUT $name] "make domain: port $name is inout; a domain's ports must be inputs or outputs"
    }
    if {$name in {sleep sleep_b KAPWR VPWR VGND VPB VNB}} {
      ::icary::fail [list DOMAIN PORTNAME $name] "make domain: port $name of $top clashes with a port or supply the domain adds (sleep, sleep_b, KAPWR, VPWR, VGND, VPB, VNB)"
    }
    lappend out [list $dir $name $msb $lsb]
  }
  if {![llength $out]} { ::icary::fail {DOMAIN PORTLIST} "domain: the port list is empty" }
  return $out
}

# bits --  a port's bit names, msb first; a one-bit port [0:0] is scalar
proc ::icary::domain::bits {p} {
  lassign $p dir name msb lsb
  if {$msb == 0 && $lsb == 0} { return [list $name] }
  set step [expr {$msb >= $lsb ? -1 : 1}]
  set out {}
  for {set i $msb} {1} {incr i $step} {
    lappend out "$name\[$i\]"
    if {$i == $lsb} break
  }
  return $out
}

# the instance-name form of a bit: sum[3] -> sum_3
proc ::icary::domain::_id {bit} { string map {[ _ ] {}} $bit }

# headerron --  each header's pfet width and on-resistance at a corner, read
# from reports/headers.txt (make sim): {cell {w um ron ohm} ...}
proc ::icary::domain::headerron {text corner} {
  variable lib
  set out {}
  foreach l [split $text \n] {
    if {![string match "${lib}__hvthdr_*" $l]} continue
    if {![regexp {^(\S+)\s+(\S+)\s+(\S+)\s+([0-9.]+)\s+(k?)Ω} $l -> cell w c ron unit]} {
      ::icary::fail {DOMAIN HEADERS} "domain: cannot read the header line \"$l\" of reports/headers.txt"
    }
    if {$c ne $corner} continue
    set ron [expr {$unit eq "k" ? $ron * 1000.0 : double($ron)}]
    dict set out [string range $cell [string length ${lib}__] end] [dict create w $w ron $ron]
  }
  variable headercells
  foreach h $headercells {
    if {![dict exists $out $h]} { ::icary::fail [list DOMAIN HEADERS $h] "domain: reports/headers.txt has no $h at $corner" }
  }
  return $out
}

# headers --  the headers for a switching current: their conductances
# (1/Ron) add up to at least current / drop.  As many of the largest as fit
# under the need, then the smaller headers of least total width that cover
# the rest (_cover: less width, less off-state leakage); one at least.
#   current A, drop V, ron {cell {w ron} ...}
# Result: g_needed (S), w_needed (um of the largest header's Ron x W),
# cells (list), g_placed, w_placed, r_placed (ohm), drop_placed (V)
proc ::icary::domain::headers {p} {
  variable headercells
  set p [::icary::checkparams "domain headers" {
    current {type double required 1 min 0 desc "switching current, A"}
    drop    {type double required 1 min 1e-6 desc "drop target, V"}
    ron     {type list required 1 desc "header -> {w ron}"}
  } $p]
  dict with p {}
  set big [lindex $headercells end]
  set g [expr {$current / $drop}]
  set gbig [expr {1.0 / [dict get $ron $big ron]}]
  set n [expr {int(floor($g / $gbig + 1e-9))}]
  set cells [lrepeat $n $big]
  set rest [expr {$g - $n * $gbig}]
  if {$rest > 1e-12 || $n == 0} { lappend cells {*}[_cover $rest $ron] }
  set gp 0.0; set wp 0.0
  foreach h $cells {
    set gp [expr {$gp + 1.0 / [dict get $ron $h ron]}]
    set wp [expr {$wp + [dict get $ron $h w]}]
  }
  set wneed [expr {$g * [dict get $ron $big ron] * [dict get $ron $big w]}]
  return [dict create g_needed $g w_needed $wneed cells $cells g_placed $gp w_placed $wp \
      r_placed [expr {1.0 / $gp}] drop_placed [expr {$current / $gp}]]
}

# _cover --  the headers of least total width whose conductances add up to
# at least g (S): every count of each header up to what the largest alone
# covers; a tie in width goes to fewer cells, then to the larger cells.
# The largest header alone covers any rest, so the cover is never wider
# than it; smaller headers carry a slightly lower Ron x W
# (reports/headers.txt), so two of them can beat one larger one.
proc ::icary::domain::_cover {g ron} {
  variable headercells
  set big [lindex $headercells end]
  set best [list $big]
  set bw [dict get $ron $big w]
  # counts of every header but the largest, each up to covering g alone
  set small [lrange $headercells 0 end-1]
  set ranges {}
  foreach h $small {
    set gh [expr {1.0 / [dict get $ron $h ron]}]
    lappend ranges [expr {max(1, int(ceil($g / $gh - 1e-9)))}]
  }
  set combos {{}}
  foreach h $small r $ranges {
    set next {}
    foreach c $combos { for {set k 0} {$k <= $r} {incr k} { lappend next [concat $c [list $k]] } }
    set combos $next
  }
  foreach c $combos {
    set gc 0.0; set wc 0.0; set cells {}
    foreach h $small k $c {
      set gc [expr {$gc + $k / [dict get $ron $h ron]}]
      set wc [expr {$wc + $k * [dict get $ron $h w]}]
      for {set i 0} {$i < $k} {incr i} { set cells [linsert $cells 0 $h] }
    }
    if {![llength $cells] || $gc < $g * (1 - 1e-12)} continue
    # least width; then fewer cells; then larger cells (the list is sorted
    # largest first, so a lexically greater list of larger names wins)
    if {$wc < $bw - 1e-9 || (abs($wc - $bw) <= 1e-9 && [llength $cells] < [llength $best])} {
      set best $cells; set bw $wc
    }
  }
  return [lsort -command [list ::icary::domain::_bysize $ron] $best]
}
proc ::icary::domain::_bysize {ron a b} {
  set wa [dict get $ron $a w]; set wb [dict get $ron $b w]
  expr {$wa > $wb ? -1 : ($wa < $wb ? 1 : 0)}
}

# plan --  the floorplan: the core holds the design's cells at util % plus
# the locked cells (taps, headers, always-on cells); near square: its width
# the whole number of tap columns nearest the square's side (offset, then
# pitch, then the offset's double at the right end: every site within half
# a pitch of a tap), its rows as many as the area needs.  The locked cells
# then go into the slots between taps (::icary::domain::pack, the one
# packing block/tapcell_psw.tcl places by): where one fits nowhere, or
# they fill more than fill of the slots' width, the core grows (a column
# while it is no wider than tall, else a row) until they fit within it.
#   area (um2 of the design's cells), fixed (um2 of the locked cells),
#   util (%), site, row (um), offset, pitch (sites), max (um, the largest
#   core side), mx, my (die margins, um); locked: the locked cells, each
#   {master width_um h|o} (h: a header, spread over the rows) or a bare
#   width; fill: the largest share of the slots' width they may take;
#   bandw, bandrows: a band of macros (the canary banks) across the core's
#   bottom rows, reaching bandw sites from its left edge: the core is at
#   least bandw sites wide, and the band's rows come on top of those the
#   cells need (no cell and no tap goes there but in the first column, left
#   of the band); minw, minh: the least core the power grid's straps need
# Result: rows sites columns core {w h} die {w h} core_area die_area
# (ORFS's "x0 y0 x1 y1" strings), taps (one a column a row, two a band
# row), slots (::icary::domain::pack, rows counted from the core's bottom
# row, the band's among them), fill (the share taken), grown (columns and
# rows added for the locked cells)
proc ::icary::domain::plan {p} {
  set p [::icary::checkparams "domain plan" {
    area   {type double required 1 min 0 desc "design cell area, um2"}
    fixed  {type double required 1 min 0 desc "locked cell area, um2"}
    util   {type double required 1 min 1 max 100 desc "utilisation, %"}
    site   {type double required 1 min 0.01 desc "site width, um"}
    row    {type double required 1 min 0.01 desc "row height, um"}
    offset {type int required 1 min 1 desc "first tap column, sites"}
    pitch  {type int required 1 min 2 desc "tap column pitch, sites"}
    max    {type double required 1 min 1 desc "largest core side, um"}
    mx     {type double required 1 min 0 desc "die margin left and right, um"}
    my     {type double required 1 min 0 desc "die margin top and bottom, um"}
    tapw   {type double default 0.48 min 0 desc "tap width, um"}
    locked {type list default {} desc "the locked cells: {master width h|o} or a width, um"}
    fill   {type double default 1.0 min 0.01 max 1.0 desc "largest share of the slots' width the locked cells take"}
    bandw  {type int default 0 min 0 desc "the macro band's right edge, sites from the core's left edge"}
    bandrows {type int default 0 min 0 desc "rows the macro band takes at the core's bottom"}
    minw   {type double default 0 min 0 desc "the least core width, um"}
    minh   {type double default 0 min 0 desc "the least core height, um"}
  } $p]
  dict with p {}
  set need [expr {$area * 100.0 / $util + $fixed}]
  set side [expr {sqrt($need)}]
  set cells [lmap c $locked { expr {[llength $c] == 1 ? [list "" $c o] : $c} }]
  set wide [expr {$pitch * $site - $tapw}]
  set narrow [expr {2 * $offset * $site - $tapw}]
  foreach c $cells {
    lassign $c m x
    if {$x > $wide + 1e-9} {
      ::icary::fail {DOMAIN SLOT} [format "make domain: a locked cell%s %.2f um wide does not fit a %.2f um slot between taps %d sites apart" [expr {$m ne "" ? " ($m)" : ""}] $x $wide $pitch]
    }
  }
  # columns: width = offset + (k-1) pitch + 2 offset sites
  set k 1
  while {abs(($offset * 3 + $k * $pitch) * $site - $side) < abs(($offset * 3 + ($k - 1) * $pitch) * $site - $side)} { incr k }
  if {[llength $cells] && $k < 2} { set k 2 }
  # the macro band (the canary banks, bottom left) fits across the core,
  # and the core is as wide and tall as the power grid needs
  while {$offset * 3 + ($k - 1) * $pitch < $bandw || ($offset * 3 + ($k - 1) * $pitch) * $site < $minw - 1e-9} { incr k }
  # rows: those the area and the power grid need (base), or more where the
  # locked cells need them (rmin)
  set rgrid [expr {max(0, int(ceil($minh / $row - 1e-9)) - $bandrows)}]
  set rmin 0
  set k0 $k
  while 1 {
    set sites [expr {$offset * 3 + ($k - 1) * $pitch}]
    set w [expr {$sites * $site}]
    set base [expr {max(2, $rgrid, int(ceil($need / ($w * $row) - 1e-9)))}]
    set rows [expr {max($base, $rmin)}]
    set h [expr {($rows + $bandrows) * $row}]
    if {$w > $max + 1e-9 || $h > $max + 1e-9} {
      if {$k == $k0 && $rows == $base} {
        ::icary::fail {DOMAIN TOOLARGE} [format "make domain: the design is too large: its core needs %.0f um2 (%.0f um2 of cells at %g %% and %.0f um2 of locked cells), %.1f x %.1f um; the largest core side allowed is %g um (spec/signoff.tcl domain max_core_um)" $need $area $util $fixed $w $h $max]
      }
      ::icary::fail {DOMAIN SLOTS} [format "make domain: the %d locked cells (%.1f um of them) fit the slots between taps within %g %% of their width on no core up to %g um a side (spec/signoff.tcl domain max_core_um, slot_fill_max): the last tried, %d columns x %d rows, %s" \
          [llength $cells] [::tcl::mathop::+ 0.0 {*}[lmap c $cells { lindex $c 1 }]] [expr {100.0 * $fill}] $max $k $rows $why]
    }
    set pk [pack $cells $rows $k $wide $narrow]
    if {[dict get $pk ok] && [dict get $pk fill] <= $fill + 1e-9} break
    set why [expr {[dict get $pk ok] ? [format "filled %.1f %%" [expr {100.0 * [dict get $pk fill]}]] : [dict get $pk why]}]
    if {$w <= $rows * $row} { incr k } else { set rmin [expr {$rows + 1}] }
  }
  # the band's rows on top of those: they keep no slot and no tap but the
  # first column's, left of the banks (block/tapcell_psw.tcl)
  set slots [lmap s [dict get $pk slots] { lreplace $s 0 0 [expr {[lindex $s 0] + $bandrows}] }]
  set grown [list [expr {$k - $k0}] [expr {$rows - $base}]]
  set rows [expr {$rows + $bandrows}]
  # taps: one a column a row, the band's rows two each (the first column's
  # and the one beside it that the banks abut)
  set taps [expr {$rows * $k - $bandrows * ($k - 2)}]
  set cw [format %.2f $w]; set ch [format %.2f $h]
  set dw [format %.2f [expr {$w + 2 * $mx}]]; set dh [format %.2f [expr {$h + 2 * $my}]]
  return [dict create rows $rows sites $sites columns $k core [list $cw $ch] die [list $dw $dh] \
      core_area [format "%.2f %.2f %.2f %.2f" $mx $my [expr {$mx + $w}] [expr {$my + $h}]] \
      die_area "0 0 $dw $dh" need $need taps $taps slots $slots fill [dict get $pk fill] grown $grown]
}

# pack --  the locked cells in the slots between taps of R rows and k tap
# columns (each row: k-1 slots wide um, then one narrow um at the row's
# right end), widest first: each from its own start (a header i of N: the
# first slot of row floor((i + 1/2) R / N); the others, by width then
# master: spread evenly over the slots column by column), into the first
# slot from there with room, wrapping.  block/
# tapcell_psw.tcl places the instances by the result.
# Result: ok 1 slots {{row col master ...} ...} (the slots that hold a
# cell, in the order filled) fill (their width over the slots'), or ok 0
# why "<master> <w> um fits in no slot of <n>"
proc ::icary::domain::pack {cells R k wide narrow} {
  set S [expr {$R * $k}]
  set free {}
  set cont {}
  for {set r 0} {$r < $R} {incr r} {
    for {set j 0} {$j < $k} {incr j} { lappend free [expr {$j < $k - 1 ? $wide : $narrow}]; lappend cont {} }
  }
  set cap [::tcl::mathop::+ 0.0 {*}$free]
  # each cell with the slot its search starts from: header i of N the
  # first slot of row floor((i + 1/2) R / N), the others (widest first, by
  # master) spread over the slots column by column
  set hs {}; set os {}
  foreach c $cells { if {[lindex $c 2] eq "h"} { lappend hs $c } else { lappend os $c } }
  set os [lsort -real -decreasing -index 1 [lsort -index 0 $os]]
  set order {}
  for {set j 0} {$j < $k} {incr j} { for {set r 0} {$r < $R} {incr r} { lappend order [expr {$r * $k + $j}] } }
  set todo {}
  set N [llength $hs]
  set i 0
  foreach c $hs { lappend todo [list $c [expr {int(floor(($i + 0.5) * $R / $N)) * $k}]]; incr i }
  set M [llength $os]
  set i 0
  foreach c $os { lappend todo [list $c [lindex $order [expr {($i * $S) / max($M, 1)}]]]; incr i }
  # placed widest first, whatever their kind (a header first into a slot
  # left a flip-flop no room: issue 48); equal widths in the order above
  # (lsort is stable)
  set todo [lsort -real -decreasing -index {0 1} $todo]
  set used 0.0
  set filled {}
  foreach tc $todo {
    lassign $tc c s0
    lassign $c m x
    set done 0
    for {set q 0} {$q < $S} {incr q} {
      set s [expr {($s0 + $q) % $S}]
      if {$x <= [lindex $free $s] + 1e-9} {
        lset free $s [expr {[lindex $free $s] - $x}]
        lset cont $s [concat [lindex $cont $s] [list $m]]
        if {$s ni $filled} { lappend filled $s }
        set used [expr {$used + $x}]
        set done 1
        break
      }
    }
    if {!$done} { return [dict create ok 0 why [format "%s %.2f um fits in no slot of %d" [expr {$m ne "" ? $m : "a cell"}] $x $S]] }
  }
  set slots [lmap s $filled { list [expr {$s / $k}] [expr {$s % $k}] {*}[lindex $cont $s] }]
  return [dict create ok 1 slots $slots fill [expr {$cap > 0 ? $used / $cap : 0.0}]]
}

# tree --  the always-on buffers driving one control net from a block port:
# one buffer when the loads fit one (at most fanout loads, their pin and
# wire capacitance within its max_capacitance), else the loads split into
# equal groups, each with its own buffer, and those buffers' inputs are the
# loads of the level above (a tree).  Each buffer is the smallest that
# drives its loads.
#   base   net name (sleep_hdr); inst: instance name (u_aon_hdr)
#   port   the block port the tree hangs from
#   loads  {{inst pin cap_pF} ...}
#   bufs   {cell {in cap_pF maxcap pF} ...} smallest first; maxcap: the load
#          it may drive (scripts/domain.tcl: its max_capacitance, or less
#          where its transition would pass the SDC's max_transition)
#   fanout the largest fan-out; wire: pF of wire per load
# Result: {{cell name in out loads} ...}, the root's in = port
proc ::icary::domain::tree {p} {
  variable treeparams
  set p [::icary::checkparams "domain tree" [dict merge {
    base   {type name required 1 desc "net name"}
    inst   {type name required 1 desc "instance name"}
    port   {type name required 1 desc "block port"}
    loads  {type list required 1 desc "{inst pin cap} ..."}
  } $treeparams] $p]
  dict with p {}
  if {![llength $loads]} { return {} }
  set out [_tree $base $inst $loads $bufs $fanout $wire]
  # the root's input is the port
  lset out end 2 $port
  return $out
}
proc ::icary::domain::_fits {loads bufs fanout wire} {
  if {[llength $loads] > $fanout} { return "" }
  set c 0.0
  foreach l $loads { set c [expr {$c + [lindex $l 2] + $wire}] }
  dict for {b v} $bufs {
    if {[dict get $v maxcap] >= $c} { return $b }
  }
  return ""
}
proc ::icary::domain::_tree {base inst loads bufs fanout wire} {
  set b [_fits $loads $bufs $fanout $wire]
  if {$b ne ""} { return [list [list $b $inst "" $base $loads]] }
  if {[llength $loads] == 1} {
    ::icary::fail {DOMAIN TREE} "domain: no always-on buffer drives the load [lindex $loads 0] (the largest load a buffer may drive: [dict get [lindex $bufs end] maxcap] pF)"
  }
  # groups: enough for the fan-out and for the largest buffer's capacitance
  set big [lindex [dict keys $bufs] end]
  set c 0.0
  foreach l $loads { set c [expr {$c + [lindex $l 2] + $wire}] }
  set k [expr {max(int(ceil([llength $loads] / double($fanout))), int(ceil($c / [dict get $bufs $big maxcap])), 2)}]
  set n [llength $loads]
  set out {}
  set upper {}
  for {set i 0} {$i < $k} {incr i} {
    set g [lrange $loads [expr {($i * $n) / $k}] [expr {(($i + 1) * $n) / $k - 1}]]
    set sub [_tree ${base}_$i ${inst}_$i $g $bufs $fanout $wire]
    set root [lindex $sub end]
    lappend upper [list [lindex $root 1] A [dict get $bufs [lindex $root 0] in]]
    lappend out {*}$sub
  }
  set top [_tree ${base}_r ${inst}_r $upper $bufs $fanout $wire]
  # each group root's input is the net of the upper buffer that drives it
  set drv [dict create]
  foreach t $top {
    foreach l [lindex $t 4] { dict set drv [lindex $l 0] [lindex $t 3] }
  }
  set out [lmap t $out {
    expr {[dict exists $drv [lindex $t 1]] ? [lreplace $t 2 2 [dict get $drv [lindex $t 1]]] : $t}
  }]
  # the upper tree's root last (its input is set by the caller)
  return [concat $out $top]
}

# libtrans --  from a Liberty text: the output transition tables of one
# output pin of a cell (its first timing group): {index_1 {slews ns}
# index_2 {loads pF} rise {{row} ...} fall {{row} ...}}; a table missing
# or not of that shape is an error naming the cell and pin
proc ::icary::domain::libtrans {text cell pin} {
  set i [string first "cell (\"$cell\")" $text]
  if {$i < 0} { ::icary::fail [list DOMAIN LIBERTY $cell] "domain: no cell $cell in the Liberty" }
  set j [string first "\n  cell (" $text [expr {$i + 1}]]
  if {$j < 0} { set j [string length $text] }
  set c [string range $text $i $j]
  set k [string first "pin (\"$pin\")" $c]
  if {$k < 0} { ::icary::fail [list DOMAIN LIBERTY $cell $pin] "domain: $cell has no pin $pin in the Liberty" }
  set out [dict create]
  foreach tab {rise_transition fall_transition} key {rise fall} {
    if {![regexp "$tab \\(\"\[^\"\]*\"\\)\[^i\]*index_1 \\(\"(\[^\"\]*)\"\\);\\s*index_2 \\(\"(\[^\"\]*)\"\\);\\s*values \\((\[^;\]*)\\);" \
        [string range $c $k end] -> i1 i2 vals]} {
      ::icary::fail [list DOMAIN LIBERTY $cell $pin $tab] "domain: $cell pin $pin has no $tab table in the Liberty"
    }
    set rows [lmap r [regexp -all -inline {"[^"]*"} $vals] { split [string trim $r {"}] , }]
    set i1 [lmap v [split $i1 ,] { string trim $v }]
    set i2 [lmap v [split $i2 ,] { string trim $v }]
    set rows [lmap r $rows { lmap v $r { string trim $v } }]
    if {[llength $rows] != [llength $i1] || [llength [lsort -unique [lmap r $rows { llength $r }]]] != 1 || [llength [lindex $rows 0]] != [llength $i2]} {
      ::icary::fail [list DOMAIN LIBERTY $cell $pin $tab] "domain: $cell pin $pin: $tab is not [llength $i1] x [llength $i2]"
    }
    dict set out index_1 $i1
    dict set out index_2 $i2
    dict set out $key $rows
  }
  return $out
}

# libcell --  from a Liberty text: the cell's area and its pins'
# capacitance and max_capacitance (pF); an absent cell or attribute is an
# error
proc ::icary::domain::libcell {text cell} {
  set i [string first "cell (\"$cell\")" $text]
  if {$i < 0} { ::icary::fail [list DOMAIN LIBERTY $cell] "domain: no cell $cell in the Liberty" }
  set j [string first "\n  cell (" $text [expr {$i + 1}]]
  if {$j < 0} { set j [string length $text] }
  set t [string range $text $i $j]
  if {![regexp {\n\s*area : ([0-9.eE+-]+);} $t -> area]} { ::icary::fail [list DOMAIN LIBERTY $cell] "domain: $cell has no area" }
  set pins {}
  foreach {m name} [regexp -all -inline {\n    pin \("([^"]+)"\)} $t] {
    set k [string first $m $t]
    set e [string first "\n    pin (" $t [expr {$k + 1}]]
    if {$e < 0} { set e [string length $t] }
    set b [string range $t $k $e]
    set pd [dict create]
    if {[regexp {\n      capacitance : ([0-9.eE+-]+);} $b -> c]} { dict set pd cap $c }
    if {[regexp {\n      max_capacitance : ([0-9.eE+-]+);} $b -> c]} { dict set pd maxcap $c }
    dict set pins $name $pd
  }
  return [dict create area $area pins $pins]
}

# domain --  every instance the wrapper adds around the design, from the
# header choice and the trees: {inst {cell c pins {pin net ...}} ...}
#   ports   the design's ports (::icary::domain::ports)
#   clamp1  output bits clamped to 1 (the rest to 0)
#   headers the header cells (::icary::domain::headers cells)
#   caps    {cell {pin cap}} pin capacitances (pF) of our cells
#   bufs, fanout, wire  as ::icary::domain::tree
#   outload {bit pF ...} (::icary::domain::outloads); clampcap {cell pF}:
#           the load each clamp may drive within the SDC.  An output whose
#           load and wire pass its clamp's gets an always-on buffer after
#           the clamp (u_aon_out_<bit>, the smallest that drives it; the
#           clamp then drives net i_<bit>): the isolated output stays driven
#           from KAPWR in standby.  A bit not in outload is not buffered.
proc ::icary::domain::instances {p} {
  variable lib
  variable treeparams
  set p [::icary::checkparams "domain instances" [dict merge {
    ports   {type list required 1 desc "the design's ports"}
    clamp1  {type list default {} desc "output bits clamped to 1"}
    headers {type list required 1 desc "header cells"}
    caps    {type list required 1 desc "cell -> pin -> cap"}
    outload {type list default {} desc "output bit -> load pF"}
    clampcap {type list default {} desc "clamp cell -> load limit pF"}
  } $treeparams] $p]
  dict with p {}
  set outs {}
  foreach q $ports { if {[lindex $q 0] eq "output"} { lappend outs {*}[bits $q] } }
  foreach b $clamp1 {
    if {$b ni $outs} {
      ::icary::fail [list DOMAIN CLAMP1 $b] "make domain: CLAMP1 names $b, which is not an output bit of the design (outputs: [join $outs { }])"
    }
  }
  if {![llength $headers]} { ::icary::fail {DOMAIN HEADERS} "domain: no header" }
  set inst [dict create]
  set hl {}; set i0 {}; set i1 {}
  set k 0
  foreach h $headers {
    set n [format u_hdr_%02d $k]
    dict set inst $n [dict create cell ${lib}__$h pins {}]
    lappend hl [list $n SLEEP [dict get $caps $h SLEEP]]
    incr k
  }
  foreach b $outs {
    if {$b in $clamp1} {
      set n u_iso1_[_id $b]
      dict set inst $n [dict create cell ${lib}__iso1p_1 pins [list A d_[_id $b] X $b]]
      lappend i1 [list $n SLEEP [dict get $caps iso1p_1 SLEEP]]
    } else {
      set n u_iso0_[_id $b]
      dict set inst $n [dict create cell ${lib}__iso0n_1 pins [list A d_[_id $b] X $b]]
      lappend i0 [list $n SLEEP_B [dict get $caps iso0n_1 SLEEP_B]]
    }
    if {![dict exists $outload $b]} continue
    set L [dict get $outload $b]
    set cl [string range [dict get $inst $n cell] [string length ${lib}__] end]
    if {![dict exists $clampcap $cl]} { ::icary::fail [list DOMAIN CLAMPCAP $cl] "domain: no load limit of the clamp $cl (output $b)" }
    if {$L + $wire <= [dict get $clampcap $cl]} continue
    set bc [_fits [list [list PORT $b $L]] $bufs $fanout $wire]
    if {$bc eq ""} {
      ::icary::fail [list DOMAIN LOAD $b] "make domain: no always-on buffer drives output $b's load of $L pF (LOAD) with [expr {$wire * 1000}] fF of wire; the largest drives [dict get [lindex $bufs end] maxcap] pF"
    }
    dict set inst $n pins X i_[_id $b]
    dict set inst u_aon_out_[_id $b] [dict create cell ${lib}__$bc pins [list A i_[_id $b] X $b]]
  }
  foreach {base ib port loads} [list sleep_hdr u_aon_hdr sleep $hl sleep_iso u_aon_iso1 sleep $i1 sleepb_iso u_aon_iso0 sleep_b $i0] {
    foreach t [tree [dict create base $base inst $ib port $port loads $loads bufs $bufs fanout $fanout wire $wire]] {
      lassign $t cell name in out ld
      dict set inst $name [dict create cell ${lib}__$cell pins [list A $in X $out]]
      foreach l $ld {
        lassign $l li lp
        dict set inst $li pins $lp $out
      }
    }
  }
  return $inst
}

# wrapper --  the Verilog of the domain: the design (instance u_dom) with
# its outputs through the clamps, the headers and always-on buffers, all
# (* keep *) (yosys would drop the headers: they have no output).
#   name, top, ports, inst (::icary::domain::instances); retnets: the nets
#   of the retention flip-flops' SLEEP_B groups (bit 0 first), the port
#   ret_b driving them
proc ::icary::domain::wrapper {name top ports inst {retnets {}} {extra {}}} {
  set L {}
  lappend L "// $name -- $top in a header-gated domain (make domain, scripts/domain.tcl)."
  lappend L "// Generated; the design's outputs go through our clamps (u_iso*), the"
  lappend L "// headers (u_hdr_*) switch the virtual VPWR from KAPWR, always-on buffers"
  lappend L "// (u_aon_*) drive the control nets from the ports sleep (1 = off) and sleep_b,"
  lappend L "// and an output whose load its clamp cannot drive (u_aon_out_*)."
  lappend L "module $name ("
  set decl {}
  foreach q $ports {
    lassign $q dir n msb lsb
    lappend decl [expr {$msb == 0 && $lsb == 0 ? "  $dir $n" : "  $dir \[$msb:$lsb\] $n"}]
  }
  foreach q $extra {
    lassign $q dir n msb lsb
    lappend decl [expr {$msb == 0 && $lsb == 0 ? "  $dir $n" : "  $dir \[$msb:$lsb\] $n"}]
  }
  lappend decl "  input sleep" "  input sleep_b"
  if {[llength $retnets] || [_uses $inst ret_b]} { lappend decl "  input ret_b" }
  lappend L [join $decl ",\n"]
  lappend L ");"
  # the design's outputs before the clamps, the control nets
  set wires {}
  foreach q [concat $ports $extra] {
    if {[lindex $q 0] ne "output"} continue
    foreach b [bits $q] { lappend wires d_[_id $b] }
  }
  # nets between our cells alone (the ties' outputs)
  dict for {n d} $inst {
    if {[string match u_tie_* $n]} { lappend wires {*}[lmap {p net} [dict get $d pins] { set net }] }
  }
  # the control nets, and a clamp's output where a buffer drives the port
  set outbits {}
  foreach q [concat $ports $extra] { if {[lindex $q 0] eq "output"} { lappend outbits {*}[bits $q] } }
  set nets {}
  dict for {n d} $inst {
    if {[string match u_aon_* $n] || [string match u_iso* $n]} {
      set x [dict get $d pins X]
      if {$x ni $outbits} { lappend nets $x }
    }
  }
  foreach w [concat $wires [lsort -unique $nets]] { lappend L "  wire $w;" }
  set conn {}
  foreach q $ports {
    lassign $q dir n
    if {$dir eq "input"} { lappend conn ".$n\($n\)"; continue }
    set bb [bits $q]
    if {[llength $bb] == 1} {
      lappend conn ".$n\(d_[_id [lindex $bb 0]]\)"
    } else {
      lappend conn ".$n\(\{[join [lmap b $bb {string cat d_ [_id $b]}] {, }]\}\)"
    }
  }
  # the retention flip-flops' SLEEP_B groups (::icary::domain::swap), bit 0 first
  if {[llength $retnets]} { lappend conn ".icary_ret_b\(\{[join [lreverse $retnets] {, }]\}\)" }
  lappend L "  $top u_dom ([join $conn {, }]);"
  foreach n [lsort -dictionary [dict keys $inst]] {
    set d [dict get $inst $n]
    set pc [join [lmap {pin net} [dict get $d pins] {string cat . $pin ( $net )}] ", "]
    lappend L "  (* keep *) [dict get $d cell] $n ($pc);"
  }
  lappend L "endmodule"
  return [join $L \n]\n
}

# _uses --  whether an instance of inst has a pin on net
proc ::icary::domain::_uses {inst net} {
  dict for {n d} $inst {
    foreach {pin x} [dict get $d pins] { if {$x eq $net} { return 1 } }
  }
  return 0
}

# banks --  the canary banks (bank/banks.tcl) as the domain's retention
# monitor (MONITOR=banks): one instance a bank, u_bank<state>, on KAPWR and the
# virtual VPWR like the flip-flops it watches; its D tied to the state it
# holds by our tie cell on KAPWR (u_tie_hi / u_tie_lo), CLK on the port
# mon_clk (the bank's write), SLEEP_B a load of the retention tree (the
# caller connects it), Qk through a clamp to 0 to port mon<state>_q[k].
#   banks  the description (::icary::banks); cap: SLEEP_B capacitance (pF)
#          of each bank (its Liberty)
# Result: ports {{dir name msb lsb} ...} (the wrapper's monitor ports, the
# outputs to be clamped), inst {name {cell .. pins ..}}, loads {{inst
# SLEEP_B cap} ...}
proc ::icary::domain::banks {banks cap} {
  variable lib
  set ports [list [list input mon_clk 0 0]]
  set inst [dict create]
  set loads {}
  dict for {b d} $banks {
    set s [dict get $d state]
    if {$s ni {0 1}} { ::icary::fail [list DOMAIN BANK $b] "domain: bank $b holds state \"$s\"; allowed 0 or 1" }
    if {![dict exists $cap $b]} { ::icary::fail [list DOMAIN BANK $b] "domain: no SLEEP_B capacitance of bank $b" }
    set n [dict size [dict get $d steps]]
    set tie [expr {$s ? "u_tie_hi" : "u_tie_lo"}]
    set tnet [expr {$s ? "icary_tie_hi" : "icary_tie_lo"}]
    dict set inst $tie [dict create cell ${lib}__[expr {$s ? "tiehi_1" : "tielo_1"}] pins [list [expr {$s ? "HI" : "LO"}] $tnet]]
    set pins [list CLK mon_clk D $tnet]
    for {set k 1} {$k <= $n} {incr k} { lappend pins Q$k d_mon${s}_q_$k }
    dict set inst u_bank$s [dict create cell $b pins $pins]
    lappend ports [list output mon${s}_q $n 1]
    lappend loads [list u_bank$s SLEEP_B [dict get $cap $b]]
  }
  return [dict create ports $ports inst $inst loads $loads]
}

# keepsdc --  the nets kept whole (no buffer may go on them: a kit buffer
# sits on the virtual VPWR and loses power in standby): the ports sleep and
# sleep_b, every control net, every clamped output; with ret (the count of
# retention SLEEP_B groups) the port ret_b and each group's net under both
# its names, the wrapper's and the design's port bit u_dom.icary_ret_b[k]:
# synthesis keeps one of them for the flattened net (retacc, one group, kept
# the port bit's, and a kit buf_1 went on it while only the wrapper's name
# was kept whole; a name that is gone is only a warning)
proc ::icary::domain::keepsdc {ports inst {ret 0}} {
  set nets {sleep sleep_b}
  if {$ret} { lappend nets ret_b }
  for {set k 0} {$k < $ret} {incr k} { lappend nets "u_dom.icary_ret_b\[$k\]" }
  dict for {n d} $inst {
    foreach {pin net} [dict get $d pins] {
      if {$pin in {SLEEP SLEEP_B X} || $net in {ret_b mon_clk}} { lappend nets $net }
    }
  }
  set L [list "# nets kept whole (scripts/domain.tcl, ::icary::domain::keepsdc)"]
  foreach n [lsort -dictionary -unique $nets] { lappend L "set_dont_touch \[get_nets {$n}\]" }
  return [join $L \n]\n
}

# loadsdc --  the SDC lines of the output loads LOAD gives ({bit pF ...}),
# read after block/constraint.sdc's set_load on every output
proc ::icary::domain::loadsdc {loads} {
  if {![llength $loads]} { return "" }
  set L [list "# the output loads LOAD gives (make domain)"]
  foreach {b c} $loads { lappend L "set_load $c \[get_ports {$b}\]" }
  return [join $L \n]\n
}

# ---------------------------------------------------------------- sequential designs
# The kit flip-flops synthesis may leave (every other kit sequential cell is
# dont_use in a retention domain) and the retention flip-flop of ours each
# becomes, by RETENTION (default, lfb).  The pins they share keep their nets;
# SLEEP_B is added.
namespace eval ::icary::domain {
  variable flopmap {
    default {dfxtp srdfxtp_1 dfrtp srdfrtp_1}
    lfb     {dfxtp srlfdfxtp_1 dfrtp srdfrtp_1}
  }
}

# seqclass --  what a yosys gate-level cell type (after techmap) is in a
# retention domain: "" (not sequential), dff (a D flip-flop, maybe with an
# enable or a synchronous reset or set: both become logic before it), dffr
# (asynchronous reset to 0), or an error naming what no cell of ours does
proc ::icary::domain::seqclass {type} {
  switch -regexp -- $type {
    {^\$_DFF_P_$} - {^\$_DFFE_P[NP]_$} - {^\$_SDFFC?E?_P[NP][01][NP]?_$} { return dff }
    {^\$_DFF_P[NP]0_$} - {^\$_DFFE_P[NP]0[NP]_$} { return dffr }
    {^\$_(S?DFFC?E?|DFFSRE?|ALDFFE?)_N} { error "a negative-edge flip-flop ($type)" }
    {^\$_DFFE?_P[NP]1} { error "a flip-flop with an asynchronous set ($type)" }
    {^\$_DFFSRE?_} { error "a flip-flop with asynchronous set and reset ($type)" }
    {^\$_ALDFFE?_} { error "a flip-flop with an asynchronous load ($type)" }
    {^\$_(DLATCH|DLATCHSR|SR)_} { error "a latch ($type)" }
    {^\$_?mem} { error "a memory ($type)" }
    {^\$_.*(DFF|FF|LATCH)} { error "a sequential cell of a kind no cell of ours maps ($type)" }
  }
  return ""
}

# flops --  the kit sequential cells of a gate-level netlist: {{inst kitcell
# ours} ...} by the map of RETENTION; a kit sequential cell the map does not
# hold is an error naming its type and instance
#   text   the netlist; seqcells: the kit's sequential cell names (Liberty)
proc ::icary::domain::flops {text seqcells retention} {
  variable flopmap
  variable lib
  if {![dict exists $flopmap $retention]} {
    ::icary::fail [list DOMAIN RETENTION $retention] "make domain: RETENTION=$retention is not one of: [join [dict keys $flopmap] {, }]"
  }
  set map [dict get $flopmap $retention]
  set out {}
  foreach {- cell inst} [regexp -all -inline -line {^\s*(sky130_fd_sc_hs__\w+)\s+(\S+)\s*\($} $text] {
    if {$cell ni $seqcells} continue
    if {![regexp {^sky130_fd_sc_hs__([a-z]+)_\d+$} $cell -> base] || ![dict exists $map $base]} {
      ::icary::fail [list DOMAIN FLOP $cell] "make domain: $cell (instance $inst) is a kit sequential cell no retention flip-flop of ours replaces (we map: [join [dict keys $map] {, }])"
    }
    lappend out [list $inst $cell ${lib}__[dict get $map $base]]
  }
  return $out
}

# swap --  the netlist with each flop of flops (::icary::domain::flops) made
# ours, its SLEEP_B on bit g of a new input port icary_ret_b of top, where
# g is the flop's group in groups {inst g ...}; n the port's width
proc ::icary::domain::swap {text top flops groups n} {
  if {![regexp -indices "module\\s+[string map {\\ \\\\} $top]\\s*\\(\[^;\]*\\);" $text hdr]} {
    ::icary::fail [list DOMAIN NETLIST $top] "domain: no module $top header in the netlist"
  }
  foreach f $flops {
    lassign $f inst kit ours
    # the statement "<kit> <inst> (" ... ");" (inst may be an escaped name)
    set k -1
    set from 0
    while {[set k [string first "$kit $inst" $text $from]] >= 0} {
      set after [string index $text [expr {$k + [string length "$kit $inst"]}]]
      if {[string is space $after] || $after eq "("} break
      set from [expr {$k + 1}]
    }
    if {$k < 0} { ::icary::fail [list DOMAIN NETLIST $inst] "domain: flop $inst ($kit) not found in the netlist" }
    if {![dict exists $groups $inst]} { ::icary::fail [list DOMAIN GROUP $inst] "domain: flop $inst has no SLEEP_B group" }
    set e [string first ");" $text $k]
    set stmt [string range $text $k $e]
    set new [string trimright [string map [list $kit $ours] [string range $stmt 0 end-2]]]
    append new ",\n    .SLEEP_B(icary_ret_b\[[dict get $groups $inst]\])\n  );"
    set text [string replace $text $k [expr {$e + 1}] $new]
  }
  # the port, after the header
  regexp -indices "module\\s+[string map {\\ \\\\} $top]\\s*\\(\[^;\]*\\);" $text hdr
  set h [string range $text {*}$hdr]
  set h2 [regsub {\(} $h "(icary_ret_b, "]
  append h2 "\n  input \[[expr {$n - 1}]:0\] icary_ret_b;\n  wire \[[expr {$n - 1}]:0\] icary_ret_b;"
  return [string replace $text {*}$hdr $h2]
}

# resets --  the resets of a yosys RTLIL dump of $sdff*/$adff* cells (after
# proc, flatten, opt_dff): {{net active kind} ...}, net without its
# backslash, active its polarity (1 high, 0 low), kind sync or async; a
# cell whose reset is no single net (a constant, a bus slice) is skipped
proc ::icary::domain::resets {text} {
  set out {}
  foreach {- type body} [regexp -all -inline {(?n)^\s*cell \$(sdff\w*|adff\w*) \S+\n((?:\s+(?:parameter|connect) [^\n]*\n)*)} $text] {
    set kind [expr {[string match sdff* $type] ? "sync" : "async"}]
    set pin [expr {$kind eq "sync" ? "SRST" : "ARST"}]
    if {![regexp "parameter \\\\${pin}_POLARITY (\\S+)" $body -> pol]} continue
    if {![regexp "connect \\\\$pin \\\\(\[^\\s\]+)\\s*\$" [lsearch -inline -regexp [split $body \n] "connect \\\\$pin "] -> net]} continue
    set pol [string index $pol end]
    lappend out [list $net $pol $kind]
  }
  return $out
}

# clocks --  the clock nets of a yosys gate-level netlist's flip-flops ($_DFF*, after
# techmap; the net on pin C, an escaped name without its backslash):
# {net count ...}
proc ::icary::domain::clocks {text} {
  set out [dict create]
  foreach {- body} [regexp -all -inline {\\\$_(?:S?DFFC?E?|DFFSRE?|ALDFFE?)_\S*\s+[^(;]*\(([^;]*)\);} $text] {
    if {[regexp {\.C\(\s*\\?([^\s)]+)\s*(\[[0-9]+\])?\s*\)} $body -> n idx]} { dict incr out $n$idx }
  }
  return $out
}

# colpitch --  the tap column pitch (sites) of a domain: the spec's, or
# wider where a locked cell of ours (a retention flip-flop) does not fit a
# slot beside its tap; a slot wider than twice the latch-up distance (a
# cell in its middle farther than lu from both taps) is an error
proc ::icary::domain::colpitch {widths site tapw min lu} {
  set w 0.0
  foreach x $widths { set w [expr {max($w, $x)}] }
  set p [expr {max($min, int(ceil(($w + $tapw) / $site - 1e-9)))}]
  set slot [expr {$p * $site - $tapw}]
  if {$slot / 2.0 >= $lu} {
    ::icary::fail {DOMAIN PITCH} [format "make domain: a cell %.2f um wide needs tap columns %d sites (%.2f um) apart: a cell in the middle of a slot would be %.2f um from a tap, not below the latch-up distance %g um (spec/signoff.tcl domain lu_um)" $w $p [expr {$p * $site}] [expr {$slot / 2.0}] $lu]
  }
  return $p
}

# seqcells --  the sequential cells of a Liberty text (a cell with an ff,
# latch or statetable group), in the file's order
proc ::icary::domain::seqcells {text} {
  set starts {}
  foreach {a b} [regexp -all -inline -indices {\n\s*cell \("?([A-Za-z0-9_]+)"?\)} $text] {
    lappend starts [list [lindex $a 0] [string range $text {*}$b]]
  }
  set seq {}
  for {set i 0} {$i < [llength $starts]} {incr i} {
    lassign [lindex $starts $i] s name
    set e [expr {$i + 1 < [llength $starts] ? [lindex $starts $i+1 0] : [string length $text]}]
    if {[regexp {\n\s*(ff|latch|statetable)\s*\(} [string range $text $s $e]]} { lappend seq $name }
  }
  if {![llength $starts]} { ::icary::fail {DOMAIN LIBERTY} "domain: no cell in the Liberty text" }
  return $seq
}

# refsdc -- ORFS's own SDC of a reference design (its config's
# constraint.sdc) with its clock period set to PERIOD (ns), so that the
# reference run and ours do the same work (issue 47: gcd beside ORFS's gcd
# at one period).  The text must set the period in exactly one line
# "set clk_period <number>"; anything else is an error naming the file.
proc ::icary::domain::refsdc {text period name} {
  if {![string is double -strict $period] || $period <= 0} {
    ::icary::fail {DOMAIN PERIOD} "domain: reference SDC $name: PERIOD \"$period\" is not a period in ns (> 0)"
  }
  set n [regexp -all -line {^\s*set\s+clk_period\s+[0-9.eE+-]+\s*$} $text]
  if {$n != 1} {
    ::icary::fail {DOMAIN REFSDC} "domain: reference SDC $name: $n lines \"set clk_period <ns>\", expected exactly 1"
  }
  regsub -line {^(\s*set\s+clk_period\s+)[0-9.eE+-]+(\s*)$} $text "\\1$period\\2" out
  return $out
}
