# leak.tcl -- the cell-level standby method (standby.tcl's "cells"): each
# cell type's current from KAPWR and from the virtual VPWR as a function of
# the rail's voltage, in the states the domain's static inputs put it in,
# summed over the instances; the rail's floating level is where the sum of
# the currents drawn from it crosses zero, solved as one equation.
#
#   ::icary::leak::logic libs cells             -> the cells' functions (Liberty)
#   ::icary::leak::pullup text ports cell pin   -> the supply ports an output's pull-up reaches
#   ::icary::leak::states p dk libs             -> every instance's state, headers on and off
#   ::icary::leak::run st p corner spec opts dir -> the tables text (ngspice, a deck a cell type)
#   ::icary::leak::readtables text ?what?       -> the tables as a dict
#   ::icary::leak::sums tb                      -> the rail and KAPWR currents per point
#   ::icary::leak::solve tb                     -> the figures (standby.tcl's verdict judges them)
#   ::icary::leak::shares tb                    -> each cell type's part of the off current
#
# Analysis.  The cells are those of the extraction (its own subcircuits,
# so the tables see the devices and junction areas the full run sees).
# Each net's logic value with the headers on and off comes from the cells'
# Liberty functions (the kit's hs Liberty, ours, the banks'): every
# retention flip-flop and canary holds 1 (IQ 1, IQN 0: qs towards KAPWR,
# as the full run holds it), inputs at standby.tcl's pattern.  A net at 1
# sits at VDD when its driver's pull-up reaches KAPWR (an always-on cell)
# or it is a port, at the rail when the driver's pull-up reaches the
# virtual VPWR (traced through the driver's pfet channels and resistors).
# An instance's state is its cell and each port's level: K (KAPWR), G
# (VGND), R (the rail), 0, 1 (VDD), r (at the rail), o (an output, open),
# q/b (a storage pair's qs/qbs, held then released), m (a pair whose two
# ports share a net: one node), H (a bank's hold).
#
# Tables.  One ngspice deck a cell type holds one instance per state, each
# with its own KAPWR, rail and input sources, swept together: s = -4..0
# holds and releases the storage pairs (standby.tcl), then s = 0..N steps
# the rails: "off" states' rail from 0 up by the spec's standby_step_V to
# its standby_off_max_frac of VDD, "on" states' rail from VDD down to its
# standby_on_min_frac of VDD in N equal steps.  The current an input source
# gives is counted to its driver's supply (KAPWR or the rail; a port's to
# neither, as the full run's input sources are not counted).  The
# outputs' levels at the "on" states' first point are compared with the
# logic values (a state the analysis got wrong is an error), and every
# storage pair must be held at every point.
#
# Solve.  Per mode, F(j) = sum of the currents drawn from the rail at
# point j, K(j) the same from KAPWR: "off", the rail floats where F turns
# from supplied to drawn (rising V); "on", where it turns from drawn to
# supplied (falling V); the KAPWR current is K there, both interpolated
# linearly between points, as the full run interpolates.

namespace eval ::icary::leak {
  variable nrel 4
}

# ---------------------------------------------------------------- Liberty
# the logic of the cells: {cell {ins {..} outs {pin tclexpr ..} seq 0|1 state {IQ 1 IQN 0}}}
proc ::icary::leak::logic {libs cells} {
  set info [dict create]
  foreach lib $libs {
    dict for {c d} [::icary::glsim::libcells $lib $cells] {
      if {![dict exists $info $c]} { dict set info $c $d }
    }
  }
  set out [dict create]
  dict for {c d} $info {
    set ins {}; set outs {}
    set state [dict create]
    foreach s [dict get $d seq] {
      # ff("IQ", "IQN"): the held state, IQ 1 (the storage pair's qs high)
      set vars [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} [regsub {^[a-z_]+\(} $s ""]]
      if {[llength $vars] >= 2} { dict set state [lindex $vars 0] 1; dict set state [lindex $vars 1] 0 }
    }
    dict for {p pd} [dict get $d pins] {
      if {[dict get $pd direction] eq "input"} { lappend ins $p }
    }
    dict for {p pd} [dict get $d pins] {
      if {[dict get $pd direction] ne "output"} continue
      set f [dict get $pd function]
      if {[string trim $f] eq ""} { lappend outs $p ""; continue }
      set e [::icary::glsim::translate $f [concat $ins [dict keys $state]] "$c pin $p"]
      lappend outs $p [_tclexpr $e]
    }
    dict set out $c [dict create ins $ins outs $outs seq [llength [dict get $d seq]] state $state]
  }
  return $out
}
# a translated (Verilog) function as a Tcl expression of the array v
proc ::icary::leak::_tclexpr {e} {
  set e [string map {"1'b0" "0" "1'b1" "1" "~" "!"} $e]
  regsub -all {\m([A-Za-z_][A-Za-z0-9_]*)} $e {$v(\1)} e
  return $e
}
proc ::icary::leak::_vars {e} {
  lsort -unique [lmap {- n} [regexp -all -inline {\$v\(([^)]+)\)} $e] { set n }]
}
proc ::icary::leak::_eval {e vals} {
  array set v $vals
  expr $e
}

# ---------------------------------------------------------------- pull-ups
# the ports of subcircuit c that an output port reaches through pfet
# channels and resistors (recursively through the subcircuits it
# instantiates): the supply its high level comes from
proc ::icary::leak::pullup {text ports c pin {memovar ""}} {
  if {$memovar ne ""} { upvar 1 $memovar memo } else { set memo [dict create] }
  if {[dict exists $memo $c/$pin]} { return [dict get $memo $c/$pin] }
  dict set memo $c/$pin {}
  set body [lindex [::icary::standby::_body $text $c] 2]
  set cp [dict get $ports $c]
  set adj [dict create]
  set subs {}
  foreach l [split $body \n] {
    if {![string match X* $l]} continue
    set w [lsearch -all -inline -not -glob [regexp -all -inline {\S+} $l] *=*]
    set m [lindex $w end]
    if {[string match sky130_fd_pr__pfet* $m]} {
      lassign [lrange $w 1 3] d g s
      dict lappend adj $d $s; dict lappend adj $s $d
    } elseif {[string match sky130_fd_pr__res* $m]} {
      lassign [lrange $w 1 2] a b
      dict lappend adj $a $b; dict lappend adj $b $a
    } elseif {![string match sky130_fd_pr__* $m] && [dict exists $ports $m]} {
      lappend subs [list $m [lrange $w 1 end-1]]
    }
  }
  # a child's output pin on a net: the child's pull-up ports mapped back
  foreach sb $subs {
    lassign $sb m nets
    set mp [dict get $ports $m]
    foreach q $mp n $nets {
      set up [pullup $text $ports $m $q memo]
      foreach u $up {
        set k [lsearch -exact $mp $u]
        if {$k >= 0} { dict lappend adj $n [lindex $nets $k] }
      }
    }
  }
  set seen [dict create $pin 1]
  set todo [list $pin]
  set found {}
  while {[llength $todo]} {
    set n [lindex $todo 0]
    set todo [lrange $todo 1 end]
    if {$n ne $pin && $n in $cp} { lappend found $n; continue }
    if {![dict exists $adj $n]} continue
    foreach x [dict get $adj $n] {
      if {![dict exists $seen $x]} { dict set seen $x 1; lappend todo $x }
    }
  }
  set found [lsort -unique $found]
  dict set memo $c/$pin $found
  return $found
}

# ---------------------------------------------------------------- analysis
# ::icary::leak::states --
#   Every instance of the top with its state "on" and "off" (see the file
#   head).  p: standby::prepare; dk: the design file; libs: Liberty files
#   for the functions.
# Results: dict keys {key {cell c mode m levels {..} n N att {port {K a R b}}}}
#   (key: cell:mode:levels), insts (count), cells (types with devices),
#   empty (instances of subcircuits without devices: fill)
# Errors: a cell with logic ports and no Liberty function, an input net
#   nothing drives, a net two outputs drive, a value not found
proc ::icary::leak::states {p dk libs} {
  set text [dict get $p text]
  set ports [dict get $p ports]
  set top [dict get $p top]
  set vnet [dict get $p vnet]
  set tp [dict get $ports $top]
  set insts [::icary::standby::instances [lindex [::icary::standby::_body $text $top] 2]]
  set cells [lsort -unique [lmap i $insts { lindex $i 1 }]]
  foreach c $cells {
    if {![dict exists $ports $c]} { ::icary::fail [list LEAK NOSUBCKT $c] "leak: cell $c has no subcircuit in the extraction" }
  }
  set lg [logic $libs $cells]
  set ndev [dict create]
  foreach c $cells { dict set ndev $c [::icary::standby::devices $text $c] }
  set cls [dict create KAPWR K VGND G $vnet R]
  # drivers and loads
  set drv [dict create]
  set fan [dict create]
  set k 0
  set memo [dict create]
  foreach i $insts {
    lassign $i inst c nets
    set cp [dict get $ports $c]
    if {[dict exists $lg $c]} {
      foreach {o e} [dict get $lg $c outs] {
        set j [lsearch -exact $cp $o]
        if {$j < 0} continue
        set n [lindex $nets $j]
        if {[dict exists $cls $n]} continue
        if {[dict exists $drv $n]} { ::icary::fail [list LEAK DRIVERS $n] "leak: net $n is driven by [lindex [dict get $drv $n] 0] and $inst" }
        set up [lmap u [pullup $text $ports $c $o memo] { lindex $nets [lsearch -exact $cp $u] }]
        set sup [expr {$vnet in $up ? "R" : ("KAPWR" in $up ? "K" : "-")}]
        dict set drv $n [list $inst $c $o $sup]
      }
      foreach q [dict get $lg $c ins] {
        set j [lsearch -exact $cp $q]
        if {$j >= 0} { dict lappend fan [lindex $nets $j] $k }
      }
    }
    incr k
  }
  set res [dict create keys [dict create] insts [llength $insts] cells {} empty 0]
  foreach mode {on off} {
    set pat [::icary::standby::pattern $dk $tp $mode]
    set val [dict create KAPWR 1 VGND 0 $vnet 1]
    dict for {q b} $pat { dict set val $q $b }
    # worklist: an instance is evaluated when the variables its outputs
    # read are known; sequential state variables are held (IQ 1)
    set todo [lsearch -all [lmap i $insts { dict exists $lg [lindex $i 1] }] 1]
    set guard [expr {[llength $insts] * 64 + 64}]
    set ti 0
    while {$ti < [llength $todo] && [incr guard -1] > 0} {
      set k [lindex $todo $ti]
      incr ti
      lassign [lindex $insts $k] inst c nets
      set cp [dict get $ports $c]
      set d [dict get $lg $c]
      set vals [dict get $d state]
      set ok 1
      foreach q [dict get $d ins] {
        set j [lsearch -exact $cp $q]
        if {$j >= 0 && [dict exists $val [lindex $nets $j]]} { dict set vals $q [dict get $val [lindex $nets $j]] }
      }
      foreach {o e} [dict get $d outs] {
        set j [lsearch -exact $cp $o]
        if {$j < 0 || $e eq ""} continue
        set n [lindex $nets $j]
        if {[dict exists $cls $n]} continue
        set need [_vars $e]
        if {[llength [lsearch -all -inline -not [lmap x $need { dict exists $vals $x }] 1]]} continue
        set x [_eval $e $vals]
        if {![dict exists $val $n] || [dict get $val $n] != $x} {
          dict set val $n $x
          if {[dict exists $fan $n]} { lappend todo {*}[dict get $fan $n] }
        }
      }
    }
    if {$guard <= 0} { ::icary::fail {LEAK LOOP} "leak: the logic values did not settle in [expr {[llength $insts] * 64}] evaluations (a combinational loop?)" }
    # the states
    foreach i $insts {
      lassign $i inst c nets
      if {[dict get $ndev $c] == 0} { if {$mode eq "on"} { dict incr res empty }; continue }
      set cp [dict get $ports $c]
      set d [expr {[dict exists $lg $c] ? [dict get $lg $c] : {}}]
      set ins [expr {$d eq "" ? {} : [dict get $d ins]}]
      set outs [expr {$d eq "" ? {} : [dict keys [dict get $d outs]]}]
      set lv {}
      set att {}
      set outv {}
      foreach q $cp n $nets {
        if {$q eq "icary_hold"} { lappend lv H; continue }
        if {[string match sky130_icary_sc_hsr__sr* $c] && $q in {qs qbs}} {
          # (a pair whose two ports share a net is one node: level m)
          set other [lindex $nets [lsearch -exact $cp [expr {$q eq "qs" ? "qbs" : "qs"}]]]
          lappend lv [expr {$other eq $n ? "m" : ($q eq "qs" ? "q" : "b")}]
          continue
        }
        if {[dict exists $cls $n]} { lappend lv [dict get $cls $n]; continue }
        if {$d eq ""} {
          ::icary::fail [list LEAK NOLIB $c] "leak: $inst ($c): no Liberty file gives its function, and its port $q is on the signal net $n"
        }
        if {$q in $outs} {
          lappend lv o
          if {[dict exists $val $n]} { lappend outv $q [dict get $val $n] }
          continue
        }
        if {$q in $ins} {
          if {![dict exists $val $n]} { ::icary::fail [list LEAK NOVALUE $inst $q] "leak: $inst ($c) input $q on net $n has no logic value with the headers $mode (nothing drives it?)" }
          if {[dict get $val $n] == 0} { lappend lv 0; continue }
          if {$n in $tp} { lappend lv 1; continue }
          if {![dict exists $drv $n]} { ::icary::fail [list LEAK NODRIVER $inst $q] "leak: $inst ($c) input $q on net $n: no driver" }
          set sup [lindex [dict get $drv $n] 3]
          if {$sup eq "-"} { ::icary::fail [list LEAK PULLUP $n] "leak: net $n is 1 but its driver [lindex [dict get $drv $n] 0] has no pull-up to KAPWR or the rail" }
          lappend lv [expr {$sup eq "R" ? "r" : 1}]
          lappend att $q $sup
          continue
        }
        # a port that is neither a pin nor a supply net (none in the
        # designs run): its net's value if known, else open
        if {[dict exists $val $n] && ($n in $tp || [dict exists $drv $n])} {
          if {[dict get $val $n] == 0} { lappend lv 0 } else { lappend lv [expr {$n in $tp || [lindex [dict get $drv $n] 3] ne "R" ? 1 : "r"}] }
        } else {
          lappend lv o
        }
      }
      set key "$c:$mode:[join $lv {}]"
      if {![dict exists $res keys $key]} {
        dict set res keys $key [dict create cell $c mode $mode levels $lv n 0 att {} insts {} outv $outv]
      }
      set e [dict get $res keys $key]
      dict incr e n
      if {[llength [dict get $e insts]] < 3} { dict lappend e insts $inst }
      set a [dict get $e att]
      foreach {q sup} $att { dict incr a $q/$sup }
      dict set e att $a
      dict set res keys $key $e
    }
    dict set res values_$mode $val
  }
  dict set res cells [lsort -unique [lmap {k d} [dict get $res keys] { dict get $d cell }]]
  return $res
}

# ---------------------------------------------------------------- tables
# the sweep: top_s (points 0..top_s after the release), the two rails
proc ::icary::leak::grid {spec vdd} {
  set step [dict get $spec standby_step_V]
  set top_s [expr {int(round([dict get $spec standby_off_max_frac] * $vdd / $step))}]
  set onstep [expr {(1.0 - [dict get $spec standby_on_min_frac]) * $vdd / $top_s}]
  set voff {}; set von {}
  for {set j 0} {$j <= $top_s} {incr j} {
    lappend voff [expr {$j * $step}]
    lappend von [expr {$vdd - $j * $onstep}]
  }
  return [dict create top_s $top_s step $step onstep $onstep v_off $voff v_on $von]
}

# ::icary::leak::run --
#   The tables of every state of st (states), one ngspice deck a cell type,
#   in outdir; opts: extra .option text (the tolerance setting).
# Results: the tables text (writetables' format)
# Errors: a restart from no solution, a storage pair not held at a point,
#   an output whose level contradicts the logic values, each naming the
#   cell, its state and up to three of its instances
proc ::icary::leak::run {st p corner spec opts outdir} {
  variable nrel
  lassign [::icary::standby::corner $corner] model temp vdd
  set g [grid $spec $vdd]
  set top_s [dict get $g top_s]
  set lfrac [dict get $spec standby_loop_min_frac]
  file mkdir $outdir
  # the cells' subcircuits (everything but the top), once
  set text [dict get $p text]
  set top [dict get $p top]
  lassign [::icary::standby::_body $text $top] i0 i1
  set cellnet [file join $outdir cells.spice]
  ::icary::writefile $cellnet "* the cells of $top (the extraction, prepared; tcl/icary/leak.tcl)\n[string range $text 0 [expr {$i0 - 1}]][string range $text [expr {$i1 + 6}] end]\n"
  set lib [::icary::tools::models $model [list $cellnet]]
  ::icary::standby::modelcheck $lib [list $cellnet]
  set ports [dict get $p ports]
  set keys [dict get $st keys]
  set ids [dict create]
  set id 0
  foreach key [lsort [dict keys $keys]] { dict set ids $key [incr id] }
  set out [list "corner $corner" "vdd $vdd" "temp $temp" "options $opts" "points [expr {$top_s + 1}]" \
      "v_off [dict get $g v_off]" "v_on [dict get $g v_on]"]
  set ms 0
  foreach c [dict get $st cells] {
    set mine [lsort [lmap {k d} $keys { expr {[dict get $d cell] eq $c ? $k : [continue]} }]]
    set cp [dict get $ports $c]
    # a storage pair can jump to its other state in one step of a DC
    # sweep (Newton from the point before lands in the other basin: retacc's
    # canary c1s2 at ss_100C_1v60, clean at 0.36 V and flipped at 0.38 V,
    # held through 0.5 V at a step of 0.005 V): a deck whose pairs are not
    # held is run again at 4 and then 16 times finer steps, the table read
    # at the same points; a pair not held at the finest is an error
    foreach f [dict get $spec standby_refine] {
    set fail ""
    set d "* ICARY standby tables: $c at $corner, [llength $mine] states, steps / $f (tcl/icary/leak.tcl)\n"
    append d ".include \"$lib\"\n.include \"$cellnet\"\n.temp $temp\n"
    append d ".option gmin=1e-15 noinit itl2=[dict get $spec standby_itl2] $opts\n"
    append d "Vs icary_s 0 0\nBhold icary_hold 0 V=max(0,-v(icary_s))/$nrel\n"
    append d "Boff icary_voff 0 V=max(0,v(icary_s))*[expr {[dict get $g step] / $f}]\n"
    append d "Bon icary_von 0 V=$vdd-max(0,v(icary_s))*[expr {[dict get $g onstep] / $f}]\n"
    append d "Vvdd icary_vdd 0 $vdd\n"
    set vecs {v(icary_s)}
    set meta {}
    foreach key $mine {
      set k [dict get $ids $key]
      set kd [dict get $keys $key]
      set rail icary_v[dict get $kd mode]
      set nets {}
      set has [dict create]
      set loops {}
      set outs {}
      set srcs {}
      foreach q $cp lv [dict get $kd levels] {
        switch -- $lv {
          K { lappend nets k${k}_K; dict set has K 1 }
          R { lappend nets k${k}_R; dict set has R 1 }
          G - 0 { lappend nets 0 }
          1 - r {
            set n k${k}_p_$q
            lappend nets $n
            append d "V${k}_$q $n [expr {$lv eq "1" ? "icary_vdd" : $rail}] 0\n"
            lappend srcs $q i(V${k}_$q)
          }
          o { lappend nets k${k}_o_$q; lappend outs $q v(k${k}_o_$q) }
          q - b {
            set n k${k}_$lv
            lappend nets $n
            set to [expr {$lv eq "q" ? $vdd : 0}]
            append d "B${k}_hold_$lv 0 $n I=v(icary_hold)*1e-3*($to-v($n))\n"
            lappend loops $lv v($n)
          }
          m {
            # a storage pair on one node, held both ways as the full run holds it
            set n k${k}_m
            lappend nets $n
            if {![llength [lsearch -all -inline $loops v($n)]]} {
              append d "B${k}_hold_mq 0 $n I=v(icary_hold)*1e-3*($vdd-v($n))\nB${k}_hold_mb 0 $n I=v(icary_hold)*1e-3*(0-v($n))\n"
              lappend loops q v($n) b v($n)
            }
          }
          H { lappend nets icary_hold }
          default { ::icary::fail [list LEAK LEVEL $lv] "leak: state $key: level $lv of port $q is not one of K R G 0 1 r o q b m H" }
        }
      }
      if {[dict exists $has K]} { append d "VK_$k k${k}_K 0 $vdd\n" }
      if {[dict exists $has R]} { append d "VR_$k k${k}_R $rail 0\n" }
      # a bank's storage pairs, held inside it
      if {[dict exists [dict get $p held] $c]} {
        set j 0
        foreach {- to finst} [::icary::standby::_subloops $text $c $ports] {
          lappend loops [expr {$to eq "KAPWR" ? "q" : "b"}] v(xk$k.icary_sloop$j)
          incr j
        }
      }
      append d "Xk$k [join $nets { }] $c\n"
      set kv {}
      if {[dict exists $has K]} { lappend kv K i(VK_$k) }
      if {[dict exists $has R]} { lappend kv R i(VR_$k) }
      foreach {q v} $srcs { lappend kv p:$q $v }
      foreach {- v} $kv { lappend vecs $v }
      foreach {- v} $loops { lappend vecs $v }
      foreach {- v} $outs { lappend vecs $v }
      lappend meta $key $k $kv $loops $outs
    }
    set data [file join $outdir $c.txt]
    file delete -force $data
    append d ".control\nset wr_singlescale\nset wr_vecnames\ndc Vs -$nrel [expr {$top_s * $f}] 1\n"
    # (wrdata takes the vectors on lines of its own below ngspice's line limit)
    append d "wrdata $data [join $vecs { }]\n.endc\n.end\n"
    set deck [file join $outdir $c.spice]
    ::icary::writefile $deck $d
    ::icary::tools::ngspice $deck
    incr ms $::icary::tools::last_ms(ngspice)
    set nr [::icary::standby::restarts [file rootname $deck].log]
    if {$nr > 0} {
      set fail "leak: ngspice restarted a point of $c's tables from no solution ($nr times, gmin or source stepping in [file rootname $deck].log, steps / $f)"
      set failcode RESTART
      continue
    }
    set failcode LOOP
    set dat [::icary::standby::readdata $data]
    set s [dict get $dat v(icary_s)]
    if {[llength $s] != $top_s * $f + $nrel + 1 || [lindex $s $nrel] != 0 || [lindex $s end] != $top_s * $f} {
      ::icary::fail [list LEAK SWEEP $c] "leak: $c's sweep has [llength $s] points from s=[lindex $s 0] to [lindex $s end] (expected -$nrel..$top_s)"
    }
    foreach {key k kv loops outs} $meta {
      set kd [dict get $keys $key]
      set who "$c state [dict get $kd mode] [join [dict get $kd levels] {}] (e.g. [join [dict get $kd insts] {, }])"
      # every storage pair held at every point s >= 0
      foreach {lq vq lb vb} $loops {
        for {set j $nrel} {$j < [llength $s] && $fail eq ""} {incr j} {
          set why [::icary::standby::loopstate [lindex [dict get $dat $vq] $j] [lindex [dict get $dat $vb] $j] $vdd $lfrac]
          if {$why ne ""} {
            set fail "leak: $who: retention storage pair [string range $vq 2 end-1] $why at s=[lindex $s $j] (steps / $f)"
          }
        }
      }
    }
    if {$fail eq ""} break
    }
    if {$fail ne ""} { ::icary::fail [list LEAK $failcode $c] $fail }
    if {$f > 1} { lappend out "refine $c $f" }
    foreach {key k kv loops outs} $meta {
      set kd [dict get $keys $key]
      set who "$c state [dict get $kd mode] [join [dict get $kd levels] {}] (e.g. [join [dict get $kd insts] {, }])"
      # the outputs at the "on" states' first point against the logic
      if {[dict get $kd mode] eq "on"} {
        foreach {q v} $outs {
          if {![dict exists [dict get $kd outv] $q]} continue
          set want [dict get [dict get $kd outv] $q]
          set got [lindex [dict get $dat $v] $nrel]
          if {($want == 1) != ($got > $vdd / 2.0)} {
            ::icary::fail [list LEAK LOGIC $c $q] "leak: $who: output $q at [format %.3f $got] V with the headers on, the logic values give $want"
          }
        }
      }
      lappend out "key $k $c [dict get $kd mode] [dict get $kd n] [join [dict get $kd levels] {}]"
      if {[dict size [dict get $kd att]]} { lappend out "att $k [dict get $kd att]" }
      foreach {what v} $kv {
        set col {}
        for {set j $nrel} {$j < [llength $s]} {incr j $f} { lappend col [format %.6e [expr {-[lindex [dict get $dat $v] $j]}]] }
        lappend out "i $k $what [join $col { }]"
      }
    }
  }
  lappend out "ms $ms"
  return [join $out \n]\n
}

# ::icary::leak::readtables --
#   A tables text as a dict: corner vdd points v_off v_on keys {id {cell
#   mode n levels att {port/S n ..} i {K {..} R {..} p:Q {..}}}}
# Errors: a line not of the format, a column of the wrong length or not
#   numbers, a current row of a state not declared
proc ::icary::leak::readtables {text {what tables}} {
  set tb [dict create keys [dict create]]
  foreach l [split [string trimright $text \n] \n] {
    set w [regexp -all -inline {\S+} $l]
    if {![llength $w]} continue
    switch -- [lindex $w 0] {
      corner - vdd - temp - points - ms { dict set tb [lindex $w 0] [lindex $w 1] }
      options { dict set tb options [lrange $w 1 end] }
      refine { dict lappend tb refine [lrange $w 1 end] }
      v_off - v_on { dict set tb [lindex $w 0] [lrange $w 1 end] }
      key {
        lassign $w - id c mode n lv
        dict set tb keys $id [dict create cell $c mode $mode n $n levels $lv att {} i {}]
      }
      att {
        set id [lindex $w 1]
        if {![dict exists $tb keys $id]} { ::icary::fail {LEAK TABLES} "leak: $what: att of undeclared state $id" }
        dict set tb keys $id att [lrange $w 2 end]
      }
      i {
        lassign $w - id what2
        if {![dict exists $tb keys $id]} { ::icary::fail {LEAK TABLES} "leak: $what: currents of undeclared state $id" }
        set col [lrange $w 3 end]
        foreach x $col { if {![string is double -strict $x]} { ::icary::fail {LEAK TABLES} "leak: $what: \"$x\" is not a number (state $id)" } }
        dict set tb keys $id i $what2 $col
      }
      default { ::icary::fail {LEAK TABLES} "leak: $what: cannot read the line \"$l\"" }
    }
  }
  foreach k {corner vdd points v_off v_on} {
    if {![dict exists $tb $k]} { ::icary::fail {LEAK TABLES} "leak: $what has no $k line" }
  }
  set np [dict get $tb points]
  foreach k {v_off v_on} {
    if {[llength [dict get $tb $k]] != $np} { ::icary::fail {LEAK TABLES} "leak: $what: $k has [llength [dict get $tb $k]] points, not $np" }
  }
  if {![dict size [dict get $tb keys]]} { ::icary::fail {LEAK TABLES} "leak: $what holds no state" }
  dict for {id kd} [dict get $tb keys] {
    dict for {w col} [dict get $kd i] {
      if {[llength $col] != $np} { ::icary::fail {LEAK TABLES} "leak: $what: state $id ([dict get $kd cell]) $w has [llength $col] points, not $np" }
    }
    foreach {a cnt} [dict get $kd att] {
      set q [lindex [split $a /] 0]
      if {![dict exists $kd i p:$q]} { ::icary::fail {LEAK TABLES} "leak: $what: state $id ([dict get $kd cell]) counts input $q with no current row" }
    }
    if {[string first K [dict get $kd levels]] >= 0 && ![dict exists $kd i K]} {
      ::icary::fail [list LEAK NOTABLE [dict get $kd cell]] "leak: $what: no KAPWR table for cell [dict get $kd cell] (state $id)"
    }
    if {[string first R [dict get $kd levels]] >= 0 && ![dict exists $kd i R]} {
      ::icary::fail [list LEAK NOTABLE [dict get $kd cell]] "leak: $what: no rail table for cell [dict get $kd cell] (state $id)"
    }
  }
  return $tb
}

# ::icary::leak::sums --
#   Per mode, the currents drawn from the rail (F) and from KAPWR (K) at
#   each point, summed over the states' instances and their inputs'
#   drivers.  Returns {on {F {..} K {..}} off {F {..} K {..}}}
proc ::icary::leak::sums {tb} {
  set np [dict get $tb points]
  set res [dict create]
  foreach mode {on off} {
    set F [lrepeat $np 0.0]; set K [lrepeat $np 0.0]
    dict for {id kd} [dict get $tb keys] {
      if {[dict get $kd mode] ne $mode} continue
      set n [dict get $kd n]
      set parts {}
      if {[dict exists $kd i K]} { lappend parts K $n [dict get $kd i K] }
      if {[dict exists $kd i R]} { lappend parts R $n [dict get $kd i R] }
      foreach {a cnt} [dict get $kd att] {
        lassign [split $a /] q sup
        lappend parts $sup $cnt [dict get $kd i p:$q]
      }
      foreach {sup m col} $parts {
        for {set j 0} {$j < $np} {incr j} {
          if {$sup eq "R"} {
            lset F $j [expr {[lindex $F $j] + $m * [lindex $col $j]}]
          } else {
            lset K $j [expr {[lindex $K $j] + $m * [lindex $col $j]}]
          }
        }
      }
    }
    dict set res $mode [dict create F $F K $K]
  }
  return $res
}

# ::icary::leak::solve --
#   The figures of a tables dict: i_on v_on i_off v_off (see the file
#   head); "" where the rail does not settle within the sweep.
proc ::icary::leak::solve {tb} {
  set sm [sums $tb]
  set fig [dict create i_on "" v_on "" i_off "" v_off ""]
  # off: the rail rises from 0; F turns from supplied (< 0) to drawn
  set c [::icary::standby::crossing [dict get $sm off F] 1]
  if {[llength $c]} {
    lassign $c i f
    dict set fig v_off [::icary::standby::at [dict get $tb v_off] $i $f]
    dict set fig i_off [::icary::standby::at [dict get $sm off K] $i $f]
  } else {
    dict set fig note [format "no floating level in %.2f..%.2f V (rail current %.4g .. %.4g A)" [lindex [dict get $tb v_off] 0] \
        [lindex [dict get $tb v_off] end] [lindex [dict get $sm off F] 0] [lindex [dict get $sm off F] end]]
  }
  # on: the rail falls from VDD; F turns from drawn (> 0) to supplied
  set c [::icary::standby::crossing [dict get $sm on F] -1]
  if {[llength $c]} {
    lassign $c i f
    dict set fig v_on [::icary::standby::at [dict get $tb v_on] $i $f]
    dict set fig i_on [::icary::standby::at [dict get $sm on K] $i $f]
  }
  return $fig
}

# ::icary::leak::shares --
#   Each cell type's part of the KAPWR current at the "off" floating point
#   of solve (its states' KAPWR currents and the inputs it drives from
#   KAPWR), largest first: {cell amps ...}; {} when the rail has no
#   floating point in the sweep.
proc ::icary::leak::shares {tb} {
  set sm [sums $tb]
  set c [::icary::standby::crossing [dict get $sm off F] 1]
  if {![llength $c]} { return {} }
  lassign $c i f
  set share [dict create]
  dict for {id kd} [dict get $tb keys] {
    if {[dict get $kd mode] ne "off"} continue
    set parts {}
    if {[dict exists $kd i K]} { lappend parts [dict get $kd n] [dict get $kd i K] }
    foreach {a cnt} [dict get $kd att] {
      lassign [split $a /] q sup
      if {$sup eq "K"} { lappend parts $cnt [dict get $kd i p:$q] }
    }
    set x 0.0
    foreach {m col} $parts { set x [expr {$x + $m * [::icary::standby::at $col $i $f]}] }
    set c [dict get $kd cell]
    dict set share $c [expr {([dict exists $share $c] ? [dict get $share $c] : 0.0) + $x}]
  }
  return [lsort -stride 2 -index 1 -real -decreasing $share]
}
