# retention.tcl -- the lowest always-on supply at which a retention
# flip-flop keeps its state, found on the Magic RC extraction (ngspice).
#
#   ::icary::ret::config ?key ...?              settings (char/retention.tcl)
#   ::icary::ret::cellinfo cell                 definition + retention key
#   ::icary::ret::run cell corner rc dir        -> result dict (one cell, corner)
#   ::icary::ret::report result                 "key value" text
#   ::icary::ret::sweep cell ci corner red ports state dir which
#                                               the DC sweeps of one state,
#                                               convergence checked
#   ::icary::ret::confirm ...                   one transient confirmation
#   ::icary::ret::converged / atrest / restored the gates (figure, equilibrium,
#                                               restore), "" or why not
#   ::icary::ret::dconly base rc corner dir     DC figures only (sizing, banks)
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
#   text-labelled in the layout) starts at the state's polarity.
# - DC sweep: ngspice's DC transfer curve of KAPWR from vstart down in
#   steps of `step` V to 0 V, each point's Newton iteration started from
#   the previous point's solution (continuation), on the extraction with R
#   shorted and C dropped (_reduce), at the `dc` settings (gmin 1e-18,
#   abstol 1e-18).  It starts from the stored state clamped at vstart, then
#   released, over `dc pad` points at vstart (ngspice's first prediction
#   has no history; without them srlfdfxtp_1 at ss 100 C landed on the
#   loop's unstable middle solution).  A state is held at a level while
#   the pair keeps its polarity with a separation of at least `separation`
#   x KAPWR; the figure is the lowest level from which every level above is
#   held; a state apart again below the first failure, above the loop
#   floor, is an error (not a clean sweep).  The worst combination is swept
#   again at the `converge` settings (gmin, abstol, reltol tighter,
#   `substeps` points a step): the figure must not move (converged), or it
#   is an error.  A second DC method, written apart (tcl/icary/dcop.tcl),
#   checks every figure (tests/dcop.test).
# - The cell's retention voltage is the higher of its two states' figures.
#   Below it the loop has one state: the lower figure is where the sweep of
#   that default state ends, reported as such, never as a figure.
# - Transient confirmation (confirm), on the extraction with R shorted and C
#   kept: at the figure + 1 step and - 2 steps the deck starts in retention
#   at that level from the DC solution (its operating point must be the
#   DC sweep's pair within `tran eq_tol`), KAPWR ramps back to vstart,
#   inputs low, VPWR back, SLEEP_B high, and Q is read.  Above, the state
#   must come back (else the figure is raised a step: a real loss on the
#   ramp back); below, it is lost, or read back as the loop's default state
#   where the DC solution there holds no other state (said so, never
#   counted as kept).  A Q that differs from a fully restored pair is an
#   error (the deck flipped it).  The other start (a store at vstart, a
#   ramp down and a hold until the pair is at the DC solution) is checked
#   the same way (atrest) and used by the closed loop.
# - Floor: the storage loop's devices as extracted (sizes and junction
#   areas), their other gates on KAPWR as the gating holds them in
#   retention, broken open at the node pair: the loop transfer out(in) at
#   each KAPWR; the floor is the lowest KAPWR at which the slope at its
#   middle fixed point exceeds 1 (bistable).  The junction areas matter:
#   the same loop from the LVS schematic (no areas) merges at 85 mV where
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

# ::icary::ret::_levels --  the KAPWR steps of the pseudo-transient
#   staircase (_ptcdeck): from vstart down by `step` to the last step above 0 V.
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
# checked, and the LVS schematic's path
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
# driving B keep their gates; every other gate net at its retention value
# (INIT: net -> 1 on KAPWR, 0 on VGND; a net not named there on KAPWR, as
# the gating NANDs' outputs of the NAND latches), VPWR off (0 V).  A
# transmission-gate slave reaches the master through its TG: that TG's
# gates (cks 0, ckn 1 in the definition) keep it off, as in retention.
proc ::icary::ret::_openloop {devs a b {init {}}} {
  set out ""
  set i 0
  foreach dv $devs {
    lassign $dv d g s bulk m rest
    if {$g eq $b} {
      set g in
    } elseif {$g ne $a} {
      set g [expr {[dict exists $init $g] && ![dict get $init $g] ? 0 : "KAPWR"}]
    }
    set nets [lmap n [list $d $g $s $bulk] {
      switch -- $n { VPB { set n KAPWR } VNB - VGND - VPWR { set n 0 } default { set n } }
    }]
    append out "XL[incr i] $nets $m $rest\n"
  }
  return $out
}

# ---------------------------------------------------------------- decks

proc ::icary::ret::_g {v} { return [format %.6g $v] }

# the solver options of a settings dict (char/retention.tcl dc, or dc
# merged with converge): ".option" words
proc ::icary::ret::_opts {d} {
  set out {}
  foreach k {gmin abstol reltol itl2} {
    if {[dict exists $d $k]} { lappend out $k=[dict get $d $k] }
  }
  return [join $out " "]
}

# ::icary::ret::tranopts --  the solver settings of a transient deck: dc
#   with tran solver over it
proc ::icary::ret::tranopts {} { return [dict merge [config dc] [config tran solver]] }

#   opts: the solver settings (default char/retention.tcl dc); with mm 1
#   the section's mismatch models (<section>_mm), with seed their seed.
#   The models are binned (::icary::tools::models) for the netlists
#   binfrom (default: rc).
proc ::icary::ret::_head {title corner rc {opts ""} {binfrom ""}} {
  set c [corner $corner]
  if {$opts eq ""} { set opts [config dc] }
  set sec [dict get $c section]
  if {[dict exists $opts mm] && [dict get $opts mm]} { append sec _mm }
  if {$binfrom eq ""} { set binfrom [expr {$rc eq "" ? {} : [list $rc]}] }
  set lib [::icary::tools::models $sec $binfrom]
  set s "* $title (written by tcl/icary/retention.tcl)\n"
  append s ".include \"$lib\"\n"
  if {$rc ne ""} { append s ".include \"$rc\"\n" }
  append s ".temp [dict get $c temp]\n"
  # KLU: ngspice's default sparse solver orders the matrix by the order of
  # the netlist's elements, and the same extracted netlist with its C lines
  # in four different orders took 20 s to 293 s for one DC-sweep deck (the
  # same figures); KLU took 11 s on every order
  append s ".option [_opts $opts] noinit klu\n"
  if {[dict exists $opts seed]} { append s ".option seed=[dict get $opts seed]\n" }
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

# the retention bench's connections: a source VI_<pin> at 0 V on every hold
# input (set by alter), and the instance's net map (supplies as in
# retention, other outputs on their own nets).  Result {sources map}.
proc ::icary::ret::_bench {ci ports} {
  set s ""
  set map [dict create VGND 0 VNB 0 VPB KAPWR KAPWR KAPWR VPWR VPWR SLEEP_B SLEEP_B]
  foreach p [dict get $ci ret hold_inputs] {
    append s "VI_$p $p 0 0\n"
    dict set map $p $p
  }
  foreach p $ports {
    if {![dict exists $map $p]} { dict set map $p OUT_$p }
  }
  return [list $s $map]
}

# the pseudo-transient staircase (the closed loop's controller, loop.tcl):
# one copy of the cell; KAPWR steps down by `step`, each step a short ramp
# and a hold of `ptc hold_s` seconds, so every step starts from the previous
# step's solution and ends at rest (checked when read: a step whose stored
# pair still moves by more than `ptc settle_v` over the last tenth of its
# hold does not count as held).  The input combinations run one after the
# other (alter) in the same deck.  Solver settings: dc with tran solver (a
# transient).
#   which: auto (every combination at the corners of combos_all_at, the two
#   extremes elsewhere), extremes, or zero (every input at 0 V).  levels: the
#   KAPWR levels, from vstart (default: _levels; the closed loop, loop.tcl).
proc ::icary::ret::_ptcdeck {cell ci corner rc ports state dir {which auto} {levels ""}} {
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
  set s [_head "retention staircase (pseudo-transient): $cell at $corner, holding $state" $corner $rc [tranopts]]
  append s ".option method=gear\n"
  append s "VK KAPWR 0 PWL([join $pts { }])\nVP VPWR 0 0\nVSL SLEEP_B 0 0\n"
  lassign [_bench $ci $ports] src map
  append s $src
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
  foreach combo [_pick $ci $corner $which] {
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

# the input combinations of a sweep: auto (every combination at the
# corners of combos_all_at, the two extremes elsewhere), extremes, zero
# (every input at 0 V)
proc ::icary::ret::_pick {ci corner which} {
  set combos [_combos [dict get $ci ret hold_inputs]]
  if {$which eq "zero"} {
    return [lrange $combos 0 0]
  } elseif {$which eq "extremes" || $corner ni [config combos_all_at]} {
    # the two extremes: every input at 0 V, every input at VDD
    return [list [lindex $combos 0] [lindex $combos end]]
  }
  return $combos
}

# ::icary::ret::_reduce --  the RC extraction with every R shorted (its two
#   segment names net.tN / net.nN merged into net) and, unless KEEPC, every
#   C dropped: the DC sweep's netlist (a capacitor carries no current at
#   DC, a wiring R of at most a few kOhm drops fA x kOhm), and with KEEPC
#   the transient's, so that its operating point is the DC sweep's
#   solution (the full RC netlist's differs by up to 2 mV next to a
#   failure: srlfdfxtp_1 at ss 25 C, 160 mV, 148.6 / 18.4 against 150.7 /
#   17.3 mV; its DC sweep took 10 min against 1 s, through repeated
#   restarts).  Shorting the wiring R moves restore edges by RC = kOhm x
#   fF, ps.  A capacitor whose two ends become one net is dropped.  An R
#   joining two different nets fails (it would be a real resistor).
proc ::icary::ret::_reduce {rc out {keepc 0}} {
  set seg {\.[tn][0-9]+$}
  set lines {}
  foreach l [split [string map [list "\n+" " "] [::icary::readfile $rc]] \n] {
    if {[regexp -nocase {^\s*(r\S*)\s+(\S+)\s+(\S+)} $l -> name a b]} {
      set na [regsub $seg $a {}]
      set nb [regsub $seg $b {}]
      if {$na ne $nb} {
        ::icary::fail [list RET REDUCE $name] "ret::_reduce: $rc: $name joins nets $na and $nb; only segments of one net may be shorted"
      }
      continue
    }
    if {[regexp -nocase {^\s*(c\S*)\s+(\S+)\s+(\S+)} $l -> name a b]} {
      if {!$keepc || [regsub $seg $a {}] eq [regsub $seg $b {}]} continue
    }
    lappend lines [join [lmap w [split $l " "] { regsub $seg $w {} }] " "]
  }
  ::icary::writefile $out "[string trimright [join $lines \n]]\n"
  return $out
}

# ::icary::ret::_dcdeck --  the DC sweep deck of one state on the DC netlist
#   RED (_reduce): for each combination in turn (alter), ngspice's DC transfer
#   curve of KAPWR from vstart to 0 V in steps of step/sub: continuation,
#   each point's Newton iteration started from the previous point's
#   solution; the first point is the operating point at vstart, started
#   from the stored state (.nodeset on the pair and the gating nodes).
#   opts: the solver settings (char/retention.tcl dc, or dc with converge).
#   Columns written per combination: kap, the pair's separation (one minus
#   zero of the state), the KAPWR current, v(one), v(zero).
#   Result {deck {name file ...}}.
#   copies > 1: that many instances x1..xn (the mismatch samples: opts mm
#   and seed), each with its own clamps, and the columns kap s1 .. sn (each
#   copy's separation) instead.
proc ::icary::ret::_dcdeck {cell ci corner red ports state dir combos opts sub tag {copies 1}} {
  lassign [dict get $ci ret nodes] one zero
  set vdd [config vstart]
  set s [_head "retention DC sweep (continuation): $cell at $corner, holding $state" $corner $red $opts]
  # KAPWR follows the swept S, held at vstart for the first `pad` points
  append s "VS S 0 $vdd\nBK KAPWR 0 V=min(v(S),$vdd)\nVP VPWR 0 0\nVSL SLEEP_B 0 0\n"
  lassign [_bench $ci $ports] src map
  append s $src
  for {set c 1} {$c <= $copies} {incr c} {
    set m $map
    if {$copies > 1} { foreach p $ports { if {[string match OUT_* [dict get $m $p]]} { dict set m $p OUT${c}_$p } } }
    append s [_inst x$c $cell $ports $m]
  }
  set hi [expr {$state ? $one : $zero}]
  set lo [expr {$state ? $zero : $one}]
  set init [list $hi 1 $lo 0]
  if {[dict exists $ci ret init]} { lappend init {*}[dict get $ci ret init] }
  # the stored state: the pair and the gating nodes clamped (dc clamp_s to
  # their values) over the first half of the points at vstart, released
  # for the second half (a .nodeset alone let srlfdfxtp_1 at ss 100 C
  # start in the other state, and gmin 1e-21 start srlfdfxtp_1 at ss 25 C
  # there after gmin stepping)
  set st [expr {[config step] / double($sub)}]
  set pad [dict get $opts pad]
  set rel [_g [expr {$vdd + ($pad / 2 - 0.5) * $st}]]
  set i 0
  set ns {}
  for {set c 1} {$c <= $copies} {incr c} {
    foreach {n v} $init {
      append s "BCL[incr i] x$c.$n 0 I=(v(S) > $rel ? [dict get $opts clamp_s] : 0) * (v(x$c.$n) - [expr {$v * $vdd}])\n"
      lappend ns "v(x$c.$n)=[expr {$v * $vdd}]"
    }
  }
  append s ".nodeset [join $ns { }]\n"
  append s ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
  set files {}
  foreach combo $combos {
    set name [_cname $state $combo]
    dict for {p v} $combo { append s "alter VI_$p dc = [expr {$v * $vdd}]\n" }
    append s "dc VS [_g [expr {$vdd + [dict get $opts pad] * $st}]] 0 -[_g $st]\n"
    set f [file join $dir ${tag}_$name.txt]
    append s "let kap = v(KAPWR)\n"
    if {$copies == 1} {
      append s "let sep = v(x1.$hi) - v(x1.$lo)\nlet ikap = -i(BK)\n"
      append s "let vone = v(x1.$one)\nlet vzero = v(x1.$zero)\n"
      append s "wrdata $f kap sep ikap vone vzero\n"
    } else {
      set cols {}
      for {set c 1} {$c <= $copies} {incr c} {
        append s "let s$c = v(x$c.$hi) - v(x$c.$lo)\n"
        lappend cols s$c
      }
      append s "wrdata $f kap [join $cols { }]\n"
    }
    lappend files $name $f
  }
  append s ".endc\n.end\n"
  return [list $s $files]
}

# rows {kap sep ikap} of a DC sweep file at the sweep's levels (every
# sub-th point), and the pair {vone vzero} at each level (dict, levels as
# _g); the first level must be vstart and the levels must step by `step`
proc ::icary::ret::_dcdata {file sub} {
  lassign [_readdata $file] hdr raw
  set step [config step]
  set vdd [config vstart]
  # the first `pad` points are at vstart (the first half with the stored
  # state clamped): ngspice's first prediction (the second point)
  # extrapolates from an empty history and can land on the loop's unstable
  # middle solution (srlfdfxtp_1, ss 100 C, CLK = D = 1.8 V: the pair
  # 0.86 / 0.80 V with 5 uA through it at 1.795 V); equal points make the
  # extrapolation exact.  The last two (released) must agree.
  set pad [config dc pad]
  if {[llength $raw] <= $pad} { ::icary::fail [list RET DATA] "ret: $file: [llength $raw] points, no more than the $pad at vstart" }
  lassign [lindex $raw $pad-1] - ka sa
  lassign [lindex $raw $pad] - kb sb
  if {abs($ka - $vdd) > 1e-9 || abs($kb - $vdd) > 1e-9 || abs($sa - $sb) > [config dc reltol] * $vdd} {
    ::icary::fail [list RET SETTLE] "ret: $file: the continuation did not settle at [_g $vdd] V (separation [_g $sa] then [_g $sb] V)"
  }
  set raw [lrange $raw $pad end]
  set rows {}; set pairs {}
  set k 0
  for {set j 0} {$j < [llength $raw]} {incr j $sub} {
    lassign [lindex $raw $j] - kap sep ikap vone vzero
    set want [expr {$vdd - $k * $step}]
    if {abs($kap - $want) > 1e-6} {
      ::icary::fail [list RET DATA] "ret: $file: point $j is at $kap V, expected [_g $want] V (step [config step] V / $sub)"
    }
    set v [_g [expr {abs($want) < 1e-9 ? 0 : $want}]]
    lappend rows [list $v $sep $ikap]
    dict set pairs $v [list $vone $vzero]
    incr k
  }
  if {$k < 2} { ::icary::fail [list RET DATA] "ret: $file: $k levels" }
  return [list $rows $pairs]
}

# run a DC deck; the log must show that no compatibility mode was chosen
# (ngspice's hs compatibility makes every DC point a fresh operating point:
# no continuation)
proc ::icary::ret::_dcrun {deck} {
  ::icary::tools::ngspice $deck
  set log [::icary::readfile [file rootname $deck].log]
  if {![string match "*No compatibility mode selected*" $log]} {
    ::icary::fail [list RET NGSPICE COMPAT] "ret: $deck: ngspice ran in a compatibility mode (the DC sweep would not be a continuation); remove ngbehavior from .spiceinit / spinit"
  }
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
  set s [_head "storage-loop floor: $cell at $corner" $corner "" "" [list $rc]]
  append s "VK KAPWR 0 $fhi\nVF FRAC 0 0\nBIN in 0 V=v(FRAC)*v(KAPWR)\n"
  append s [_openloop $devs $a $b [expr {[dict exists $ci ret init] ? [dict get $ci ret init] : {}}]]
  append s ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
  append s "dc VF 0 1 [config floor frac_step] VK $flo $fhi $fstep\n"
  append s "wrdata $datafile v(KAPWR) v(in) v($b)\n.endc\n.end\n"
  return $s
}

proc ::icary::ret::_pwl {pts} {
  return "PWL([join [lmap {a b} $pts {list [format %.12g $a] $b}] { }])"
}

# ::icary::ret::_trantimes --  the instants (s) of the retention transient
#   at a hold of HOLD s: store, SLEEP_B low, VPWR off, inputs at their
#   retention values, KAPWR ramped down (k1 -> k2), held (k2 -> k3), ramped
#   back (k3 -> k4), the restored pair read at rest, inputs low, VPWR back,
#   SLEEP_B high, Q read
proc ::icary::ret::_trantimes {hold {down 1}} {
  set t [config tran]
  set n 1e-9
  set d [dict create clk [expr {5 * $n}] sl [expr {20 * $n}] vp [expr {30 * $n}] in [expr {45 * $n}] k1 [expr {50 * $n}]]
  dict set d k2 [expr {[dict get $d k1] + ($down ? [dict get $t ramp_s] : 0)}]
  dict set d k3 [expr {[dict get $d k2] + $hold}]
  dict set d k4 [expr {[dict get $d k3] + [dict get $t ramp_s]}]
  dict set d rest [expr {[dict get $d k4] + 5 * $n}]
  dict set d in2 [expr {[dict get $d k4] + 10 * $n}]
  dict set d vp2 [expr {[dict get $d in2] + 10 * $n}]
  dict set d sl2 [expr {[dict get $d vp2] + (10 + [dict get $t vpwr_ns] + [config restore_wait_ns]) * $n}]
  dict set d read [expr {[dict get $d sl2] + [dict get $t read_ns] * $n}]
  dict set d end [expr {[dict get $d read] + [dict get $t read_ns] * $n}]
  return $d
}

# a linear ramp from (t0, v0) to (t1, v1) as n PWL segments (each corner
# a breakpoint: the solver's steps on the ramp are at most (t1 - t0) / n)
proc ::icary::ret::_ramp {t0 v0 t1 v1 n} {
  set out {}
  for {set i 1} {$i <= $n} {incr i} {
    lappend out [expr {$t0 + ($t1 - $t0) * $i / double($n)}] [_g [expr {$v0 + ($v1 - $v0) * $i / double($n)}]]
  }
  return $out
}

# transient deck: a copy per test {state voltage}, each with its own KAPWR
# (store at vstart, SLEEP_B low, VPWR off, the inputs at the state's worst
# values, KAPWR ramped to the test voltage in tran ramp_s (ramp_points
# breakpoints), held HOLD s with solver steps up to tran tmax_s (nothing
# switches), ramped back, inputs low, VPWR back, SLEEP_B high, Q read).
# From the end of the ramp back to the read the solver is held to steps of
# at most tran edge_bp_ns by breakpoints, so no restore edge is crossed in
# one step.  Results per copy i: q_i (Q at the read), a_i / b_i (the pair's
# one / zero node at the end of the hold), ra_i / rb_i (the same when KAPWR
# is back, before VPWR returns).
#   fromdc: {vone vzero} -- the other start: the deck begins in retention at
#   the test voltage (VPWR off, SLEEP_B low, inputs at their worst values),
#   its operating point found from the pair at these values (the DC
#   solution there, .nodeset), and goes straight to the ramp back (no
#   store, no hold): the restore from the DC solution.
proc ::icary::ret::_trandeck {cell ci corner rc ports tests worst {hold ""} {fromdc ""}} {
  set vdd [config vstart]
  set t [config tran]
  if {$hold eq ""} { set hold [lindex [dict get $t holds] 0] }
  set dn [expr {$fromdc eq ""}]
  if {!$dn} { set hold 0 }
  set tm [_trantimes $hold $dn]
  dict with tm {}

  set np [dict get $t ramp_points]
  set e 1e-10
  set vpr [expr {[dict get $t vpwr_ns] * 1e-9}]
  set s [_head "retention transient: $cell at $corner, hold $hold s" $corner $rc [tranopts]]
  append s ".option method=gear\n"
  # (fromdc: in retention from the start, the store and the way down left out)
  set head [expr {$dn ? [list 0 $vdd $vp $vdd [expr {$vp + $vpr}] 0] : [list 0 0]}]
  append s "VP VPWR 0 [_pwl [list {*}$head $vp2 0 [expr {$vp2 + $vpr}] $vdd]]\n"
  set head [expr {$dn ? [list 0 $vdd $sl $vdd [expr {$sl + $e}] 0] : [list 0 0]}]
  append s "VSL SLEEP_B 0 [_pwl [list {*}$head $sl2 0 [expr {$sl2 + $e}] $vdd]]\n"
  # breakpoints every edge_bp_ns through the restore (a source of its own)
  set bp {}
  set dt [expr {[dict get $t edge_bp_ns] * 1e-9}]
  set n [expr {int(ceil(($end - $k4) / $dt))}]
  for {set i 0} {$i <= $n} {incr i} { lappend bp [expr {$k4 + $i * $dt}] [expr {($i % 2) * 1e-3}] }
  append s "VBP BP 0 [_pwl $bp]\nRBP BP 0 1k\n"
  set i 0
  set names {}
  foreach test $tests {
    lassign $test state vt
    incr i
    lappend names $i
    set w [dict get $worst $state]
    set map [dict create VGND 0 VNB 0 VPB K$i KAPWR K$i VPWR VPWR SLEEP_B SLEEP_B Q Q$i]
    if {$dn} {
      set kp [list 0 $vdd $k1 $vdd {*}[_ramp $k1 $vdd $k2 $vt $np] $k3 $vt {*}[_ramp $k3 $vt $k4 $vdd $np]]
    } else {
      set kp [list 0 $vt $k3 $vt {*}[_ramp $k3 $vt $k4 $vdd $np]]
    }
    append s "VK$i K$i 0 [_pwl $kp]\n"
    foreach p [dict get $ci ret hold_inputs] {
      set wv [expr {[dict get $w $p] * $vdd}]
      # CLK: the store edge, then the worst value in retention, then low;
      # D: the state, then the worst value, then low; RESET_B: inactive
      # (high) when storing and restoring
      switch -- $p {
        CLK { set head [list 0 0 $clk 0 [expr {$clk + $e}] $vdd [expr {$clk + 5e-9}] $vdd [expr {$clk + 5e-9 + $e}] 0 $in 0]; set fin 0 }
        D { set head [list 0 [expr {$state * $vdd}] $in [expr {$state * $vdd}]]; set fin 0 }
        default { set head [list 0 $vdd $in $vdd]; set fin $vdd }
      }
      if {$dn} {
        set pts [list {*}$head [expr {$in + $e}] $wv]
      } else {
        set pts [list 0 $wv]
      }
      append s "VI${i}_$p ${p}$i 0 [_pwl [list {*}$pts $in2 $wv [expr {$in2 + $e}] $fin]]\n"
      dict set map $p ${p}$i
    }
    append s [_inst x$i $cell $ports $map]
    append s "CL$i Q$i 0 [config tran load_ff]f\n"
  }
  lassign [dict get $ci ret nodes] one zero
  if {!$dn} {
    set ns {}
    foreach i $names test $tests {
      lassign $test state vt
      lappend ns "v(x$i.$one)=[lindex $fromdc 0]" "v(x$i.$zero)=[lindex $fromdc 1]"
      if {[dict exists $ci ret init]} {
        foreach {n f} [dict get $ci ret init] { lappend ns "v(x$i.$n)=[expr {$f * $vt}]" }
      }
    }
    append s ".nodeset [join $ns { }]\n"
  }
  append s ".control\nset num_threads=1\n"
  append s "tran [dict get $t step_ns]n [format %.12g $end] 0 [dict get $t tmax_s]\n"
  foreach i $names {
    append s "meas tran q_$i find v(Q$i) at=[format %.12g $read]\n"
    append s "meas tran a_$i find v(x$i.$one) at=[format %.12g $k3]\n"
    append s "meas tran b_$i find v(x$i.$zero) at=[format %.12g $k3]\n"
    append s "meas tran ra_$i find v(x$i.$one) at=[format %.12g $rest]\n"
    append s "meas tran rb_$i find v(x$i.$zero) at=[format %.12g $rest]\n"
    append s "echo \"RESULT q_$i=\$&q_$i a_$i=\$&a_$i b_$i=\$&b_$i ra_$i=\$&ra_$i rb_$i=\$&rb_$i\"\n"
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
proc ::icary::ret::_ptcrows {file sep {levels ""}} {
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

# ::icary::ret::converged --  "" when the figure at the converge settings
#   (TIGHT) is within converge tol of the figure at the dc settings (BASE),
#   else why not ("" figures: not held at vstart)
proc ::icary::ret::converged {base tight} {
  set tol [config converge tol]
  if {![string is double -strict $base] || ![string is double -strict $tight]} {
    return "no figure (dc settings: \"$base\", converge settings: \"$tight\")"
  }
  if {abs($base - $tight) > $tol + 1e-9} {
    return "[_mv $base] mV at [_opts [config dc]] but [_mv $tight] mV at [_opts [dict merge [config dc] [config converge]]] (step / [config converge substeps]); allowed difference [_mv $tol] mV"
  }
  return ""
}

# ::icary::ret::sweep --  the DC sweeps of one state on the DC netlist RED
#   (_reduce): every combination WHICH picks (_pick), the worst (highest figure)
#   named; the worst combination again at the converge settings with
#   converge substeps continuation steps per step, whose figure must agree
#   (converged).  Result dict: hold worst spread conv, dc_<combo>,
#   glitches_<combo> (steps apart again below the first failure), rows /
#   pairs (the worst combination's sweep), rows0 (every input at 0 V), combo
#   (the worst combination, pin -> 0|1).
proc ::icary::ret::sweep {cell ci corner red ports state dir which} {
  set sep [config separation]
  set combos [_pick $ci $corner $which]
  lassign [_dcdeck $cell $ci $corner $red $ports $state $dir $combos [config dc] 1 dc] text files
  set deck [file join $dir dc$state.sp]
  ::icary::writefile $deck $text
  _dcrun $deck
  set res {}
  set wv -1; set mn inf
  foreach combo $combos {name f} $files {
    lassign [_dcdata $f 1] rows pairs
    lassign [_vret $rows 1 $sep] v glitches
    if {$v eq ""} {
      ::icary::fail [list RET HOLD] "ret: $cell $corner: state $state ($name) is not held even at [config vstart] V"
    }
    dict set res dc_$name $v
    dict set res glitches_$name $glitches
    if {$v > $wv} {
      set wv $v
      dict set res worst $name
      dict set res combo $combo
      dict set res rows $rows
      dict set res pairs $pairs
    }
    set mn [expr {min($mn, $v)}]
    if {[lsearch -exact [dict values $combo] 1] < 0} { dict set res rows0 $rows }
  }
  dict set res hold $wv
  dict set res spread [_g [expr {$wv - $mn}]]
  # convergence: the worst combination at tighter settings, finer steps
  set sub [config converge substeps]
  set tight [dict merge [config dc] [config converge]]
  lassign [_dcdeck $cell $ci $corner $red $ports $state $dir [list [dict get $res combo]] $tight $sub cv] text files
  set deck [file join $dir cv$state.sp]
  ::icary::writefile $deck $text
  _dcrun $deck
  lassign [_dcdata [lindex $files 1] $sub] crows
  set cv [lindex [_vret $crows 1 $sep] 0]
  dict set res conv $cv
  set why [converged $wv $cv]
  if {$why ne ""} {
    ::icary::fail [list RET CONVERGE] "ret: $cell $corner: state $state ([dict get $res worst]) not converged: $why"
  }
  return $res
}

# ::icary::ret::atrest --  "" when the pair {a b} at the end of a hold is the
#   DC solution DC {vone vzero} within tran eq_tol on both nodes, else why not
proc ::icary::ret::atrest {a b dc} {
  set tol [config tran eq_tol]
  lassign $dc x y
  if {abs($a - $x) > $tol + 1e-12 || abs($b - $y) > $tol + 1e-12} {
    return "pair [_mv3 $a]/[_mv3 $b] mV, DC solution [_mv3 $x]/[_mv3 $y] mV (allowed [_mv3 $tol] mV a node)"
  }
  return ""
}
proc ::icary::ret::_mv3 {v} { return [format %.1f [expr {$v * 1000}]] }
proc ::icary::ret::_logic {v} {
  set vdd [config vstart]
  expr {$v > 0.8 * $vdd ? 1 : ($v < 0.2 * $vdd ? 0 : "x")}
}

# ::icary::ret::confirm --  the retention transient of STATE at KAPWR = VT
#   (one copy a deck), held for each of tran holds in turn until the pair
#   at the end of the hold is the DC solution DCPAIR {vone vzero} at VT
#   (atrest); no hold reaching it is an error.  The pair once KAPWR is back
#   (before VPWR returns) is the restored state; a Q that differs from a
#   fully restored pair is an error (the deck flipped it), never a figure.
#   Result {q 1|0|x restored 1|0|x hold S a V b V}.
#   fromdc 1: the deck starts from the DC solution instead (_trandeck
#   fromdc; hold 0), whose operating point must be that solution (atrest).
proc ::icary::ret::confirm {cell ci corner rc ports state vt worst dcpair dir tag {fromdc 0}} {
  set why ""
  foreach hold [expr {$fromdc ? 0 : [config tran holds]}] {
    set deck [file join $dir tran_${tag}.sp]
    ::icary::writefile $deck [_trandeck $cell $ci $corner $rc $ports [list [list $state $vt]] $worst $hold [expr {$fromdc ? $dcpair : ""}]]
    set r [::icary::tools::ngspice $deck {q_1 a_1 b_1 ra_1 rb_1}]
    set why [atrest [dict get $r a_1] [dict get $r b_1] $dcpair]
    if {$why eq ""} break
  }
  if {$why ne ""} {
    ::icary::fail [list RET EQUILIBRIUM] "ret: $cell $corner: state $state at [_mv $vt] mV: not at the DC solution [expr {$fromdc ? "at the start" : "at the end of the longest hold ($hold s)"}]: $why"
  }
  lassign [restored [dict get $r ra_1] [dict get $r rb_1] [dict get $r q_1]] p q why
  if {$why ne ""} {
    ::icary::fail [list RET RESTORE] "ret: $cell $corner: state $state at [_mv $vt] mV: $why ([file tail $deck])"
  }
  return [dict create q $q restored $p hold $hold a [dict get $r a_1] b [dict get $r b_1]]
}

# ::icary::ret::restored --  {pair q why}: the restored pair's state (one
#   node RA, zero node RB, once KAPWR is back: 1 or 0 when they are half
#   the supply apart, else x), Q's logic value, and why the two disagree
#   ("" when they do not: Q is the restored pair, or the pair was not
#   restored to full swing)
proc ::icary::ret::restored {ra rb q} {
  set vdd [config vstart]
  set d [expr {$ra - $rb}]
  set p [expr {$d >= 0.5 * $vdd ? 1 : ($d <= -0.5 * $vdd ? 0 : "x")}]
  set q [_logic $q]
  set why ""
  if {$p ne "x" && $q ne $p} {
    set why "the pair was restored to $p at $vdd V and Q read $q: the deck flipped a restored pair"
  }
  return [list $p $q $why]
}

# ::icary::ret::run --  all analyses of one cell at one corner.
#   which: the input combinations of the DC sweeps (_pick): auto for the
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
  set vdd [config vstart]
  # the DC sweeps' netlist and the transient's (R shorted; C kept)
  set red [_reduce $rc [file join $dir dc.spice]]
  set trc [_reduce $rc [file join $dir tran.spice] 1]
  set res [dict create cell $cell corner $corner]
  set worst {}
  set glitch {}
  set sw {}
  foreach state {1 0} {
    set d [sweep $cell $ci $corner $red $ports $state $dir $which]
    dict set sw $state $d
    dict for {k v} $d {
      if {[string match dc_* $k]} { dict set res $k $v }
      if {[string match glitches_* $k]} { dict set glitch [string range $k 9 end] $v }
    }
    dict set res hold$state [dict get $d hold]
    dict set res worst$state [dict get $d worst]
    dict set res spread$state [dict get $d spread]
    dict set res conv$state [dict get $d conv]
    dict set worst $state [dict get $d combo]
    # currents with every input at 0 V: at vstart and at the state's
    # figure + margin
    set r0 [dict get $d rows0]
    dict set res i${state}_vstart [_at $r0 2 $vdd]
    dict set res i${state}_vret [_at $r0 2 [expr {[dict get $d hold] + [config current_margin]}]]
  }
  # the cell's retention voltage: the higher figure; below it the loop has
  # one state only (the lower state's sweep goes on in the loop's default
  # state: never a figure)
  set h1 [dict get $res hold1]; set h0 [dict get $res hold0]
  dict set res vret [expr {max($h1, $h0)}]
  dict set res default [expr {$h1 < $h0 - 1e-9 ? 1 : ($h0 < $h1 - 1e-9 ? 0 : "none")}]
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
  # transient confirmation, on the RC extraction: at the figure + 1 step
  # the state must come back; where it does not, the figure is raised a
  # step at a time (up to tran raise_max): a pair at its DC solution on the
  # state's branch that is lost on the way back.  At the figure - 2 steps
  # the state is lost, or the loop's default there (the DC solution there
  # does not hold the other state): a read-back cannot tell a kept state
  # from the state a single-state loop falls into.  Both tests start the
  # restore from the DC solution at their level (confirm fromdc: the
  # deck's operating point must be that solution), not from the end of a
  # hold: near the failure the pair relaxes along a nearly flat direction,
  # and where a hold ends depends on the solver's steps (srdfxtp_1, ss
  # 25 C, a stored 0 at 115 mV: 19.6 / 76.3 mV after 10 s and after 1000 s
  # with steps of up to 10 ms, 16.4 / 86.0 mV after 10 s with 1 ms, the
  # DC solution 17.0 / 84.0 mV; past the failure, at 100 mV, 44 / 33 mV
  # after 10 s and 40 / 37 mV after 1000 s against 39 / 39 mV).
  foreach state {1 0} {
    set d [dict get $sw $state]
    set pairs [dict get $d pairs]
    set v [dict get $res hold$state]
    dict set res dc$state $v
    set raised 0
    while 1 {
      set vt [_g [expr {$v + $step}]]
      set c [confirm $cell $ci $corner $trc $ports $state $vt $worst [dict get $pairs $vt] $dir a${state}_$raised 1]
      if {[dict get $c q] eq $state || $raised >= [config tran raise_max] || $vt >= $vdd - 1e-9} break
      set v $vt
      incr raised
    }
    dict set res hold$state $v
    dict set res raised$state $raised
    dict set res tran${state}_above_v $vt
    dict set res tran${state}_above_q [dict get $c q]
    dict set res tran${state}_above_kept [expr {[dict get $c q] eq $state}]
    dict set res tran${state}_above_hold [dict get $c hold]
    dict set res tran${state}_above_pair "[_g [dict get $c a]] [_g [dict get $c b]]"
    dict set res tran${state}_above_dc [lmap x [dict get $pairs $vt] {_g $x}]
    set vb [_g [expr {max(0, $v - 2 * $step)}]]
    set dcp [dict get $pairs $vb]
    set c [confirm $cell $ci $corner $trc $ports $state $vb $worst $dcp $dir b$state 1]
    set q [dict get $c q]
    # the DC solution at vb: does it hold the other state?
    lassign $dcp x y
    set other [expr {($state ? $y - $x : $x - $y) >= [config separation] * $vb && $vb > 1e-6}]
    if {$q ne $state} {
      set verdict lost
    } elseif {!$other} {
      set verdict default
    } else {
      ::icary::fail [list RET CONTRADICT] "ret: $cell $corner: state $state read back after a hold at [_mv $vb] mV, where the DC solution holds the other state ([_mv3 $x]/[_mv3 $y] mV): the transient contradicts the DC sweep"
    }
    dict set res tran${state}_below_v $vb
    dict set res tran${state}_below_q $q
    dict set res tran${state}_below $verdict
    dict set res tran${state}_below_kept [expr {$q eq $state}]
    dict set res tran${state}_below_hold [dict get $c hold]
    dict set res tran${state}_below_pair "[_g [dict get $c a]] [_g [dict get $c b]]"
    dict set res tran${state}_below_dc [lmap x $dcp {_g $x}]
  }
  dict set res vret [expr {max([dict get $res hold1], [dict get $res hold0])}]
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
  set red [_reduce $rc [file join $dir dc.spice]]
  set res {}
  foreach state $states {
    if {[catch {sweep $base $ci $corner $red $ports $state $dir zero} d opts]} {
      if {[lrange [dict get $opts -errorcode] 1 2] ne {RET HOLD}} { return -options $opts $d }
      dict set res hold$state ""
      continue
    }
    dict set res hold$state [dict get $d hold]
    dict set res conv$state [dict get $d conv]
    dict set res glitches$state [llength [dict get $d glitches_[dict get $d worst]]]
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
      append s " RAISED $st: DC [_mv [dict get $d dc$st]] mV, lost on the ramp back above it"
    }
  }
  return $s
}

# reports/retention.txt from the per-(cell, corner) reports, the sizing
# reports and the damaged copies' reports (all "key value" files)
proc ::icary::ret::summary {files} {
  set rep {}; set siz {}; set mut {}; set ops {}
  foreach f $files {
    set d {}
    foreach l [split [::icary::readfile $f] \n] {
      if {[regexp {^(\S+)\s+(.*)$} $l -> k v]} { dict set d $k $v }
    }
    switch -glob -- [file tail $f] {
      sizing_* { lappend siz $d }
      mut_*    { lappend mut $d }
      *.op.txt { dict set ops [dict get $d cell] [dict get $d corner] $d }
      default  { lappend rep $d }
    }
  }
  set c [config]
  set t [dict get $c tran]
  set s "# Retention voltage of the ICARY retention flip-flops (make retention)\n"
  append s "# Written by scripts/retention.tcl from build/reports/retention/*.txt; method in\n"
  append s "# tcl/icary/retention.tcl and docs/cells.md, settings in char/retention.tcl.\n"
  append s "# Magic RC extraction, ngspice, SLEEP_B = 0, VPWR = 0 V.  hold1/hold0: lowest KAPWR (mV)\n"
  append s "# at which the stored pair keeps the state with a separation >= [dict get $c separation] x KAPWR: a DC\n"
  append s "# continuation (ngspice DC transfer curve, each point from the one before; R shorted, C dropped)\n"
  append s "# from [dict get $c vstart] V down in [_mv [dict get $c step]] mV, [_opts [dict get $c dc]]; each figure the same at\n"
  append s "# [_opts [dict get $c converge]] with [dict get $c converge substeps] continuation steps a step (converged); worst of\n"
  append s "# the combinations of CLK, D (and RESET_B) at 0 V / VDD, named in 'worst' with the spread.\n"
  append s "# ret: the cell's retention voltage, the higher of hold1/hold0; below it the loop has one\n"
  append s "# state: the lower figure (marked d) is where the sweep of the loop's default state\n"
  append s "# ends, never a retention figure.  op1/op0: the second DC method (tcl/icary/dcop.tcl: an\n"
  append s "# operating point a level, Newton started from the stored state), within\n"
  append s "# [_mv [dict get $c opcheck agree]] mV of hold1/hold0.  floor: KAPWR (mV) at which the extracted storage loop, opened,\n"
  append s "# reaches loop gain 1 (BELOW FLOOR: ret below it).\n"
  append s "# tran: in retention at hold + 1 step / hold - 2 steps, started from the DC solution there\n"
  append s "# (the transient's operating point within [_mv3 [dict get $t eq_tol]] mV a node of the DC sweep's pair; eq: the largest\n"
  append s "# difference, mV), KAPWR ramped back to [dict get $c vstart] V in [format %g [expr {[dict get $t ramp_s] * 1e3}]] ms, VPWR back, SLEEP_B high, Q read:\n"
  append s "# k kept, l lost, d the loop's default state there (read back, but the DC solution there holds\n"
  append s "# no other state: a read-back cannot confirm it).  On the extraction with R shorted, C kept.\n"
  append s "# I: KAPWR current in retention (inputs 0 V) at 1.8 V and at hold + 50 mV (pA).\n"
  append s "# 0.13/0.18 um figures of the first reference (80-120 mV) are context only.\n\n"
  append s [format "%-33s %-8s %4s %5s %5s %4s %4s %5s %-5s %-5s %4s %9s %9s %7s  %s\n" cell corner ret hold1 hold0 op1 op0 floor tran1 tran0 eq I@1.8 I@hold+50 ratio worst]
  set kl {apply {{d st} {
    set a [expr {[dict get $d tran${st}_above_kept] ? "k" : "l"}]
    set b [dict get $d tran${st}_below]
    return "$a/[string index $b 0]"
  }}}
  foreach d [lsort -command {apply {{a b} {
      set x [string compare [dict get $a cell] [dict get $b cell]]
      expr {$x ? $x : [string compare [dict get $a corner] [dict get $b corner]]}}}} $rep] {
    if {![dict exists $d hold1]} {
      append s [format "%-33s %-8s  (no result: ok [dict get $d ok])\n" [dict get $d cell] [dict get $d corner]]
      continue
    }
    set h1 [dict get $d hold1]; set h0 [dict get $d hold0]
    set vr [expr {max($h1, $h0)}]
    set m1 [_mv $h1]; set m0 [_mv $h0]
    if {$h1 < $vr - 1e-9} { append m1 d }
    if {$h0 < $vr - 1e-9} { append m0 d }
    set o1 -; set o0 -
    if {[dict exists $ops [dict get $d cell] [dict get $d corner]]} {
      set o [dict get $ops [dict get $d cell] [dict get $d corner]]
      set o1 [_mv [dict get $o hold1]]; set o0 [_mv [dict get $o hold0]]
    }
    # the transients' start against the DC solution: the largest difference
    set eq 0
    foreach st {1 0} {
      foreach w {above below} {
        foreach a [dict get $d tran${st}_${w}_pair] b [dict get $d tran${st}_${w}_dc] { set eq [expr {max($eq, abs($a - $b))}] }
      }
    }
    set i18 [expr {([dict get $d i1_vstart] + [dict get $d i0_vstart]) / 2}]
    set ir [expr {([dict get $d i1_vret] + [dict get $d i0_vret]) / 2}]
    append s [format "%-33s %-8s %4s %5s %5s %4s %4s %5s %-5s %-5s %4.1f %9.3f %9.4f %7.0f  %s\n" \
      [dict get $d cell] [dict get $d corner] [_mv $vr] $m1 $m0 $o1 $o0 [_mv [dict get $d floor]] \
      [{*}$kl $d 1] [{*}$kl $d 0] [expr {$eq * 1000}] \
      [expr {$i18 * 1e12}] [expr {$ir * 1e12}] [expr {$i18 / $ir}] \
      "[dict get $d worst1] [dict get $d worst0] (spread [_mv [dict get $d spread1]]/[_mv [dict get $d spread0]] mV)[expr {$vr < [dict get $d floor] - 1e-9 ? " BELOW FLOOR" : ""}][_raised $d]"]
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
  # the lower of the two figures: below the higher one the loop has one
  # state, and the lower state's sweep ends in the loop's default state
  # (marked d; never a figure)
  set fig {apply {{v other} {
    set m [::icary::ret::_mv $v]
    if {[string is double -strict $v] && [string is double -strict $other] && $v < $other - 1e-9} { append m d }
    return $m
  }}}
  set rs {apply {{d st} { expr {[dict exists $d raised$st] && [dict get $d raised$st] > 0 ? "r" : ""} }}}
  set secs [config table sections]
  set temps [config table temps]
  set pts [tablecorners]
  set c [config]
  set s "# Retention voltage at every corner and temperature (make corners)\n"
  append s "# Written by scripts/retention.tcl from build/reports/retention/*.txt; the method of\n"
  append s "# reports/retention.txt (DC continuation on the Magic RC extraction, converged;\n"
  append s "# transient confirmation at hold + 1 step) at every point of the table in\n"
  append s "# char/retention.tcl: sections [join $secs {, }] at [join $temps {, }] C; inputs at the two\n"
  append s "# extremes (every combination at tt_025C).  hold1/hold0 in mV; the cell's retention\n"
  append s "# voltage is the higher; d: the lower, where the sweep of the loop's default state\n"
  append s "# ends (below the higher figure the loop has one state: never a retention figure);\n"
  append s "# r: raised above the DC figure until the transient (from the DC solution one step\n"
  append s "# above, restore) kept the state; t: not kept even [config tran raise_max] steps above; -: no result.\n"
  append s "# Not measured at [join [lmap t [config table cold] {set x "$t C"}] {, }]: the DC continuation does not converge there\n"
  append s "# (the figure moves from the dc to the converge settings, or ngspice restarts along\n"
  append s "# the sweep); char/retention.tcl table says what was tried.\n"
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
          set a [dict get $figs $cell $k hold1]; set b [dict get $figs $cell $k hold0]
          set x "[{*}$fig $a $b][{*}$rs $rd 1]/[{*}$fig $b $a][{*}$rs $rd 0][expr {[dict get $tran $cell $k] ? "" : "t"}]"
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
