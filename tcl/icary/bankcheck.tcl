# tcl/icary/bankcheck.tcl -- the checks of the canary banks (bank.tcl,
# bank/banks.tcl; issue 9, release 3): the nine-step order by the retention
# DC sweep, the thermometer-readout transient on the bank's extraction, and
# reports/banks.txt.  Needs bank.tcl and retention.tcl.
#   ::icary::bank::dcorder BANK CORNER RCOF DIR  -> the order by the DC sweep
#   ::icary::bank::tran BANK CORNER RC DIR       -> the readout, per level
#   ::icary::bank::summary FILES                 -> the report's text

# bank settings (char/retention.tcl, bank)
proc ::icary::bank::config {args} { return [::icary::ret::config bank {*}$args] }

# ::icary::bank::order --  the nine-step order check: figs = the steps'
#   retention voltages for the bank's state, in step order, and the core's;
#   every step at least the ladder's spacing above the one below (step 1
#   above the core).  Result {ok gaps why}.
proc ::icary::bank::order {core vals} {
  set sp [::icary::ret::config canary spacing]
  set prev $core
  set gaps {}; set why {}
  set k 0
  foreach v $vals {
    incr k
    if {![string is double -strict $v] || ![string is double -strict $prev]} {
      lappend gaps -; lappend why "step $k: no figure"; set prev $v; continue
    }
    set g [expr {$v - $prev}]
    lappend gaps [::icary::ret::_g $g]
    if {$g < $sp - 1e-9} {
      lappend why "step $k ([::icary::ret::_mv $v] mV) not [::icary::ret::_mv $sp] mV above [expr {$k == 1 ? "the core cell" : "step [expr {$k - 1}]"}] ([::icary::ret::_mv $prev] mV)"
    }
    set prev $v
  }
  return [list [expr {![llength $why]}] $gaps [join $why {; }]]
}

# ::icary::bank::code --  thermometer reading of a bank: qs = the nine Q
#   values (0/1/x) read after a level, state = the value written.  Result
#   {count bubble}: count = canaries that lost the state (Q != state), bubble
#   1 when a lost step lies below a kept one (step k lost, step j > k kept),
#   or a Q is neither 0 nor 1.
proc ::icary::bank::code {qs state} {
  set lost [lmap q $qs {expr {$q eq "x" ? "x" : ($q != $state)}}]
  if {"x" in $lost} { return [list [llength [lsearch -all $lost 1]] 1] }
  set n [llength [lsearch -all $lost 1]]
  # thermometer: the lost ones are the top n steps
  set want [concat [lrepeat [expr {9 - $n}] 0] [lrepeat $n 1]]
  return [list $n [expr {$lost ne $want}]]
}

# ::icary::bank::levels --  the KAPWR levels of the readout transient at
#   CORNER: from `top` down to `bottom` in `step` (char/retention.tcl bank)
proc ::icary::bank::levels {corner} {
  set c [config levels $corner]
  lassign $c top bot step
  set out {}
  for {set k 0} {$top - $k * $step > $bot - 1e-9} {incr k} { lappend out [::icary::ret::_g [expr {$top - $k * $step}]] }
  return $out
}

# ramp points from (t, a) to (t + dt, b) every `every` s (ngspice lands on
# every PWL point, so these bound its step inside the ramp: the retention
# transient's 1 us; its steps elsewhere may grow to tmax_s)
proc ::icary::bank::_ramp {t dt a b every} {
  set n [expr {max(1, int(ceil($dt / $every)))}]
  set out {}
  for {set i 1} {$i <= $n} {incr i} {
    lappend out [format %.12g [expr {$t + $dt * $i / $n}]] [format %.6g [expr {$a + ($b - $a) * double($i) / $n}]]
  }
  return $out
}

# breakpoints t - span, t - span/10, ... down to t - floor, each at value v
# (a PWL held constant).  ngspice lands on each, so its step shrinks by at
# most 10x at a time before a fast edge that follows a long slow stretch:
# without them the step fell from ~0.1 ms to ~1 ns at the VPWR edge after a
# hold and gear landed a canary's pair on the wrong side (c1b9 alone, tt,
# lost 0 at 90 mV read back as 1 after a 10 ns VPWR edge; started from
# the same node voltages the edge does nothing, and with these points the
# long run agrees)
proc ::icary::bank::_ladder {t span floor v} {
  set out {}
  for {set d $span} {$d >= $floor * 0.999} {set d [expr {$d / 10.0}]} {
    lappend out [format %.12g [expr {$t - $d}]] $v
  }
  return $out
}

# ::icary::bank::trandeck --  the thermometer-readout transient of a bank on
#   its extraction, as a controller runs it: for each level (going down),
#   in active mode (KAPWR and VPWR at vstart, SLEEP_B high) the bank's test
#   value is written (D = state, a CLK pulse, D back to 0), then SLEEP_B
#   low, VPWR off, KAPWR ramped to the level and held (ptc hold_s: the DC
#   sweep's dwell; node time constants near a failure are ms to s), ramped
#   back to vstart, VPWR on, SLEEP_B high with CLK low, and Q1..Q9 read.
#   Every level starts from a fresh write: below the core cell's retention
#   voltage a canary that lost the state at an earlier level would lose the
#   other state too and read "held" again.  The circuit starts from its DC
#   operating point in active mode (no initial condition: the write sets
#   the state).  KAPWR ramps take ramp_s through PWL points ramp_step_s
#   apart; every logic edge takes edge_s, VPWR's edges the retention
#   vpwr_s, and events are gap_s apart; the solver's step is at
#   most tmax_s (ngspice's smallest step grows with it).
#   Returns {deck reads}: reads = {level time ...} (s).
proc ::icary::bank::trandeck {bank corner rc levels} {
  set d [get $bank]
  set st [dict get $d state]
  set vdd [::icary::ret::config vstart]
  set hold [::icary::ret::config ptc hold_s]
  set ramp [config ramp_s]
  set every [config ramp_step_s $corner]
  set e [config edge_s]
  set g [config gap_s]
  set ev [config vpwr_s]
  set dv [expr {$st * $vdd}]
  set kap [list 0 $vdd]; set vpw [list 0 $vdd]; set sl [list 0 $vdd]
  set ck [list 0 0]; set dd [list 0 0]
  set t $g
  set reads {}
  foreach v $levels {
    # write: D = state, CLK pulse, D back to 0
    lappend dd $t 0 [expr {$t + $e}] $dv
    set t [expr {$t + $g}]
    lappend ck $t 0 [expr {$t + $e}] $vdd
    set t [expr {$t + $g}]
    lappend ck $t $vdd [expr {$t + $e}] 0
    set t [expr {$t + $g}]
    lappend dd $t $dv [expr {$t + $e}] 0
    # into retention: SLEEP_B low, VPWR off
    set t [expr {$t + $g}]
    lappend sl $t $vdd [expr {$t + $e}] 0
    set t [expr {$t + $g}]
    lappend vpw $t $vdd [expr {$t + $ev}] 0
    # KAPWR down to the level, held, back
    set t [expr {$t + $g}]
    lappend kap $t $vdd {*}[_ramp $t $ramp $vdd $v $every]
    set t [expr {$t + $ramp + $hold}]
    lappend kap {*}[_ladder $t [expr {$hold / 10}] $every $v] $t $v {*}[_ramp $t $ramp $v $vdd $every]
    set t [expr {$t + $ramp + $g}]
    # restore: VPWR on, SLEEP_B high (CLK low), read
    lappend vpw {*}[_ladder $t [expr {$g / 2}] $e 0] $t 0 [expr {$t + $ev}] $vdd
    set t [expr {$t + $g}]
    lappend sl $t 0 [expr {$t + $e}] $vdd
    set t [expr {$t + $g}]
    lappend reads $v $t
    set t [expr {$t + $g}]
  }
  set fmt {apply {{pts} { join [lmap {a b} $pts {list [format %.12g $a] $b}] { } }}}
  set s [::icary::ret::_head "canary bank thermometer readout: $bank at $corner" $corner $rc [::icary::ret::tranopts]]
  append s ".option method=gear\n"
  foreach {src net pts} [list VK KAPWR $kap VP VPWR $vpw VSL SLEEP_B $sl VCK CLK $ck VD D $dd] {
    append s "$src $net 0 PWL([{*}$fmt $pts])\n"
  }
  set ports [::icary::sim::ports $rc $bank]
  set map [dict create VGND 0 VNB 0 VPB KAPWR KAPWR KAPWR VPWR VPWR SLEEP_B SLEEP_B CLK CLK D D]
  foreach q [qpins] { dict set map $q $q }
  append s [::icary::ret::_inst x1 $bank $ports $map]
  foreach q [qpins] { append s "C$q $q 0 [::icary::ret::config tran load_ff]f\n" }
  append s ".control\nset num_threads=1\n"
  append s "tran [format %.6g [expr {$e / 10}]] [format %.12g $t] 0 [config tmax_s]\n"
  set i 0
  foreach {v tr} $reads {
    incr i
    set names {}
    foreach q [qpins] {
      append s "meas tran l${i}_$q find v($q) at=[format %.12g $tr]\n"
      lappend names "l${i}_$q=\$&l${i}_$q"
    }
    append s "echo \"RESULT [join $names { }]\"\n"
  }
  append s ".endc\n.end\n"
  return [list $s $reads]
}

# ::icary::bank::tran --  run the readout at CORNER; result: per level
#   {level qs code}: qs = Q1..Q9 read at 1.8 V (1 above 80 %, 0 below 20 %,
#   else x), code = ::icary::bank::code
proc ::icary::bank::tran {bank corner rc dir} {
  set dir [file normalize $dir]
  file mkdir $dir
  set levels [levels $corner]
  lassign [trandeck $bank $corner [file normalize $rc] $levels] deck reads
  set f [file join $dir tran.sp]
  ::icary::writefile $f $deck
  set req {}
  set i 0
  foreach {v tr} $reads { incr i; foreach q [qpins] { lappend req l${i}_$q } }
  set r [::icary::tools::ngspice $f $req]
  set vdd [::icary::ret::config vstart]
  set state [dict get [get $bank] state]
  set out {}
  set i 0
  foreach {v tr} $reads {
    incr i
    set qs [lmap q [qpins] {
      set x [dict get $r l${i}_$q]
      expr {$x > 0.8 * $vdd ? 1 : ($x < 0.2 * $vdd ? 0 : "x")}
    }]
    lappend out [list $v $qs [code $qs $state]]
  }
  return $out
}

# ::icary::bank::dcorder --  the nine-step order check of BANK at CORNER by
#   the retention DC sweep (::icary::ret::dconly: the bank's state, every
#   input at 0 V, the bank's condition) of the core cell and of each step,
#   each from its RC extraction (rcof: cell -> file), renamed to the core
#   cell so that the core's definition applies.  A library cell whose
#   retention report (make retention; rets: cell -> report) is given is not
#   swept again: its figure for the same sweep (dc_<state, inputs at 0 V>)
#   is read from the report -- the same deck on the same extraction, which
#   gave the same figures at every corner for the core and the four library
#   steps of both banks.  Result dict: core, values (the steps'
#   hold<state>), ok, gaps, why, swept and reused (cells).
proc ::icary::bank::dcorder {bank corner rcof dir {rets {}}} {
  set d [get $bank]
  set core [dict get $d core]
  set st [dict get $d state]
  set dir [file normalize $dir]
  file mkdir $dir
  set pins [dict get [::icary::ret::cellinfo $core] ret hold_inputs]
  set key dc_[::icary::ret::_cname $st [lindex [::icary::ret::_combos $pins] 0]]
  set swept {}; set reused {}
  set one {apply {{core c corner dir st key rcof rets} {
    upvar 1 swept swept reused reused
    if {[dict exists $rets $c]} {
      set f [dict get $rets $c]
      set r {}
      foreach l [split [::icary::readfile $f] \n] {
        if {[regexp {^(\S+)\s+(.*)$} $l -> k v]} { dict set r $k $v }
      }
      if {![dict exists $r $key] || [dict get $r corner] ne $corner} {
        ::icary::fail [list BANK RETENTION $c] "bank: retention report $f has no $key at $corner"
      }
      lappend reused $c
      return [dict get $r $key]
    }
    set rc2 [::icary::ret::asbase [dict get $rcof $c] $c $core [file join $dir $c.base.spice]]
    lappend swept $c
    return [dict get [::icary::ret::dconly $core $rc2 $corner [file join $dir $c] $st] hold$st]
  }}}
  set cv [{*}$one $core $core $corner $dir $st $key $rcof $rets]
  set vals [lmap c [dict keys [dict get $d steps]] {
    {*}$one $core $c $corner $dir $st $key $rcof $rets
  }]
  lassign [order $cv $vals] ok gaps why
  return [dict create bank $bank corner $corner state $st core $cv values $vals ok $ok gaps $gaps why $why \
    swept $swept reused $reused]
}

# the first level (going down) at which each step reads lost, from the
# readout's levels {level qs code}; "" for a step never lost
proc ::icary::bank::lost {levels state} {
  set out {}
  for {set k 0} {$k < 9} {incr k} {
    set v ""
    foreach x $levels {
      set q [string index [lindex $x 1] $k]
      if {$q ne $state} { set v [lindex $x 0]; break }
    }
    lappend out $v
  }
  return $out
}

# 1 when every step reads lost at a level at or below its DC retention
# voltage and at most `agree` below it (the readout and the DC sweep tell
# the same story), else 0.  "At": the DC figure is the lowest 5 mV step
# still held after 10 s, and the readout's KAPWR ramps (ramp_s) move a pair
# that sits at its fold: c1b7 alone, DC 190 mV, loses its 1 at 190 mV with
# 0.5 ms ramps and keeps it with 5 ms and 50 ms ramps (tt).
proc ::icary::bank::agree {lost dc} {
  set tol [config agree]
  foreach l $lost v $dc {
    if {![string is double -strict $l] || ![string is double -strict $v]} { return 0 }
    if {!($l <= $v + 1e-9 && $l >= $v - $tol - 1e-9)} { return 0 }
  }
  return 1
}

# ::icary::bank::verdict --  the thermometer check of a readout, levels =
#   {level qs code} (going down), over the levels at or above the core
#   cell's retention voltage `core` (below it the core cell itself has lost
#   the state, every canary's pair has merged and resolves either way as
#   KAPWR comes back: those readings are reported, not judged).  Result
#   {bubble monotonic final n}: bubble 1 when a judged level has a bubble,
#   monotonic 0 when the code falls from one judged level to the next,
#   final the code at the lowest judged level, n the judged levels.
proc ::icary::bank::verdict {levels core} {
  set bubble 0; set mono 1; set prev 0; set final ""; set n 0
  foreach x $levels {
    lassign $x v qs code
    if {$v < $core - 1e-9} continue
    incr n
    lassign $code c b
    if {$b} { set bubble 1 }
    if {$c < $prev} { set mono 0 }
    set prev $c; set final $c
  }
  return [list $bubble $mono $final $n]
}

# reports/banks.txt from the order (<bank>.<corner>.order.txt) and readout
# (<bank>.<corner>.tran.txt) reports
proc ::icary::bank::summary {files} {
  set ord {}; set trn {}
  foreach f $files {
    set d {}; set lv {}
    foreach l [split [::icary::readfile $f] \n] {
      if {[regexp {^level (\S+) (\S+) (\S+)$} $l -> v qs n]} { lappend lv [list $v $qs $n]; continue }
      if {[regexp {^(\S+)\s+(.*)$} $l -> k v]} { dict set d $k $v }
    }
    if {[string match *.order.txt $f]} { lappend ord $d } else { dict set d levels $lv; lappend trn $d }
  }
  set mv {apply {{v} { expr {[string is double -strict $v] ? [format %.0f [expr {$v * 1000}]] : "-"} }}}
  set sp [::icary::ret::config canary spacing]
  set s "# Nine-step canary banks ([expr {[llength $trn] ? "make bank-readout" : "make bank-check"}]; bank/banks.tcl, tcl/icary/bankcheck.tcl)\n"
  if {[llength $ord]} {
  append s "# Order: the retention DC sweep (as reports/retention.txt, every input at 0 V) of the\n"
  append s "# core cell and of each step on its Magic RC extraction: the KAPWR (mV) down to which\n"
  append s "# it holds the bank's state; each step must hold it at least [{*}$mv $sp] mV above the one\n"
  append s "# below (step 1: above the core).\n"
  append s [format "%-34s %-8s %5s  %-36s %-30s %s\n" bank corner core "steps 1..9" gaps order]
  foreach d [lsort -command {apply {{a b} { string compare "[dict get $a bank] [dict get $a corner]" "[dict get $b bank] [dict get $b corner]" }}} $ord] {
    append s [format "%-34s %-8s %5s  %-36s %-30s %s\n" [dict get $d bank] [dict get $d corner] [{*}$mv [dict get $d core]] \
      [join [lmap v [dict get $d values] {{*}$mv $v}] /] [join [lmap v [dict get $d gaps] {{*}$mv $v}] /] \
      [expr {[dict get $d ok] ? "ok" : "BROKEN: [dict get $d why]"}]]
  }
  append s \n
  }
  if {![llength $trn]} { return $s }
  append s "# Thermometer readout on the bank's RC extraction (ngspice), one transient: per\n"
  append s "# KAPWR level (going down) the bank's value written at 1.8 V (D, a CLK pulse), SLEEP_B\n"
  append s "# low, VPWR off, KAPWR ramped to the level in [format %g [expr {[config ramp_s] * 1e3}]] ms, held [::icary::ret::config ptc hold_s] s, ramped back,\n"
  append s "# VPWR on in [format %g [expr {[config vpwr_s] * 1e9}]] ns, SLEEP_B high, Q1..Q9 read.  Per level (mV): the code (canaries\n"
  append s "# that lost the value; b: with a bubble, a lost step below a kept one or a Q\n"
  append s "# neither 0 nor 1).  Judged (bubble, monotonic, final code): the levels at or above\n"
  append s "# the core cell's retention voltage; below it (marked *) every pair has merged and\n"
  append s "# resolves either way as KAPWR returns.  lost: the first level at which each step\n"
  append s "# reads lost; agree: each at or below its DC retention voltage (order table) and\n"
  append s "# at most [{*}$mv [config agree]] mV below it.\n"
  set byk {}
  foreach d $ord { dict set byk "[dict get $d bank] [dict get $d corner]" $d }
  foreach d [lsort -command {apply {{a b} { string compare "[dict get $a bank] [dict get $a corner]" "[dict get $b bank] [dict get $b corner]" }}} $trn] {
    set k "[dict get $d bank] [dict get $d corner]"
    if {![dict exists $byk $k]} { ::icary::fail [list BANK SUMMARY $k] "bank: no order table for $k (the readout is judged against the core cell's retention voltage)" }
    set o [dict get $byk $k]
    set st [dict get [get [dict get $d bank]] state]
    set lv [lmap x [dict get $d levels] { list [lindex $x 0] [lindex $x 1] [code [split [lindex $x 1] {}] $st] }]
    lassign [verdict $lv [dict get $o core]] bu mo fi n
    set lost [lost $lv $st]
    set ag [agree $lost [dict get $o values]]
    append s [format "%-34s %-8s bubble %s  monotonic %s  final code %s  agree %s  judged %s  core %s\n" [dict get $d bank] [dict get $d corner] \
      $bu $mo $fi $ag $n [{*}$mv [dict get $o core]]]
    append s "  lost [join [lmap v $lost {{*}$mv $v}] /]\n"
    append s "  [join [lmap x $lv {format %4s [{*}$mv [lindex $x 0]][expr {[lindex $x 0] < [dict get $o core] - 1e-9 ? "*" : " "}]}] { }]\n"
    append s "  [join [lmap x $lv {format %4s [lindex $x 2 0][expr {[lindex $x 2 1] ? "b" : " "}]}] { }]\n"
  }
  return $s
}
