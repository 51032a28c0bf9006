# retention.tcl -- the lowest always-on supply at which a retention
# flip-flop keeps its state, found on the Magic RC extraction (ngspice).
#
#   ::icary::ret::config ?key ...?              settings (char/retention.tcl)
#   ::icary::ret::cellinfo cell                 definition + retention key
#   ::icary::ret::run cell corner rc dir        -> result dict (one cell, corner)
#   ::icary::ret::report result                 "key value" text
#   ::icary::ret::loopdevs spice cell nodes     storage-loop devices of a
#                                               netlist (for the floor)
#
# Method (stated once; docs/cells.md and reports/retention.txt repeat it):
# - Retention: SLEEP_B = 0, VPWR = 0 V, VGND = 0.  The data and clock inputs
#   (and RESET_B) take each combination of 0 V and VDD (1.8 V: a driver in a
#   powered domain) at the corners of `combos_all_at` (tt), the two extremes
#   (all 0 V, all VDD) elsewhere; the worst combination (highest failure
#   voltage) is the figure, and the report names it with the spread.  A floating input is bounded by those
#   two extremes (inputs reach the loop only through gate leakage of gated
#   stages).  The pair of stored nodes (the definition's retention nodes,
#   text-labelled in the layout) starts at the state's polarity by .nodeset.
# - DC sweep: KAPWR from 1.8 V down in steps of `step` V, each step starting
#   from the previous solution, done as pseudo-transient continuation: each
#   step is a short ramp and a hold long enough to come to rest (checked at
#   every step: the pair moves by at most `ptc settle_v` over the last
#   tenth of the hold; a step still moving does not count as held, so the
#   figure errs high, never low), so every point counted is a DC
#   equilibrium reached from the one before.  ngspice's own dc sweep is not used: on these
#   cells its predictor (no history at the sweep's second point) and
#   Newton steps through the fA-level nodes of the unpowered VPWR domain
#   jumped to the other branch or to the metastable point (seen: state 1
#   lost at 1.805 V and found again at 1.8 V; the pair merged with a 1 uA
#   crowbar at 1.525 V and separated again below).  A state is held at a
#   step while the node pair keeps its polarity with a separation of at
#   least `separation` x KAPWR; the retention voltage is the lowest step
#   from which every step above is held, and a state held again below
#   the first failure is an error (not a clean sweep).
# - Transient confirmation: store the state at 1.8 V with a clock edge,
#   SLEEP_B low, VPWR ramped to 0, the inputs at the worst values, KAPWR
#   ramped to the test voltage and held `hold_ns`, raised back to 1.8 V,
#   inputs low, VPWR back, SLEEP_B high, and Q read `read_ns` later.  At
#   the DC voltage + 1 step the state must come back; at - 2 steps it is
#   expected lost (when it is not, the report says so: a collapsed loop
#   re-resolves to the side its asymmetry favours).
# - Floor: the storage loop's devices as extracted (sizes and junction
#   areas), their other gates on KAPWR as the gating holds them in
#   retention, broken open at the node pair: the loop transfer out(in) at
#   each KAPWR; the floor is the lowest KAPWR at which the slope at its
#   middle fixed point exceeds 1 (bistable).  The junction areas matter:
#   the same loop from the hand schematic (no areas) merges at 85 mV where
#   the extracted one still holds 43 mV apart at 75 mV (tt, 25 C).
# - Currents: each copy's KAPWR current from the sweep, at 1.8 V and at the
#   retention voltage + 50 mV, inputs at 0 V (the usual retention case).

namespace eval ::icary::ret {
  variable cfg {}
  variable lib sky130_icary_sc_hsr
}

proc ::icary::ret::config {args} {
  variable cfg
  if {$cfg eq ""} {
    set f [file join $::icary::root char retention.tcl]
    set cfg [apply {{f} { source $f; return $retention }} $f]
  }
  if {![llength $args]} { return $cfg }
  if {![dict exists $cfg {*}$args]} {
    ::icary::fail [list RET CONFIG {*}$args] "ret::config: char/retention.tcl has no value for \"[join $args { }]\""
  }
  return [dict get $cfg {*}$args]
}

# ::icary::ret::corner --  {section tt temp 25} of a corner name of the config.
proc ::icary::ret::corner {name} {
  set cs [config corners]
  if {[dict exists $cs $name]} { return [dict get $cs $name] }
  foreach {k t} [_table] {
    if {$k eq $name} { return $t }
  }
  ::icary::fail [list RET CORNER $name] "ret::corner: unknown corner \"$name\"; allowed: [join [dict keys $cs] {, }] and the table's [join [tablecorners] {, }]"
}

# ::icary::ret::tablecorners --  the corner table's points (char/retention.tcl
#   table: every section at every temperature), named <section>_<temp>C as
#   the retention corners are (tt_025C; -40 C is n40C, as in the kit's
#   Liberty names)
proc ::icary::ret::tablecorners {} { return [dict keys [_table]] }
proc ::icary::ret::_table {} {
  set out {}
  foreach sec [config table sections] {
    foreach t [config table temps] {
      # (not expr ?: -- it would read 025 as octal)
      if {$t < 0} { set n [format n%02d [expr {-$t}]] } else { set n [format %03d $t] }
      dict set out ${sec}_${n}C [dict create section $sec temp $t]
    }
  }
  return $out
}

# ::icary::ret::_levels --  the KAPWR steps of a DC sweep: from vstart
#   down by `step` to the last step above 0 V.
proc ::icary::ret::_levels {} {
  set vdd [config vstart]
  set step [config step]
  if {!($step > 0 && $step < $vdd)} {
    ::icary::fail [list RET CONFIG step] "ret::_levels: char/retention.tcl: need 0 < step < vstart (step $step, vstart $vdd)"
  }
  set out {}
  set n [expr {int(round($vdd / $step))}]
  for {set k 0} {$k < $n} {incr k} { lappend out [_g [expr {$vdd - $k * $step}]] }
  return $out
}

# ::icary::ret::cells --  cells whose definition has a retention key.
proc ::icary::ret::cells {} {
  set out {}
  foreach {n f m p} [::icary::sim::_cells] {
    if {[dict exists [::icary::sim::cellinfo $n] retention]} { lappend out $n }
  }
  return $out
}

# the definition as ::icary::sim::cellinfo reads it, its retention key
# checked, and the hand schematic's path
proc ::icary::ret::cellinfo {cell} {
  if {$cell ni [lmap {n f m p} [::icary::sim::_cells] {set n}]} {
    ::icary::fail [list RET CELL $cell] "ret::cellinfo: \"$cell\" is not a cell of cells/cells.tcl"
  }
  set ci [::icary::sim::cellinfo $cell]
  set f [dict get $ci func]
  if {![dict exists $ci retention]} {
    ::icary::fail [list RET CELL $cell] "ret::cellinfo: $cell has no retention key in cells/$f/definition.tcl"
  }
  set r [dict get $ci retention]
  foreach k {nodes hold_inputs} {
    if {![dict exists $r $k]} {
      ::icary::fail [list RET DEF $k] "ret::cellinfo: $cell: retention key has no $k"
    }
  }
  return [dict create func $f ret $r schematic [file join $::icary::root cells $f $cell.spice]]
}

# ---------------------------------------------------------------- netlists

# ::icary::ret::loopdevs --  device lines of the storage loop: every device
#   with a source/drain on one of NODES or on an internal node reached from
#   them through source/drain terminals (not a supply).
proc ::icary::ret::loopdevs {spice cell nodes} {
  set text [string map [list "\n+" " "] [::icary::readfile $spice]]
  set re "(?w)^\\.subckt\\s+[string map {. \\.} $cell]\\s.*?^\\.ends"
  if {![regexp -nocase $re $text body]} {
    ::icary::fail [list RET SPICE SUBCKT] "ret::loopdevs: $spice has no .subckt $cell"
  }
  set devs {}
  foreach l [split $body \n] {
    if {[regexp {^\s*[Xx]\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$} $l -> d g s b m rest]} {
      # an extracted net's resistor segments (qs.t0, qs.n1) are the net
      set nets [lmap n [list $d $g $s $b] { regsub {\.[tn][0-9]+$} $n {} }]
      lappend devs [list {*}$nets $m [string trim $rest]]
    }
  }
  set supplies {KAPWR VPWR VGND VPB VNB}
  set reach $nodes
  set grew 1
  while {$grew} {
    set grew 0
    foreach dv $devs {
      lassign $dv d g s
      if {$d in $reach || $s in $reach} {
        foreach n [list $d $s] {
          if {$n ni $reach && $n ni $supplies} { lappend reach $n; set grew 1 }
        }
      }
    }
  }
  return [lmap dv $devs {
    lassign $dv d g s
    expr {($d in $reach || $s in $reach) ? $dv : [continue]}
  }]
}

# the open loop: devices driving node A (gate B renamed `in`), devices
# driving B keep their gates; every other gate net on KAPWR.
proc ::icary::ret::_openloop {devs a b} {
  set out ""
  set i 0
  foreach dv $devs {
    lassign $dv d g s bulk m rest
    if {$g eq $b} {
      set g in
    } elseif {$g ne $a} {
      set g KAPWR
    }
    set nets [lmap n [list $d $g $s $bulk] {
      switch -- $n { VPB { set n KAPWR } VNB - VGND { set n 0 } default { set n } }
    }]
    append out "XL[incr i] $nets $m $rest\n"
  }
  return $out
}

# ---------------------------------------------------------------- decks

proc ::icary::ret::_g {v} { return [format %.6g $v] }

proc ::icary::ret::_head {title corner rc} {
  set c [corner $corner]
  set lib [::icary::tools::models [dict get $c section]]
  set s "* $title (written by tcl/icary/retention.tcl)\n"
  append s ".include \"$lib\"\n"
  if {$rc ne ""} { append s ".include \"$rc\"\n" }
  append s ".temp [dict get $c temp]\n"
  # KLU: ngspice's default sparse solver orders the matrix by the order of
  # the netlist's elements, and the same extracted netlist with its C lines
  # in four different orders took 20 s to 293 s for one DC-sweep deck (the
  # same figures); KLU took 11 s on every order
  append s ".option gmin=[config gmin] noinit klu\n"
  return $s
}

# instance line with named nets (ports from the extracted .subckt)
proc ::icary::ret::_inst {name cell ports map} {
  set nodes [lmap p $ports {
    if {[dict exists $map $p]} { dict get $map $p } else {
      ::icary::fail [list RET PORT $p] "ret: no net for port $p of $cell"
    }
  }]
  return "$name $nodes $cell\n"
}

# input combinations: list of dicts pin -> 0|1
proc ::icary::ret::_combos {pins} {
  set out {}
  set n [llength $pins]
  for {set k 0} {$k < (1 << $n)} {incr k} {
    set d {}
    for {set i 0} {$i < $n} {incr i} { dict set d [lindex $pins $i] [expr {($k >> ($n - 1 - $i)) & 1}] }
    lappend out $d
  }
  return $out
}

proc ::icary::ret::_cname {state combo} {
  set s "h$state"
  dict for {p v} $combo { append s _[string tolower $p]$v }
  return $s
}

# DC sweep deck of one state, as pseudo-transient continuation: one copy of
# the cell; KAPWR steps down by `step`, each step a short ramp and a hold of
# `ptc hold_s` seconds, so every step starts from the previous step's
# solution and ends at rest (checked when read: a step whose stored pair
# still moves by more than `ptc settle_v` over the last tenth of its hold is
# an error, never a figure).  The input combinations run one after the
# other (alter) in the same deck.
#   which: auto (every combination at the corners of combos_all_at, the two
#   extremes elsewhere), extremes, or zero (every input at 0 V).  levels: the
#   KAPWR levels, from vstart (default: _levels; the closed loop, loop.tcl).
proc ::icary::ret::_dcdeck {cell ci corner rc ports state dir {which auto} {levels ""}} {
  lassign [dict get $ci ret nodes] one zero
  set vdd [config vstart]
  set hold [config ptc hold_s]
  set ramp [config ptc ramp_s]
  if {$levels eq ""} { set levels [_levels] }
  set pts [list 0 $vdd]
  set prev $vdd
  set t $hold
  foreach v [lrange $levels 1 end] {
    lappend pts [format %.9g $t] $prev [format %.9g [expr {$t + $ramp}]] $v
    set t [expr {$t + $ramp + $hold}]
    set prev $v
  }
  set tend [format %.9g $t]
  set s [_head "retention DC sweep (pseudo-transient continuation): $cell at $corner, holding $state" $corner $rc]
  append s ".option method=gear\n"
  append s "VK KAPWR 0 PWL([join $pts { }])\nVP VPWR 0 0\nVSL SLEEP_B 0 0\n"
  set map [dict create VGND 0 VNB 0 VPB KAPWR KAPWR KAPWR VPWR VPWR SLEEP_B SLEEP_B]
  foreach p [dict get $ci ret hold_inputs] {
    append s "VI_$p $p 0 0\n"
    dict set map $p $p
  }
  foreach p $ports {
    if {![dict exists $map $p]} { dict set map $p OUT_$p }
  }
  append s [_inst x1 $cell $ports $map]
  set hi [expr {$state ? $one : $zero}]
  set lo [expr {$state ? $zero : $one}]
  # the state and the retention values of the gating nodes are forced by
  # .ic while ngspice finds the operating point the transient starts from
  # (.ic without uic: every other node consistent with them).  .nodeset
  # alone sometimes landed on the other branch (srdfrtp at ss, 25 C, "not
  # held" at 1.8 V); uic (only these nodes set, the rest at 0 V) let the
  # solver's first, large step settle the pair on either side: srdfxtp_1
  # at sf, 125 C, CLK = D = 1.8 V lost its 0 within 10 us at 1.8 V, and
  # kept it with 10 ps steps or from the operating point
  # (every resistor segment of a net: an extracted net is qs, qs.t0, qs.n1 ...)
  set init [list $hi 1 $lo 0]
  if {[dict exists $ci ret init]} { lappend init {*}[dict get $ci ret init] }
  set nodes [lsort -unique [regexp -all -inline {[^\s=]+} [::icary::readfile $rc]]]
  set ic {}
  foreach {n v} $init {
    foreach seg [lsearch -all -inline -regexp $nodes "^[string map {. \\.} $n](\\.\[tn\]\[0-9\]+)?\$"] {
      lappend ic "v(x1.$seg)=[expr {$v * $vdd}]"
    }
  }
  append s ".ic [join $ic { }]\n"
  append s ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
  set files {}
  set combos [_combos [dict get $ci ret hold_inputs]]
  if {$which eq "zero"} {
    set combos [lrange $combos 0 0]
  } elseif {$which eq "extremes" || $corner ni [config combos_all_at]} {
    # the two extremes: every input at 0 V, every input at VDD
    set combos [list [lindex $combos 0] [lindex $combos end]]
  }
  foreach combo $combos {
    set name [_cname $state $combo]
    dict for {p v} $combo { append s "alter VI_$p dc = [expr {$v * $vdd}]\n" }
    append s "tran [config ptc tstep_s] $tend 0 [config ptc tmax_s]\n"
    append s "let kap = v(KAPWR)\nlet sep = v(x1.$hi) - v(x1.$lo)\nlet ikap = -i(VK)\n"
    set f [file join $dir dc_$name.txt]
    append s "wrdata $f kap sep ikap\n"
    lappend files $name $f
  }
  append s ".endc\n.end\n"
  return [list $s $files]
}

# floor deck: the storage loop's devices as extracted (sizes and junction
# areas: without the junction areas the same loop merges 10 mV higher),
# opened at B, the loop's other gates (the gating NANDs' outputs, the
# reset) on KAPWR as in retention; LOOPIN = frac * KAPWR, read A's partner
proc ::icary::ret::_floordeck {cell ci corner rc vret datafile {above ""} {below ""}} {
  lassign [dict get $ci ret nodes] a b
  set devs [loopdevs $rc $cell [list $a $b]]
  if {![llength $devs]} {
    ::icary::fail [list RET LOOP] "ret: $cell: no storage-loop devices found on $a/$b in $rc"
  }
  lassign [config floor range] below0 above0 fstep
  if {$above eq ""} { set above $above0 }
  if {$below eq ""} { set below $below0 }
  set flo [_g [expr {max($fstep, $vret - $below)}]]
  set fhi [_g [expr {$vret + $above}]]
  set s [_head "storage-loop floor: $cell at $corner" $corner ""]
  append s "VK KAPWR 0 $fhi\nVF FRAC 0 0\nBIN in 0 V=v(FRAC)*v(KAPWR)\n"
  append s [_openloop $devs $a $b]
  append s ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
  append s "dc VF 0 1 [config floor frac_step] VK $flo $fhi $fstep\n"
  append s "wrdata $datafile v(KAPWR) v(in) v($b)\n.endc\n.end\n"
  return $s
}

proc ::icary::ret::_pwl {pts} {
  return "PWL([join [lmap {a b} $pts {list ${a}n $b}] { }])"
}

# transient deck: a copy per test {state voltage}, each with its own KAPWR
proc ::icary::ret::_trandeck {cell ci corner rc ports tests worst} {
  set vdd [config vstart]
  set t [config tran]
  set s [_head "retention transient: $cell at $corner" $corner $rc]
  set hold [dict get $t hold_ns]
  # times (ns)
  set tclk 5; set tsl 20; set tvp 30; set tin 45; set tk1 50; set ramp [dict get $t ramp_ns]
  set tk2 [expr {$tk1 + $ramp}]
  set tk3 [expr {$tk2 + $hold}]
  set tk4 [expr {$tk3 + $ramp}]
  set tin2 [expr {$tk4 + 10}]
  set tvp2 [expr {$tin2 + 10}]
  set tsl2 [expr {$tvp2 + 10 + [dict get $t vpwr_ns] + [config restore_wait_ns]}]
  set tread [expr {$tsl2 + [dict get $t read_ns]}]
  set e 0.1
  append s "VP VPWR 0 [_pwl [list 0 $vdd $tvp $vdd [expr {$tvp + [dict get $t vpwr_ns]}] 0 $tvp2 0 [expr {$tvp2 + [dict get $t vpwr_ns]}] $vdd]]\n"
  append s "VSL SLEEP_B 0 [_pwl [list 0 $vdd $tsl $vdd [expr {$tsl + $e}] 0 $tsl2 0 [expr {$tsl2 + $e}] $vdd]]\n"
  append s "VCK CLK0 0 [_pwl [list 0 0 $tclk 0 [expr {$tclk + $e}] $vdd [expr {$tclk + 5}] $vdd [expr {$tclk + 5 + $e}] 0]]\n"
  set i 0
  set names {}
  foreach test $tests {
    lassign $test state vt
    incr i
    lappend names $i
    set w [dict get $worst $state]
    set map [dict create VGND 0 VNB 0 VPB K$i KAPWR K$i VPWR VPWR SLEEP_B SLEEP_B Q Q$i]
    append s "VK$i K$i 0 [_pwl [list 0 $vdd $tk1 $vdd $tk2 $vt $tk3 $vt $tk4 $vdd]]\n"
    foreach p [dict get $ci ret hold_inputs] {
      set wv [expr {[dict get $w $p] * $vdd}]
      switch -- $p {
        CLK {
          # the store edge, then the worst value in retention, then low
          append s "VI${i}_$p ${p}$i 0 [_pwl [list 0 0 $tclk 0 [expr {$tclk + $e}] $vdd [expr {$tclk + 5}] $vdd [expr {$tclk + 5 + $e}] 0 $tin 0 [expr {$tin + $e}] $wv $tin2 $wv [expr {$tin2 + $e}] 0]]\n"
        }
        D {
          set dv [expr {$state * $vdd}]
          append s "VI${i}_$p ${p}$i 0 [_pwl [list 0 $dv $tin $dv [expr {$tin + $e}] $wv $tin2 $wv [expr {$tin2 + $e}] 0]]\n"
        }
        default {
          # RESET_B: inactive (high) when storing and restoring
          append s "VI${i}_$p ${p}$i 0 [_pwl [list 0 $vdd $tin $vdd [expr {$tin + $e}] $wv $tin2 $wv [expr {$tin2 + $e}] $vdd]]\n"
        }
      }
      dict set map $p ${p}$i
    }
    append s [_inst x$i $cell $ports $map]
    append s "CL$i Q$i 0 [config tran load_ff]f\n"
  }
  lassign [dict get $ci ret nodes] one zero
  append s ".control\nset num_threads=1\n"
  # (run past the read: a `find at` the last time point can fall outside
  # the data by rounding when the steps are long)
  append s "tran [dict get $t step_ns]n [expr {$tread + [dict get $t read_ns]}]n 0 [dict get $t maxstep_ns]n\n"
  foreach i $names {
    append s "meas tran q_$i find v(Q$i) at=${tread}n\n"
    append s "meas tran sep_$i find v(x$i.$one) at=[expr {$tk3 - 1}]n\n"
    append s "meas tran sepb_$i find v(x$i.$zero) at=[expr {$tk3 - 1}]n\n"
    append s "echo \"RESULT q_$i=\$&q_$i sa_$i=\$&sep_$i sb_$i=\$&sepb_$i\"\n"
  }
  append s ".endc\n.end\n"
  return $s
}

# ---------------------------------------------------------------- analysis

proc ::icary::ret::_readdata {file} {
  set f [open $file r]
  set hdr [gets $f]
  set rows {}
  while {[gets $f l] >= 0} {
    if {[string trim $l] eq ""} continue
    lappend rows [regexp -all -inline {\S+} $l]
  }
  close $f
  return [list [regexp -all -inline {\S+} $hdr] $rows]
}

# lowest held voltage: the sweep goes down; a step is held while s >= sep *
# V and (column 3, when there) the pair was at rest at the end of the hold.
# Returns {lowest held V (every step above it held), the steps (V) whose
# pair is apart again below the first step where it was not}.
proc ::icary::ret::_vret {rows col sep} {
  set last ""
  set failed 0
  set lost 0
  set glitches {}
  foreach r $rows {
    set v [lindex $r 0]
    set apart [expr {$v > 1e-6 && [lindex $r $col] >= $sep * $v}]
    set rest [expr {[llength $r] > 3 ? [lindex $r 3] : 1}]
    if {!$failed} {
      if {$apart && $rest} { set last $v } else { set failed 1 }
    }
    if {$lost && $apart} { lappend glitches $v }
    if {!$apart} { set lost 1 }
  }
  return [list $last $glitches]
}

# rows {KAPWR sep ikap} of a DC sweep file: the solution at the end of
# each step's hold; and the steps whose pair still moved by more than
# `ptc settle_v` over the last tenth of the hold (not at rest)
proc ::icary::ret::_dcrows {file sep {levels ""}} {
  lassign [_readdata $file] hdr raw
  set hold [config ptc hold_s]
  set ramp [config ptc ramp_s]
  set tol [config ptc settle_v]
  if {$levels eq ""} { set levels [_levels] }
  set n [llength $levels]
  set rows {}
  set unsettled {}
  set j 0
  set N [llength $raw]
  for {set k 0} {$k < $n} {incr k} {
    set te [expr {$hold + $k * ($ramp + $hold)}]
    set t9 [expr {$te - 0.1 * $hold}]
    set r9 ""; set re ""
    while {$j < $N && [lindex $raw $j 0] <= $te * (1 + 1e-9)} {
      set r [lindex $raw $j]
      if {[lindex $r 0] <= $t9} { set r9 $r }
      set re $r
      incr j
    }
    if {$re eq "" || $r9 eq ""} {
      ::icary::fail [list RET DATA] "ret: $file: no solution point in the hold of step $k"
    }
    lassign $re - k1 s1 i1
    set rest [expr {abs($s1 - [lindex $r9 2]) <= $tol}]
    if {!$rest} { lappend unsettled [_g $k1] }
    lappend rows [list $k1 $s1 $i1 $rest]
  }
  return [list $rows $unsettled]
}

proc ::icary::ret::_at {rows col v} {
  set best ""; set d inf
  foreach r $rows {
    set dd [expr {abs([lindex $r 0] - $v)}]
    if {$dd < $d} { set d $dd; set best [lindex $r $col] }
  }
  return $best
}

# floor from the open-loop data: rows KAPWR in out (frac inner, VK outer)
proc ::icary::ret::_floor {rows} {
  set by {}
  foreach r $rows {
    lassign $r - k x y
    dict lappend by [format %.4f $k] [list $x $y]
  }
  set floor ""
  foreach k [lsort -real -decreasing [dict keys $by]] {
    set pts [dict get $by $k]
    # middle fixed point: where out - in changes sign, nearest k/2
    set g ""
    set bestd inf
    for {set i 1} {$i < [llength $pts]} {incr i} {
      lassign [lindex $pts $i-1] x0 y0
      lassign [lindex $pts $i] x1 y1
      set f0 [expr {$y0 - $x0}]; set f1 [expr {$y1 - $x1}]
      if {$f0 == 0 || ($f0 < 0) != ($f1 < 0)} {
        set d [expr {abs(($x0 + $x1) / 2 - $k / 2)}]
        if {$d < $bestd && $x1 != $x0} {
          set bestd $d
          set g [expr {abs(($y1 - $y0) / ($x1 - $x0))}]
        }
      }
    }
    if {$g ne "" && $g > 1.0} { set floor $k } else { break }
  }
  return $floor
}

# ::icary::ret::run --  all analyses of one cell at one corner.
#   which: the input combinations of the DC sweeps (_dcdeck): auto for the
#   library figures; the damaged copies run the extremes only.
proc ::icary::ret::run {cell corner rc dir {which auto}} {
  set ci [cellinfo $cell]
  corner $corner
  set rc [file normalize $rc]
  set dir [file normalize $dir]
  file mkdir $dir
  set t0 [clock milliseconds]
  set ports [::icary::sim::ports $rc $cell]
  set step [config step]
  set sep [config separation]
  # DC sweeps, one deck per state (a copy per deck: ngspice loses the
  # nodeset state of some copies when several bistable copies share a deck)
  set res [dict create cell $cell corner $corner]
  set worst {}
  set glitch {}
  set vdd [config vstart]
  foreach state {1 0} {
    lassign [_dcdeck $cell $ci $corner $rc $ports $state $dir $which] text files
    ::icary::writefile [file join $dir dc$state.sp] $text
    ::icary::tools::ngspice [file join $dir dc$state.sp]
    set wv -1; set wc ""; set mn inf
    foreach {name f} $files {
      # a step whose pair is still moving at the end of its hold does not
      # count as held (conservative: the figure can only come out higher)
      lassign [_dcrows $f $sep] rows unsettled
      dict set res moving_$name [llength $unsettled]
      lassign [_vret $rows 1 $sep] v glitches
      if {$v eq ""} {
        ::icary::fail [list RET HOLD] "ret: $cell $corner: state $state ($name) is not held even at [config vstart] V"
      }
      # (checked against the floor below: under it the loop is monostable
      # and a skewed loop's single state may sit apart with either polarity)
      dict set glitch $name $glitches
      dict set res dc_$name $v
      if {$v > $wv} { set wv $v; set wc $name }
      set mn [expr {min($mn, $v)}]
      # currents with every input at 0 V
      if {![regexp {[a-z]1(_|$)} [string range $name 3 end]]} {
        dict set res i${state}_vstart [_at $rows 2 $vdd]
        set irows $rows
      }
    }
    dict set res hold$state $wv
    dict set res worst$state $wc
    dict set res spread$state [_g [expr {$wv - $mn}]]
    # the zero-input current at the state's retention voltage + margin
    dict set res i${state}_vret [_at $irows 2 [expr {$wv + [config current_margin]}]]
    set w {}
    foreach p [dict get $ci ret hold_inputs] {
      regexp "_[string tolower $p](\[01\])" $wc -> bit
      dict set w $p $bit
    }
    dict set worst $state $w
  }
  # floor
  # (scanned from above the higher retention voltage down; a floor at the
  # bottom of the scan is not a floor)
  # (a loop not bistable at the top of the scan -- seen at ff, 125 C,
  # where the cell keeps both states below the opened loop's floor -- is
  # scanned again from higher tops, up to vstart)
  set vr [expr {max([dict get $res hold1], [dict get $res hold0])}]
  set fl ""
  set above [lindex [config floor range] 1]
  foreach up [list $above {*}[config floor retry]] {
    if {$up > [config vstart] - $vr + 1e-9} break
    ::icary::writefile [file join $dir floor.sp] [_floordeck $cell $ci $corner $rc $vr [file join $dir floor.txt] $up]
    ::icary::tools::ngspice [file join $dir floor.sp]
    lassign [_readdata [file join $dir floor.txt]] fh frows
    set fl [_floor $frows]
    set above $up
    if {$fl ne "" && $fl <= $vr + $up - 1e-9} break
  }
  # (still bistable at the bottom -- ff, -40 C: the cell's figure far above
  # the opened loop's floor -- is scanned again from lower bottoms)
  set below [lindex [config floor range] 0]
  set bottom [expr {max([lindex [config floor range] 2], $vr - $below)}]
  foreach dn [config floor retry] {
    if {$fl eq "" || abs($fl - $bottom) >= 1e-6 || $bottom <= [lindex [config floor range] 2] + 1e-9} break
    ::icary::writefile [file join $dir floor.sp] [_floordeck $cell $ci $corner $rc $vr [file join $dir floor.txt] $above $dn]
    ::icary::tools::ngspice [file join $dir floor.sp]
    lassign [_readdata [file join $dir floor.txt]] fh frows
    set fl [_floor $frows]
    set bottom [expr {max([lindex [config floor range] 2], $vr - $dn)}]
  }
  if {$fl eq "" || $fl > $vr + $above - 1e-9} {
    ::icary::fail [list RET FLOOR] "ret: $cell $corner: the opened loop is not bistable even at the top of the floor scan ([_g [expr {$vr + $above}]] V)"
  }
  if {abs($fl - $bottom) < 1e-6} {
    ::icary::fail [list RET FLOOR] "ret: $cell $corner: the opened loop is still bistable at the bottom of the floor scan ([_g $bottom] V); widen floor range"
  }
  dict set res floor $fl
  # a state apart again below its failure, where the loop is still
  # bistable, would be a state found again: not a clean sweep
  dict for {name gl} $glitch {
    set bad [lmap v $gl {expr {$v >= $fl - 1e-9 ? $v : [continue]}}]
    if {[llength $bad]} {
      ::icary::fail [list RET GLITCH] "ret: $cell $corner: $name: the DC sweep lost the state and found it again at [join $bad {, }] V, above the loop floor [_g $fl] V; not a clean sweep"
    }
    dict set res monostable_$name [llength $gl]
  }
  # transient confirmation: for each state the transient at the figure +
  # 1 step must keep it; where it does not, the figure is raised a step at
  # a time (up to tran raise_max) until it does: the retention voltage is
  # the lowest level held by the DC sweep at every step at and above it AND
  # kept by the transient one step above it (dc<state>: the DC sweep's
  # own figure).  Seen: srdfrtp_1 at tt, 25 C kept its 0 through a 1 ms
  # hold at 85 mV (DC figure 80 mV) and lost it at the restore after 50 ms
  # ramps.  The test two steps below the figure is reported only.
  # One deck per test: with the four copies in one deck, ngspice lost a
  # state 0 at ss, 100 C that the same copy alone keeps (shared time steps)
  set vdd [config vstart]
  set i 0
  set tran {apply {{cell ci corner rc ports worst dir i state vt} {
    set vdd [::icary::ret::config vstart]
    ::icary::writefile [file join $dir tran$i.sp] [::icary::ret::_trandeck $cell $ci $corner $rc $ports [list [list $state $vt]] $worst]
    set tr [::icary::tools::ngspice [file join $dir tran$i.sp] {q_1}]
    set q [dict get $tr q_1]
    return [expr {$q > 0.8 * $vdd ? 1 : ($q < 0.2 * $vdd ? 0 : "x")}]
  }}}
  foreach state {1 0} {
    set v [dict get $res hold$state]
    dict set res dc$state $v
    set raised 0
    while 1 {
      set vt [_g [expr {$v + $step}]]
      set got [{*}$tran $cell $ci $corner $rc $ports $worst $dir [incr i] $state $vt]
      if {$got eq $state || $raised >= [config tran raise_max] || $vt >= $vdd - 1e-9} break
      set v $vt
      incr raised
    }
    dict set res hold$state $v
    dict set res raised$state $raised
    dict set res tran${state}_above_v $vt
    dict set res tran${state}_above_q $got
    dict set res tran${state}_above_kept [expr {$got eq $state}]
    set vb [_g [expr {max(0, $v - 2 * $step)}]]
    set got [{*}$tran $cell $ci $corner $rc $ports $worst $dir [incr i] $state $vb]
    dict set res tran${state}_below_v $vb
    dict set res tran${state}_below_q $got
    dict set res tran${state}_below_kept [expr {$got eq $state}]
  }
  dict set res wall_ms [expr {[clock milliseconds] - $t0}]
  set ok [expr {[dict get $res tran1_above_kept] && [dict get $res tran0_above_kept]}]
  dict set res ok $ok
  return $res
}

proc ::icary::ret::report {r} {
  set s "ok [dict get $r ok]\n"
  dict for {k v} $r {
    if {$k eq "ok"} continue
    append s "$k $v\n"
  }
  return $s
}

# the extracted netlist of a variant or damaged copy with its .subckt renamed
# to the library cell it stands for (so the cell's definition applies)
proc ::icary::ret::asbase {rc top base out} {
  set t [::icary::readfile $rc]
  set re "(?n)^(\\.subckt\\s+)[string map {. \\.} $top](\\s)"
  if {![regsub -nocase $re $t "\\1$base\\2" t]} {
    ::icary::fail [list RET SPICE SUBCKT] "ret::asbase: $rc has no .subckt $top"
  }
  ::icary::writefile $out $t
  return $out
}

# ::icary::ret::dconly --  the DC sweep of both states only, every input at
#   0 V (the sizing study and the damaged copies; one state: the canary
#   banks' order).  Result {hold1 V hold0 V} ("" for a state not held even at
#   vstart).
proc ::icary::ret::dconly {base rc corner dir {states {1 0}}} {
  set ci [cellinfo $base]
  set dir [file normalize $dir]
  file mkdir $dir
  set ports [::icary::sim::ports $rc $base]
  set sep [config separation]
  set res {}
  foreach state $states {
    lassign [_dcdeck $base $ci $corner $rc $ports $state $dir zero] text files
    ::icary::writefile [file join $dir dc$state.sp] $text
    ::icary::tools::ngspice [file join $dir dc$state.sp]
    lassign $files name f
    lassign [_dcrows $f $sep] rows unsettled
    lassign [_vret $rows 1 $sep] v glitches
    dict set res hold$state $v
    dict set res unsettled$state [llength $unsettled]
    dict set res glitches$state [llength $glitches]
  }
  return $res
}

# ---------------------------------------------------------------- canaries

# ::icary::ret::canary --  {state S step K core CELL} of a canary cell (the
#   parameters canary and step of its cells/cells.tcl line; its core cell is
#   the one line of the same function without them); "" for a core cell.
proc ::icary::ret::canary {cell} {
  set cells [::icary::sim::_cells]
  set found 0
  foreach {n f m p} $cells {
    if {$n eq $cell} { set found 1; break }
  }
  if {!$found} {
    ::icary::fail [list RET CELL $cell] "ret::canary: \"$cell\" is not a cell of cells/cells.tcl"
  }
  if {![dict exists $p canary] || [dict get $p canary] eq "none"} { return "" }
  set core {}
  foreach {n2 f2 m2 p2} $cells {
    if {$f2 eq $f && (![dict exists $p2 canary] || [dict get $p2 canary] eq "none")} { lappend core $n2 }
  }
  if {[llength $core] != 1} {
    ::icary::fail [list RET CANARY CORE] "ret::canary: $cell: function $f needs exactly one core cell (a cells/cells.tcl line without canary); found [llength $core]: [join $core {, }]"
  }
  if {![dict exists $p step] || ![string is integer -strict [dict get $p step]] || [dict get $p step] < 1} {
    ::icary::fail [list RET CANARY STEP] "ret::canary: $cell: canary [dict get $p canary] needs step 1..9 in cells/cells.tcl"
  }
  return [dict create state [dict get $p canary] step [dict get $p step] core [lindex $core 0]]
}

# ::icary::ret::ladder --  the canary order check.  figs: cell -> corner ->
#   {hold1 V hold0 V} (V "" or "-" when there is no figure).  For every core
#   cell with canaries, every state its canaries lose early and every corner
#   in figs: the core figure and the steps' in step order; a step must lose
#   its state at least `canary spacing` above the step below it (step 1:
#   above the core cell), and the steps must be 1..n without a gap.
#   Result: a list of dicts {core C state S corner K cells {..} values {..}
#   gaps {..} ok 0|1 why ".."}, sorted by core, state (1 first), corner.
proc ::icary::ret::ladder {figs} {
  set sp [config canary spacing]
  set groups {}
  foreach cell [lsort [dict keys $figs]] {
    set c [canary $cell]
    if {$c eq ""} continue
    dict lappend groups [list [dict get $c core] [dict get $c state]] [list [dict get $c step] $cell]
  }
  set out {}
  foreach key [lsort -index 1 -decreasing [lsort -index 0 [dict keys $groups]]] {
    lassign $key core state
    set steps [lsort -integer -index 0 [dict get $groups $key]]
    set cells [concat [list $core] [lmap s $steps {lindex $s 1}]]
    set corners {}
    foreach c $cells {
      if {[dict exists $figs $c]} { lappend corners {*}[dict keys [dict get $figs $c]] }
    }
    foreach k [lsort -unique $corners] {
      set vals {}; set gaps {}; set why {}
      foreach c $cells {
        set v ""
        if {[dict exists $figs $c $k hold$state]} { set v [dict get $figs $c $k hold$state] }
        if {![string is double -strict $v]} {
          lappend why "$c: no hold$state figure"
          set v -
        }
        lappend vals $v
      }
      set i 0
      foreach s $steps {
        incr i
        if {[lindex $s 0] != $i} { lappend why "steps are [join [lmap s $steps {lindex $s 0}] {, }], not 1..[llength $steps]" ; break }
      }
      for {set i 1} {$i < [llength $cells]} {incr i} {
        set a [lindex $vals [expr {$i - 1}]]; set b [lindex $vals $i]
        if {$a eq "-" || $b eq "-"} { lappend gaps -; continue }
        set g [expr {$b - $a}]
        lappend gaps [_g $g]
        if {$g < $sp - 1e-9} {
          set below [expr {$i == 1 ? "the core cell" : "step [expr {$i - 1}]"}]
          lappend why "step $i ([_mv $b] mV) not [_mv $sp] mV above $below ([_mv $a] mV)"
        }
      }
      lappend out [dict create core $core state $state corner $k cells $cells values $vals gaps $gaps \
        ok [expr {![llength $why]}] why [join $why {; }]]
    }
  }
  return $out
}

# ---------------------------------------------------------------- summary

proc ::icary::ret::_mv {v} {
  if {$v eq "" || ![string is double -strict $v]} { return "-" }
  return [format %.0f [expr {$v * 1000}]]
}

# " RAISED: state S from the DC figure D by the transient" for each state
# whose figure the transient confirmation raised, else ""
proc ::icary::ret::_raised {d} {
  set s ""
  foreach st {1 0} {
    if {[dict exists $d raised$st] && [dict get $d raised$st] > 0} {
      append s " RAISED $st: DC [_mv [dict get $d dc$st]] mV, lost at the restore above it"
    }
  }
  return $s
}

# reports/retention.txt from the per-(cell, corner) reports, the sizing
# reports and the damaged copies' reports (all "key value" files)
proc ::icary::ret::summary {files} {
  set rep {}; set siz {}; set mut {}
  foreach f $files {
    set d {}
    foreach l [split [::icary::readfile $f] \n] {
      if {[regexp {^(\S+)\s+(.*)$} $l -> k v]} { dict set d $k $v }
    }
    switch -glob -- [file tail $f] {
      sizing_* { lappend siz $d }
      mut_*    { lappend mut $d }
      default  { lappend rep $d }
    }
  }
  set c [config]
  set s "# Retention voltage of the ICARY retention flip-flops (make retention)\n"
  append s "# Written by scripts/retention.tcl from build/reports/retention/*.txt; method in\n"
  append s "# tcl/icary/retention.tcl and docs/cells.md, settings in char/retention.tcl.\n"
  append s "# Magic RC extraction, ngspice, SLEEP_B = 0, VPWR = 0 V.  hold1/hold0: lowest KAPWR\n"
  append s "# (mV) at which the stored pair keeps the state with a separation >= [dict get $c separation] x KAPWR,\n"
  append s "# KAPWR stepped down by [_mv [dict get $c step]] mV from [dict get $c vstart] V, each step from the previous\n"
  append s "# solution (pseudo-transient continuation, each step brought to rest); worst of\n"
  append s "# every combination of CLK, D (and RESET_B) at 0 V / VDD, named in 'worst', with the\n"
  append s "# spread over the combinations (state 1 / state 0).  BELOW FLOOR: a state kept\n"
  append s "# below the floor: by the skew of a monostable loop (ss), or because the floor's\n"
  append s "# loop has its gated inputs tied to KAPWR where the cell's gating leaves them a\n"
  append s "# few mV off (srdfrtp at tt: 80 against 84 mV).\n"
  append s "# floor: KAPWR (mV) at which the extracted storage loop, opened, reaches loop gain 1.\n"
  append s "# tran: store at 1.8 V, KAPWR ramped to hold+1 step / hold-2 steps, held [expr {[dict get $c tran hold_ns] / 1e6}] ms, back\n"
  append s "# to 1.8 V, VPWR back, SLEEP_B high, Q read: kept/lost (1/0) for state 1 and 0.\n"
  append s "# I: KAPWR current in retention (inputs 0 V) at 1.8 V and at hold + 50 mV (pA).\n"
  append s "# 0.13/0.18 um figures of the first reference (80-120 mV) are context only.\n\n"
  append s [format "%-33s %-8s %5s %5s %5s %5s %-10s %-10s %9s %9s %7s  %s\n" cell corner hold1 hold0 diff floor "tran1+/-" "tran0+/-" I@1.8 I@hold+50 ratio worst]
  foreach d [lsort -command {apply {{a b} {
      set x [string compare [dict get $a cell] [dict get $b cell]]
      expr {$x ? $x : [string compare [dict get $a corner] [dict get $b corner]]}}}} $rep] {
    if {![dict exists $d hold1]} {
      append s [format "%-33s %-8s  (no result: ok [dict get $d ok])\n" [dict get $d cell] [dict get $d corner]]
      continue
    }
    set h1 [dict get $d hold1]; set h0 [dict get $d hold0]
    set i18 [expr {([dict get $d i1_vstart] + [dict get $d i0_vstart]) / 2}]
    set ir [expr {([dict get $d i1_vret] + [dict get $d i0_vret]) / 2}]
    append s [format "%-33s %-8s %5s %5s %5s %5s %-10s %-10s %9.3f %9.4f %7.0f  %s\n" \
      [dict get $d cell] [dict get $d corner] [_mv $h1] [_mv $h0] [_mv [expr {abs($h1 - $h0)}]] [_mv [dict get $d floor]] \
      "[dict get $d tran1_above_kept]/[dict get $d tran1_below_kept]" \
      "[dict get $d tran0_above_kept]/[dict get $d tran0_below_kept]" \
      [expr {$i18 * 1e12}] [expr {$ir * 1e12}] [expr {$i18 / $ir}] \
      "[dict get $d worst1] [dict get $d worst0] (spread [_mv [dict get $d spread1]]/[_mv [dict get $d spread0]] mV)[expr {min($h1, $h0) < [dict get $d floor] - 1e-9 ? " BELOW FLOOR" : ""}][_raised $d]"]
  }
  set figs {}
  foreach d $rep {
    if {[dict exists $d hold1]} {
      dict set figs [dict get $d cell] [dict get $d corner] [dict create hold1 [dict get $d hold1] hold0 [dict get $d hold0]]
    }
  }
  set lad [ladder $figs]
  if {[llength $lad]} {
    append s "\n# Canary ladder: the KAPWR (mV) at or below which each canary loses the state it is\n"
    append s "# weakened for (its hold1 or hold0 above, same method), beside its core cell; step 1 is\n"
    append s "# the nearest the core.  gaps: each step above the one below it (step 1: above the\n"
    append s "# core).  order ok: every gap >= [_mv [dict get $c canary spacing]] mV (the stated minimum spacing;\n"
    append s "# aim [_mv [dict get $c canary aim]] mV at tt_025C; why in char/retention.tcl).  BROKEN names the step.\n"
    append s [format "%-33s %5s %-8s %5s  %-23s %-19s %s\n" core state corner core steps gaps order]
    foreach l $lad {
      set v [dict get $l values]
      append s [format "%-33s %5s %-8s %5s  %-23s %-19s %s\n" [dict get $l core] hold[dict get $l state] [dict get $l corner] \
        [_mv [lindex $v 0]] [join [lmap x [lrange $v 1 end] {_mv $x}] /] [join [lmap x [dict get $l gaps] {_mv $x}] /] \
        [expr {[dict get $l ok] ? "ok" : "BROKEN: [dict get $l why]"}]]
    }
  }
  append s "\n# Sizing study (tt_025C, inputs 0 V, DC sweep only): the starting points and the\n"
  append s "# balanced library cells.  Library cells: see the table above.\n"
  append s [format "%-17s %-33s %-54s %5s %5s %5s  %s\n" variant cell params hold1 hold0 diff note]
  foreach d [lsort -command {apply {{a b} { string compare [dict get $a variant] [dict get $b variant] }}} $siz] {
    set h1 [dict get $d hold1]; set h0 [dict get $d hold0]
    set df [expr {[string is double -strict $h1] && [string is double -strict $h0] ? [_mv [expr {abs($h1 - $h0)}]] : "-"}]
    append s [format "%-17s %-33s %-54s %5s %5s %5s  %s\n" [dict get $d variant] [dict get $d cell] \
      [dict get $d params] [_mv $h1] [_mv $h0] $df [dict get $d note]]
  }
  if {[llength $mut]} {
    append s "\n# Damaged copies (tests/cases/mutants-ret): each must be caught by LVS and by the retention test.\n"
    append s [format "%-24s %-8s %-14s %s\n" mutant lvs retention why]
    foreach d $mut {
      append s [format "%-24s %-8s %-14s %s\n" [dict get $d mutant] \
        [expr {[dict get $d lvs_match] ? "match" : "CAUGHT"}] \
        [expr {[dict get $d ret_caught] ? "CAUGHT" : "missed"}] [dict get $d why]]
    }
  }
  return $s
}

# ::icary::ret::cornertable --  reports/retention-corners.txt from the
#   per-(cell, point) reports of make corners: hold1/hold0 of every cell
#   at every point of the table (char/retention.tcl table), each cell's
#   worst point, and the canary order at every point (ladder), broken
#   points listed, never dropped.  A point without a result is shown as
#   "-" and counted.
proc ::icary::ret::cornertable {files} {
  set figs {}; set tran {}; set flr {}; set rsd {}
  foreach f $files {
    set d {}
    foreach l [split [::icary::readfile $f] \n] {
      if {[regexp {^(\S+)\s+(.*)$} $l -> k v]} { dict set d $k $v }
    }
    if {![dict exists $d cell] || ![dict exists $d corner]} {
      ::icary::fail [list RET TABLE REPORT] "ret::cornertable: $f is not a retention report"
    }
    if {[dict exists $d hold1]} {
      dict set figs [dict get $d cell] [dict get $d corner] [dict create hold1 [dict get $d hold1] hold0 [dict get $d hold0]]
      dict set tran [dict get $d cell] [dict get $d corner] [expr {[dict get $d tran1_above_kept] && [dict get $d tran0_above_kept]}]
      dict set flr [dict get $d cell] [dict get $d corner] [expr {[dict exists $d floor] ? [dict get $d floor] : ""}]
      dict set rsd [dict get $d cell] [dict get $d corner] $d
    }
  }
  # a figure below the loop floor: the opened loop is monostable there and
  # the sweep follows the state its skew favours (marked *)
  set fig {apply {{v fl} {
    set m [::icary::ret::_mv $v]
    if {[string is double -strict $v] && [string is double -strict $fl] && $v < $fl - 1e-9} { append m * }
    return $m
  }}}
  set rs {apply {{d st} { expr {[dict exists $d raised$st] && [dict get $d raised$st] > 0 ? "r" : ""} }}}
  set secs [config table sections]
  set temps [config table temps]
  set pts [tablecorners]
  set c [config]
  set s "# Retention voltage at every corner and temperature (make corners)\n"
  append s "# Written by scripts/retention.tcl from build/reports/retention/*.txt; the method of\n"
  append s "# reports/retention.txt (DC sweep by pseudo-transient continuation on the Magic RC\n"
  append s "# extraction, transient confirmation at hold + 1 step) at every point of the table in\n"
  append s "# char/retention.tcl: sections [join $secs {, }] at [join $temps {, }] C; inputs at the two\n"
  append s "# extremes (every combination at tt_025C).  hold1/hold0 in mV; *: below the loop\n"
  append s "# floor (the opened storage loop is monostable there and the sweep follows the state\n"
  append s "# its skew favours: not a retention voltage; the cell's is the higher figure);\n"
  append s "# r: raised above the DC figure until the transient (50 ms KAPWR ramps, 1 ms hold,\n"
  append s "# restore) kept the state one step above; t: not kept even [config tran raise_max] steps above; -: no result.\n"
  set cells [lsort [dict keys $figs]]
  set missing 0
  foreach sec $secs {
    append s "\n[format %-33s "section $sec"]"
    foreach t $temps { append s [format " %11s" "$t C"] }
    append s "\n"
    foreach cell $cells {
      append s [format %-33s $cell]
      foreach t $temps {
        set k [lindex $pts [expr {[lsearch $secs $sec] * [llength $temps] + [lsearch $temps $t]}]]
        if {[dict exists $figs $cell $k]} {
          set fl [dict get $flr $cell $k]
          set rd [dict get $rsd $cell $k]
          set x "[{*}$fig [dict get $figs $cell $k hold1] $fl][{*}$rs $rd 1]/[{*}$fig [dict get $figs $cell $k hold0] $fl][{*}$rs $rd 0][expr {[dict get $tran $cell $k] ? "" : "t"}]"
        } else {
          set x -; incr missing
        }
        append s [format " %11s" $x]
      }
      append s "\n"
    }
  }
  append s "\n# Worst point of each cell: the highest retention voltage (either state) in the table.\n"
  append s [format "%-33s %-8s %5s  %s\n" cell point mV state]
  foreach cell $cells {
    set wv -1; set wk ""; set ws ""
    foreach k $pts {
      if {![dict exists $figs $cell $k]} continue
      foreach st {1 0} {
        set v [dict get $figs $cell $k hold$st]
        if {[string is double -strict $v] && $v > $wv} { set wv $v; set wk $k; set ws hold$st }
      }
    }
    append s [format "%-33s %-8s %5s  %s\n" $cell $wk [_mv $wv] $ws]
  }
  # the canary order at every point of the table only
  set tf {}
  dict for {cell byk} $figs {
    dict for {k v} $byk { if {$k in $pts} { dict set tf $cell $k $v } }
  }
  set lad [ladder $tf]
  set nb 0
  append s "\n# Canary order at every point (spacing >= [_mv [dict get $c canary spacing]] mV, as reports/retention.txt):\n"
  append s [format "%-33s %5s %-8s %5s  %-23s %-19s %s\n" core state point core steps gaps order]
  foreach l $lad {
    set v [dict get $l values]
    if {![dict get $l ok]} { incr nb }
    append s [format "%-33s %5s %-8s %5s  %-23s %-19s %s\n" [dict get $l core] hold[dict get $l state] [dict get $l corner] \
      [_mv [lindex $v 0]] [join [lmap x [lrange $v 1 end] {_mv $x}] /] [join [lmap x [dict get $l gaps] {_mv $x}] /] \
      [expr {[dict get $l ok] ? "ok" : "BROKEN: [dict get $l why]"}]]
  }
  append s "\npoints [llength $pts] cells [llength $cells] missing $missing order_checks [llength $lad] order_broken $nb\n"
  return $s
}
