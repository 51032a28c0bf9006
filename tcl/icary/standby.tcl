# standby.tcl -- the standby sign-off of a routed domain (make domain): the
# KAPWR current with the headers on and off and the level the virtual VPWR
# floats to, from the LVS-extracted netlist.  Two methods read the same
# prepared netlist (prepare):
#   full   ngspice on the whole domain (full): a DC sweep with the headers
#          on and one with them off, the rail driven in steps until its
#          source current crosses zero.  Its cost grows faster than the
#          device count (gcd: 22,700 equations); it is the cross-check, run
#          on domains of at most the spec's standby_full_max_devices.
#   cells  each cell type's currents from KAPWR and from the rail as a
#          function of the rail voltage, in the states the domain puts it
#          in (tcl/icary/leak.tcl), summed per instance, the rail's level
#          solved as one equation: cost grows with the cell types and states.
# Both hold every retention flip-flop's storage pair (qs towards KAPWR, qbs
# towards VGND) while the sweep variable s < 0 and release it in four steps;
# every point a figure is read from must show each pair held (loopstate):
# a pair near its metastable point or flipped is an error naming the
# flip-flop, never a figure.  A point ngspice reached after restarting from
# no solution (gmin or source stepping in its log) is an error too.
#
#   ::icary::standby::prepare ext top vdd   -> dict (text ports top vnet loops ...)
#   ::icary::standby::modelcheck lib net    -> error naming a device with no model
#   ::icary::standby::loopstate qs qbs vdd frac -> "" or why the pair is not held
#   ::icary::standby::readdata file         -> {vector values ...} (wrdata, single scale)
#   ::icary::standby::crossing xs ys sign   -> {index frac} of the first crossing
#   ::icary::standby::pattern dk ports mode -> the static inputs
#   ::icary::standby::full p corner spec dk outdir -> the full run's verdict
#   ::icary::standby::verdict fig spec vdd err -> the spec's standby limits
#   ::icary::standby::agree a b spec        -> the two methods' cross-check

namespace eval ::icary::standby {
  # the release of the held storage pairs: s = -(nrel + npad)..-npad, the
  # hold's strength falling as the square of the steps left (its last step
  # is the smallest); then npad flat points (nothing moves) before the rail
  # does at s > 0.  ngspice's sweep predicts each point from the two before
  # it.  Seen on a working tree with the transmission-gate flip-flop tgff in
  # srdfxtp_1's place (its slave's source in the dead domain): after a
  # linear release, the first rail step of gcd's ss_100C_1v60 "off" sweep
  # landed 4 of its pairs on their other state or their metastable point;
  # with flat points after a linear release, the first flat point did so
  # to 4 srdfrtp_1 pairs of regmix.
  variable nrel 4
  variable npad 3
}

# whole-token text helpers ---------------------------------------------------
proc ::icary::standby::_join {text} { string map [list "\n+" " "] $text }
# a subcircuit's text in a netlist: {start end text}
proc ::icary::standby::_body {text name} {
  set i0 [string first ".subckt $name " $text]
  if {$i0 < 0} { return [list -1 -1 ""] }
  set i1 [string first "\n.ends" $text $i0]
  return [list $i0 $i1 [string range $text $i0 $i1]]
}
proc ::icary::standby::_rename {body ren} {
  lmap l [split $body \n] { join [lmap w [split $l " "] { expr {[dict exists $ren $w] ? [dict get $ren $w] : $w} }] " " }
}
# the instances of a body: {name cell nets} (X lines; devices excluded)
proc ::icary::standby::instances {body} {
  set out {}
  foreach l [split $body \n] {
    if {![string match X* $l]} continue
    set w [lsearch -all -inline -not -glob [regexp -all -inline {\S+} $l] *=*]
    set m [lindex $w end]
    if {[string match sky130_fd_pr__* $m]} continue
    lappend out [list [lindex $w 0] $m [lrange $w 1 end-1]]
  }
  return $out
}

# the storage loops of the retention flip-flops instantiated in a body:
# {net KAPWR|VGND inst ...} (qs held to KAPWR, qbs to VGND)
proc ::icary::standby::_loops {body ports ext} {
  set out {}
  foreach l [split $body \n] {
    set w [regexp -all -inline {\S+} $l]
    set m [lindex $w end]
    if {![string match X* [lindex $w 0]] || ![string match sky130_icary_sc_hsr__sr* $m] || ![dict exists $ports $m]} continue
    set mp [dict get $ports $m]
    foreach {pin to} {qs KAPWR qbs VGND} {
      set k [lsearch -exact $mp $pin]
      if {$k < 0} { ::icary::fail [list STANDBY LOOP $m] "standby: $m has no port $pin in $ext (its storage loop)" }
      lappend out [lindex $w [expr {$k + 1}]] $to [lindex $w 0]
    }
  }
  return $out
}
# the master latch node m of each retention flip-flop in a body (cells
# with ports m and D): {m-net D-net inst ...}.  m is pulled towards D while
# the holds ramp off, as a start for Newton only: the figures are read
# with every hold at zero, and m is no storage node (its latch is on
# VPWR).  With the clock low the open master makes m = D anyway, so the
# pull agrees with the circuit and is released without a jump.  Without
# it tgff's transmission-gate master latches (on the working tree above)
# sent ngspice to gmin stepping at gcd's first point; pulled to a rail
# against D, m snapped on the release and the sweep's predictor,
# extrapolating the snap, left a storage pair on its metastable point.
proc ::icary::standby::_aids {body ports} {
  set out {}
  foreach l [split $body \n] {
    set w [regexp -all -inline {\S+} $l]
    set m [lindex $w end]
    if {![string match X* [lindex $w 0]] || ![string match sky130_icary_sc_hsr__sr* $m] || ![dict exists $ports $m]} continue
    set km [lsearch -exact [dict get $ports $m] m]
    set kd [lsearch -exact [dict get $ports $m] D]
    if {$km < 0 || $kd < 0} continue
    lappend out [lindex $w [expr {$km + 1}]] [lindex $w [expr {$kd + 1}]] [lindex $w 0]
  }
  return $out
}
# aids as holds: each m net and its D net renamed (icary_aidm<n>,
# icary_aidd<n>) and a current pulling m to v(D) while icary_hold > 0
proc ::icary::standby::_aidholds {aids ren} {
  set hold {}
  set n 0
  foreach {mnet dnet inst} $aids {
    if {![dict exists $ren $mnet]} { dict set ren $mnet icary_aidm$n }
    if {![dict exists $ren $dnet]} { dict set ren $dnet icary_aidd$n }
    set mm [dict get $ren $mnet]
    set dd [dict get $ren $dnet]
    lappend hold "Bicary_aid$n VGND $mm I=v(icary_hold)*1e-3*(v($dd)-v($mm))"
    incr n
  }
  return [list $ren $hold]
}
# each loop net renamed <prefix><n> and held towards its level while
# icary_hold > 0: {renames holding-sources names}; names: {node {inst pin}}
proc ::icary::standby::_holds {loops vdd prefix ren} {
  set hold {}
  set names {}
  set n 0
  foreach {net to inst} $loops {
    # (a net met before -- a pair whose two ports share a net -- keeps its
    # first name: one node, held both ways)
    if {![dict exists $ren $net]} { dict set ren $net $prefix$n }
    set nn [dict get $ren $net]
    set lv [expr {$to eq "KAPWR" ? $vdd : 0}]
    lappend hold "B${prefix}_hold$n $to $nn I=v(icary_hold)*1e-3*($lv-v($nn))"
    lappend names $nn [list $inst [expr {$to eq "KAPWR" ? "qs" : "qbs"}]]
    incr n
  }
  return [list $ren $hold $names]
}

# ::icary::standby::prepare --
#   The extracted netlist made ready for ngspice: the kit's diodes'
#   area and perimeter in um (Magic writes pm2 and pm; the MOSFETs' W and L
#   are in um under .option scale=1u: in pm a diode is 1e12 times too large,
#   and one antenna diode's leakage swamped retacc's 148 uA), each
#   subcircuit below the top that holds retention flip-flops (a canary
#   bank) given a port icary_hold and its storage pairs held inside it.
# Arguments: ext  the extracted netlist (file); top  its top cell; vdd (V)
# Results: dict text (the netlist text, continuation lines joined), ports
#   {subckt {port ...}}, vnet (the virtual VPWR net: the headers' VPWR),
#   headers (count), loops ({net KAPWR|VGND inst ...} of the top),
#   held ({subckt 1} with held loops), subloops (pairs held in them),
#   diodes (diode devices rewritten), diode_insts (instances of the top
#   whose cell holds a diode: the antenna diodes)
# Errors: no top, no header or headers on more than one net, a diode
#   without a numeric area and perimeter, a bank without KAPWR and VGND.
proc ::icary::standby::prepare {ext top vdd} {
  set text [_join [::icary::readfile $ext]]
  set ndiode 0
  set lines {}
  set cur ""
  set dcells [dict create]
  foreach l [split $text \n] {
    if {[regexp {^\.subckt\s+(\S+)} $l -> cur]} {
    } elseif {[regexp {^X\S*\s.*\ysky130_fd_pr__diode_\S+} $l]} {
      if {$cur ne ""} { dict set dcells $cur 1 }
      set ok [expr {[regexp {\yarea=(\S+)} $l -> a] && [regexp {\yperim=(\S+)} $l -> p]}]
      if {!$ok || ![string is double -strict $a] || ![string is double -strict $p]} {
        ::icary::fail {STANDBY DIODE} "standby: a diode of $ext without a numeric area and perim: $l"
      }
      set l [regsub {\yarea=\S+} $l "area=[format %.6g [expr {$a * 1e-12}]]"]
      set l [regsub {\yperim=\S+} $l "perim=[format %.6g [expr {$p * 1e-6}]]"]
      incr ndiode
    }
    lappend lines $l
  }
  set text [join $lines \n]
  set ports [dict create]
  foreach {- name plist} [regexp -all -inline -line {^\.subckt\s+(\S+)\s+(.*)$} $text] {
    dict set ports $name [regexp -all -inline {\S+} $plist]
  }
  if {![dict exists $ports $top]} { ::icary::fail {STANDBY TOP} "standby: no .subckt $top in $ext" }
  set body [lindex [_body $text $top] 2]
  set vnets {}
  set nhdr 0
  foreach i [instances $body] {
    lassign $i inst m nets
    if {[string match sky130_icary_sc_hsr__hvthdr_* $m]} {
      set k [lsearch -exact [dict get $ports $m] VPWR]
      lappend vnets [lindex $nets $k]
      incr nhdr
    }
  }
  set vnets [lsort -unique $vnets]
  if {$nhdr == 0 || [llength $vnets] != 1} {
    ::icary::fail {STANDBY HEADERS} "standby: $nhdr headers, VPWR nets {$vnets} (expected one net)"
  }
  set loops [_loops $body $ports $ext]
  # instances of the top whose cell holds a diode (the antenna diodes)
  set nd 0
  foreach i [instances $body] { if {[dict exists $dcells [lindex $i 1]]} { incr nd } }
  set held [dict create]
  set nsub 0
  foreach name [dict keys $ports] {
    if {$name eq $top} continue
    set sl [_loops [lindex [_body $text $name] 2] $ports $ext]
    if {![llength $sl]} continue
    if {"KAPWR" ni [dict get $ports $name] || "VGND" ni [dict get $ports $name]} {
      ::icary::fail [list STANDBY BANK $name] "standby: subcircuit $name holds retention flip-flops but has no port KAPWR and VGND in $ext"
    }
    dict set held $name 1
    lassign [_body $text $name] j0 j1 sbody
    lassign [_holds $sl $vdd icary_sloop {}] sren shold
    set snb [_rename $sbody $sren]
    set snb [lreplace $snb 0 0 "[lindex $snb 0] icary_hold" {*}$shold]
    set text [string replace $text $j0 $j1 [join $snb \n]]
    dict lappend ports $name icary_hold
    incr nsub [expr {[llength $sl] / 6}]
  }
  return [dict create text $text ports $ports vnet [lindex $vnets 0] headers $nhdr loops $loops \
      held $held subloops $nsub diodes $ndiode diode_insts $nd top $top]
}

# ::icary::standby::modelcheck --
#   Every device a netlist instantiates (an X line whose cell is a
#   sky130_fd_pr__ name) has its model in the model file and the files it
#   includes, before ngspice runs: ngspice would stop at "unknown subckt".
# Errors: the first device kind with no model, with its count
proc ::icary::standby::modelcheck {lib nets} {
  set defs [dict create]
  set todo [list $lib]
  set seen {}
  while {[llength $todo]} {
    set f [lindex $todo 0]
    set todo [lrange $todo 1 end]
    if {$f in $seen} continue
    lappend seen $f
    if {![file readable $f]} { ::icary::fail {STANDBY MODELS} "standby: model file $f is missing" }
    set t [::icary::readfile $f]
    foreach {- n} [regexp -all -inline -line -nocase {^\s*\.(?:subckt|model)\s+(\S+)} $t] { dict set defs [string tolower $n] 1 }
    foreach {- p} [regexp -all -inline -line -nocase {^\s*\.include\s+"?([^"\s]+)"?} $t] {
      lappend todo [expr {[file pathtype $p] eq "absolute" ? $p : [file join [file dirname $f] $p]}]
    }
  }
  set miss [dict create]
  foreach net $nets {
    foreach l [split [_join [::icary::readfile $net]] \n] {
      if {![string match X* $l]} continue
      set m [lindex [lsearch -all -inline -not -glob [regexp -all -inline {\S+} $l] *=*] end]
      if {[string match sky130_fd_pr__* $m] && ![dict exists $defs [string tolower $m]]} { dict incr miss $m }
    }
  }
  if {[dict size $miss]} {
    set m [lindex [dict keys $miss] 0]
    ::icary::fail [list STANDBY NOMODEL $m] "standby: device $m ([dict get $miss $m] instances) has no model in $lib or the files it includes; add its kind to ::icary::tools::models"
  }
}

# ::icary::standby::loopstate --
#   A storage pair held as it was held: qs towards KAPWR, qbs towards VGND,
#   apart by at least frac of the KAPWR level.  Returns "" if so, else why:
#   "flipped" (qbs above qs by that much), "near its metastable point".
proc ::icary::standby::loopstate {qs qbs vdd frac} {
  set d [expr {$qs - $qbs}]
  if {$d >= $frac * $vdd} { return "" }
  if {-$d >= $frac * $vdd} { return [format "flipped (qs %.3f V, qbs %.3f V)" $qs $qbs] }
  return [format "near its metastable point (qs %.3f V, qbs %.3f V, apart by %.3f of %.3f V)" $qs $qbs $d $vdd]
}

# ::icary::standby::readdata --
#   ngspice wrdata output written with wr_singlescale and wr_vecnames: a
#   header of vector names, then one row a point.  Returns {name values}.
# Errors: a missing file, no header, a row of another width, a non-number.
proc ::icary::standby::readdata {file} {
  if {![file readable $file]} { ::icary::fail [list STANDBY DATA $file] "standby: ngspice wrote no data file $file" }
  set rows [lsearch -all -inline -not -regexp [split [::icary::readfile $file] \n] {^\s*$}]
  if {![llength $rows]} { ::icary::fail [list STANDBY DATA $file] "standby: $file is empty" }
  set names [regexp -all -inline {\S+} [lindex $rows 0]]
  set cols [lrepeat [llength $names] {}]
  foreach r [lrange $rows 1 end] {
    set v [regexp -all -inline {\S+} $r]
    if {[llength $v] != [llength $names]} {
      ::icary::fail [list STANDBY DATA $file] "standby: $file: a row of [llength $v] values under [llength $names] names: $r"
    }
    set i 0
    foreach x $v {
      if {![string is double -strict $x]} { ::icary::fail [list STANDBY DATA $file] "standby: $file: \"$x\" is not a number" }
      lset cols $i end+1 $x
      incr i
    }
  }
  set d [dict create]
  foreach n $names c $cols { dict set d $n $c }
  return $d
}

# ::icary::standby::crossing --
#   The first point where ys crosses zero going the way sign says (+1: from
#   below zero to zero or above, -1: from above to zero or below), from the
#   first point on.  Returns {i f}: between point i and i+1 at fraction f
#   (ys[i] + f (ys[i+1] - ys[i]) = 0), or {} if there is none.
proc ::icary::standby::crossing {ys sign} {
  for {set i 0} {$i + 1 < [llength $ys]} {incr i} {
    set a [expr {$sign * [lindex $ys $i]}]
    set b [expr {$sign * [lindex $ys [expr {$i + 1}]]}]
    if {$a < 0 && $b >= 0} { return [list $i [expr {-double($a) / ($b - $a)}]] }
  }
  return {}
}
proc ::icary::standby::at {xs i f} {
  set a [lindex $xs $i]
  expr {$f == 0 ? $a : $a + $f * ([lindex $xs [expr {$i + 1}]] - $a)}
}

# how often ngspice restarted a point from no solution (its log):
# dynamic gmin stepping or source stepping
proc ::icary::standby::restarts {log} {
  if {![file isfile $log]} { ::icary::fail [list STANDBY LOG $log] "standby: ngspice wrote no log $log" }
  set t [::icary::readfile $log]
  expr {[regexp -all {Starting dynamic gmin stepping} $t] + [regexp -all {Starting source stepping} $t] \
      + [regexp -all {Starting true gmin stepping} $t]}
}

# number of devices of the flattened top cell
proc ::icary::standby::devices {text top} {
  set cnt [dict create]
  set cur ""
  foreach l [split $text \n] {
    if {[regexp {^\.subckt\s+(\S+)} $l -> cur]} { dict set cnt $cur {dev 0 inst {}}; continue }
    if {[regexp {^\.ends} $l]} { set cur ""; continue }
    if {$cur eq "" || ![regexp {^X} $l]} continue
    set m [lindex [lsearch -all -inline -not -glob [regexp -all -inline {\S+} $l] *=*] end]
    if {[string match sky130_fd_pr__* $m]} {
      dict set cnt $cur dev [expr {[dict get $cnt $cur dev] + 1}]
    } else {
      dict set cnt $cur inst [concat [dict get $cnt $cur inst] [list $m]]
    }
  }
  set memo [dict create]
  return [_ndev $cnt $top memo]
}
proc ::icary::standby::_ndev {cnt c memovar} {
  upvar 1 $memovar memo
  if {[dict exists $memo $c]} { return [dict get $memo $c] }
  if {![dict exists $cnt $c]} { return 0 }
  set n [dict get $cnt $c dev]
  foreach s [dict get $cnt $c inst] { incr n [_ndev $cnt $s memo] }
  dict set memo $c $n
  return $n
}

# ::icary::standby::pattern --
#   The static inputs of standby: every input bit of the design (dk: the
#   design.txt of make domain) at a fixed pattern (about 2 in 5 high), the
#   clock low, the reset inactive (the retention protocol: a reset with
#   the slaves released clears them), and the wrapper's controls: ret_b 1
#   on and 0 off, mon_clk 0, sleep 0 / sleep_b 1 on and the reverse off.
# Arguments: dk design dict; tp the top's ports; mode on|off
# Results: {port value ...} (0/1) for every input port of the top that is
#   driven, in port order
# Errors: an input of the design that is not a port of the top
proc ::icary::standby::pattern {dk tp mode} {
  if {![dict exists $dk port]} { ::icary::fail {STANDBY DESIGN} "standby: the design file has no port line" }
  set ins {}
  foreach q [dict get $dk port] {
    if {[lindex $q 0] eq "input"} { lappend ins {*}[::icary::domain::bits $q] }
  }
  foreach p $ins {
    if {$p ni $tp} { ::icary::fail [list STANDBY PORT $p] "standby: input $p of the design is not a port of the top" }
  }
  foreach p {KAPWR VGND sleep sleep_b} {
    if {$p ni $tp} { ::icary::fail [list STANDBY PORT $p] "standby: $p is not a port of the top" }
  }
  set clock [expr {[dict exists $dk clock] ? [lindex [dict get $dk clock] 0] : ""}]
  set rst {}
  if {[dict exists $dk reset]} { set rst [lindex [dict get $dk reset] 0] }
  set out [dict create]
  set k 0
  foreach p [lsort -dictionary $ins] {
    set b [expr {(($k * 7 + 3) % 5) < 2 ? 1 : 0}]
    if {$p eq $clock} { set b 0 }
    if {[llength $rst] == 2 && $p eq [lindex $rst 0]} { set b [expr {1 - [lindex $rst 1]}] }
    dict set out $p $b
    incr k
  }
  set on [expr {$mode eq "on"}]
  dict set out sleep [expr {!$on}]
  dict set out sleep_b $on
  if {"ret_b" in $tp} { dict set out ret_b $on }
  if {"mon_clk" in $tp} { dict set out mon_clk 0 }
  return $out
}

# ::icary::standby::full --
#   The transistor-level run (see the file head).  Two decks, each a DC
#   sweep of one source whose value s counts steps:
#   on   headers on, the rail free; s = -4..0, the figures at s = 0.
#   off  headers off; the rail driven at max(0, s) steps of the spec's
#        standby_step_V up to its standby_off_max_frac of VDD (a plain
#        operating point with the rail floating is ill-conditioned at gmin
#        1e-15: ngspice fell back to a pseudo-transient and returned
#        non-physical points).  Where the rail source's current crosses
#        zero the rail floats (header leakage in = domain leakage out);
#        the KAPWR current there is interpolated.  The sweep stops at the
#        first point past the crossing (above it the rail is never in
#        standby; a retention loop of gcd flips near 0.22 V at tt).
#   Every storage pair must be held at the "on" point and at the two "off"
#   points around the crossing; the "off" sweep is run again at the
#   spec's finer steps (standby_refine) while a pair is not, and no deck
#   may have restarted from no solution.  The holding sources replace
#   .nodeset, which ngspice applies by walking every node for each nodeset
#   at every iteration (gcd's tt standby took 634 s in the CI record of
#   24d0b3a with 70 nodesets).  Solver: Sparse, one thread, ngspice's
#   default tolerances; with KLU gcd's tt off current read 3.35e-10 A
#   against 3.68e-10 (9 %, gcd's extraction of 2f0ff62, copies of these
#   decks): the rounding of this run, and why it is the cross-check.
# Arguments: p (prepare), corner, spec (the block section), dk (design),
#   outdir (the run folder)
# Results: verdict's dict (lines ok fig error) plus ms, devices, factor,
#   restarts, pattern
proc ::icary::standby::full {p corner spec dk outdir} {
  variable nrel
  variable npad
  set n0 [expr {$nrel + $npad}]
  lassign [corner $corner] model temp vdd
  set step [dict get $spec standby_step_V]
  set top_s [expr {int(round([dict get $spec standby_off_max_frac] * $vdd / $step))}]
  set lfrac [dict get $spec standby_loop_min_frac]
  set text [dict get $p text]
  set top [dict get $p top]
  set ports [dict get $p ports]
  lassign [_body $text $top] i0 i1 body
  lassign [_holds [dict get $p loops] $vdd icary_loop [dict create [dict get $p vnet] vpwr_virt]] ren hold names
  lassign [_body $text $top] - - tbody
  lassign [_aidholds [_aids $tbody $ports] $ren] ren ahold
  lappend hold {*}$ahold
  # the held storage pairs' nodes as ngspice names them: {node {inst pin}}
  set lnodes {}
  foreach {n w} $names { lappend lnodes "x1.$n" $w }
  set nb {}
  foreach l [_rename $body $ren] {
    set w [regexp -all -inline {\S+} $l]
    if {[string match X* [lindex $w 0]] && [dict exists [dict get $p held] [lindex $w end]]} {
      set l "[join [lrange $w 0 end-1] { }] icary_hold [lindex $w end]"
      set k 0
      foreach {- to finst} [_subloops $text [lindex $w end] $ports] {
        lappend lnodes "x1.[string tolower [lindex $w 0]].icary_sloop$k" [list "[lindex $w 0]/$finst" [expr {$to eq "KAPWR" ? "qs" : "qbs"}]]
        incr k
      }
    }
    lappend nb $l
  }
  set tp [dict get $ports $top]
  set nb [lreplace $nb 0 0 ".subckt $top [join $tp { }] vpwr_virt icary_hold" {*}$hold]
  set net [string replace $text $i0 $i1 [join $nb \n]]
  file mkdir $outdir
  set simnet [file join $outdir $top.sim.spice]
  ::icary::writefile $simnet $net
  set lib [::icary::tools::models $model [list $simnet]]
  modelcheck $lib [list $simnet]
  set node [dict create]
  foreach q $tp { dict set node $q [regsub -all {[^A-Za-z0-9_]} $q _] }
  set head "* ICARY block standby (full): $top at $corner (tcl/icary/standby.tcl)\n"
  append head ".include \"$lib\"\n.include \"$simnet\"\n.temp $temp\n"
  append head ".option gmin=1e-15 noinit itl2=[dict get $spec standby_itl2]\n"
  append head "X1 [join [lmap q $tp { dict get $node $q }] { }] vpwr_virt icary_hold $top\n"
  append head "VK KAPWR 0 $vdd\nVG VGND 0 0\n"
  append head "Vs icary_s 0 0\nBhold icary_hold 0 V=pow(max(0,-v(icary_s)-$npad)/$nrel,2)\n"
  set loopvecs [join [lmap {n -} $lnodes { string cat "v($n)" }] " "]
  set fig [dict create i_on "" v_on "" i_off "" v_off ""]
  set err ""
  set ms 0
  set used 1
  set rs {}
  foreach mode {on off} {
    set pat [pattern $dk $tp $mode]
    set pats($mode) $pat
    foreach f [expr {$mode eq "on" ? 1 : [dict get $spec standby_refine]}] {
      set used $f
      set d $head
      dict for {q b} $pat { append d "V[dict get $node $q] [dict get $node $q] 0 [expr {$b * $vdd}]\n" }
      set data [file join $outdir full_${corner}_$mode.txt]
      file delete -force $data
      if {$mode eq "on"} {
        append d ".control\nset wr_singlescale\nset wr_vecnames\ndc Vs -$n0 0 1\n"
        append d "wrdata $data v(icary_s) i(VK) v(vpwr_virt) $loopvecs\n.endc\n.end\n"
      } else {
        append d "Bv icary_v 0 V=max(0,v(icary_s))*[expr {$step / $f}]\nVv vpwr_virt icary_v 0\n"
        append d ".control\nset wr_singlescale\nset wr_vecnames\nstop when i(Vv) < 0\ndc Vs -$n0 [expr {$top_s * $f}] 1\n"
        append d "wrdata $data v(icary_s) i(VK) i(Vv) v(vpwr_virt) $loopvecs\n.endc\n.end\n"
      }
      set deck [file join $outdir full_${corner}_$mode.spice]
      ::icary::writefile $deck $d
      ::icary::tools::ngspice $deck
      incr ms $::icary::tools::last_ms(ngspice)
      set nr [restarts [file rootname $deck].log]
      lappend rs $mode/$f=$nr
      set rerr [expr {$nr > 0 ? "ngspice restarted the \"$mode\" sweep from no solution ($nr times, gmin or source stepping in its log): its points are not trusted" : ""}]
      set dd [readdata $data]
      set s [dict get $dd v(icary_s)]
      if {$mode eq "on"} {
        set n [expr {[llength $s] - 1}]
        if {$n < 0 || [lindex $s $n] != 0} { ::icary::fail {STANDBY SWEEP} "standby: the \"on\" sweep ended at s=[lindex $s end] (expected 0)" }
        # a pair not held is named first; a restart alone is an error too
        set err [heldall $dd $lnodes $n $vdd $lfrac]
        if {$err ne "" && $rerr ne ""} { append err "; $rerr" } elseif {$err eq ""} { set err $rerr }
        if {$err eq ""} {
          dict set fig i_on [expr {-[lindex [dict get $dd i(VK)] $n]}]
          dict set fig v_on [lindex [dict get $dd v(vpwr_virt)] $n]
        }
        break
      }
      if {$rerr ne ""} { set err $rerr; continue }
      if {[lindex $s $n0] != 0} { ::icary::fail {STANDBY SWEEP} "standby: the \"off\" sweep's point $n0 is at s=[lindex $s $n0] (expected 0)" }
      set iv [lmap x [lrange [dict get $dd i(Vv)] $n0 end] { expr {-$x} }]
      set ik [lmap x [lrange [dict get $dd i(VK)] $n0 end] { expr {-$x} }]
      set vr [lrange [dict get $dd v(vpwr_virt)] $n0 end]
      set c [crossing $iv 1]
      if {[llength $c]} {
        lassign $c i fr
        set err ""
        foreach j [list $i [expr {$i + 1}]] {
          set err [heldall $dd $lnodes [expr {$j + $n0}] $vdd $lfrac]
          if {$err ne ""} { set err "$err (steps / $f)"; break }
        }
        if {$err eq ""} {
          dict set fig v_off [at $vr $i $fr]
          dict set fig i_off [at $ik $i $fr]
          break
        }
      } elseif {[lindex $s end] != $top_s * $f} {
        ::icary::fail {STANDBY SWEEP} "standby: the \"off\" sweep ended at s=[lindex $s end] of [expr {$top_s * $f}] with no crossing (ngspice gave up on a point)"
      } else {
        set err ""
        dict set fig note [format "no floating level in 0.00..%.2f V (rail current %.4g .. %.4g A)" [expr {$top_s * $step}] [lindex $iv 0] [lindex $iv end]]
        break
      }
    }
    if {$err ne ""} break
  }
  set r [verdict $fig $spec $vdd $err]
  dict set r ms $ms
  dict set r factor $used
  dict set r restarts [join $rs " "]
  dict set r devices [devices $text $top]
  dict set r pattern [expr {[info exists pats(off)] ? $pats(off) : $pats(on)}]
  dict set r vdd $vdd
  return $r
}

# the storage loops of the retention flip-flops in subcircuit sub, as
# prepare held them (icary_sloop<n> in this order)
proc ::icary::standby::_subloops {text sub ports} {
  set body [lindex [_body $text $sub] 2]
  set out {}
  foreach i [instances $body] {
    lassign $i inst m nets
    if {![string match sky130_icary_sc_hsr__sr* $m]} continue
    foreach pin {qs qbs} to {KAPWR VGND} { lappend out - $to $inst }
  }
  return $out
}

# corner name -> {model temp vdd}
proc ::icary::standby::corner {corner} {
  if {![regexp {^(tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d)v(\d\d)$} $corner -> model neg t v1 v2]} {
    ::icary::fail [list STANDBY CORNER $corner] "standby: corner $corner is not like tt_025C_1v80"
  }
  set temp [scan $t %d]
  if {$neg ne ""} { set temp [expr {-$temp}] }
  return [list $model $temp [expr {$v1 + [scan $v2 %d] / 100.0}]]
}

# ::icary::standby::heldall --
#   The storage pairs at point i of a run's data: "" if every pair is held,
#   else the first that is not, named (flip-flop instance, its state).
#   lnodes: {node {inst pin}} with the pins in qs, qbs order per flip-flop.
proc ::icary::standby::heldall {data lnodes i vdd frac} {
  foreach {nq wq nb wb} $lnodes {
    foreach n [list $nq $nb] {
      if {![dict exists $data v($n)]} { ::icary::fail [list STANDBY LOOPDATA $n] "standby: no vector v($n) in the data (flip-flop [lindex $wq 0])" }
    }
    set why [loopstate [lindex [dict get $data v($nq)] $i] [lindex [dict get $data v($nb)] $i] $vdd $frac]
    if {$why ne ""} { return "retention flip-flop [lindex $wq 0]: storage pair $why" }
  }
  return ""
}

# ::icary::standby::verdict --
#   The standby limits of the spec (block): headers off cut the KAPWR
#   current by at least standby_min_ratio, the rail floats below
#   standby_off_max_frac of VDD, and with the headers on it sits above
#   standby_on_min_frac of VDD.  fig: i_on v_on i_off v_off ("" if none).
# Results: dict lines ok fig error
proc ::icary::standby::verdict {fig spec vdd err} {
  set L {}
  foreach {k key fmt} {i_on i_kapwr_on_A %.4g v_on v_vpwr_on_V %.4f i_off i_kapwr_off_A %.4g v_off v_vpwr_off_V %.4f} {
    set x [dict get $fig $k]
    # (format's text kept: an expr would make 1.8000 the number 1.8)
    if {$x eq ""} { lappend L $key none } else { lappend L $key [format $fmt $x] }
  }
  set ion [dict get $fig i_on]; set ioff [dict get $fig i_off]
  set von [dict get $fig v_on]; set voff [dict get $fig v_off]
  set red none
  if {$ion ne "" && $ioff ne "" && $ion > 0} { set red [format %.2f [expr {100.0 * (1.0 - $ioff / $ion)}]] }
  lappend L reduction_pct $red
  if {[dict exists $fig note]} { lappend L off_note [dict get $fig note] }
  set ok 0
  if {$err eq "" && $ion ne "" && $ioff ne "" && $von ne "" && $voff ne ""} {
    set ok [expr {$ion > 0 && $ioff > 0 && $ioff * [dict get $spec standby_min_ratio] < $ion \
        && $voff < [dict get $spec standby_off_max_frac] * $vdd && $von > [dict get $spec standby_on_min_frac] * $vdd}]
  }
  if {$err ne ""} { lappend L error $err }
  return [dict create lines $L ok $ok fig $fig error $err]
}

# ::icary::standby::agree --
#   The cross-check of two methods' figures (dicts i_on i_off v_off, each
#   a number or "none"): each KAPWR current within the spec's
#   standby_xcheck_i_rel of the other each way (a/b and b/a at most 1 + x),
#   the floating rails within standby_xcheck_v_abs.  A figure missing on
#   either side cannot be compared: that fails too.
# Results: dict ok 0|1, lines {key value ...}, why {...}
proc ::icary::standby::agree {a b spec} {
  set x [dict get $spec standby_xcheck_i_rel]
  set dv [dict get $spec standby_xcheck_v_abs]
  set ok 1
  set why {}
  set L {}
  foreach k {i_on i_off v_off} {
    set va [dict get $a $k]; set vb [dict get $b $k]
    if {![string is double -strict $va] || ![string is double -strict $vb]} {
      set ok 0; lappend why "$k: no figure to compare ($va, $vb)"
      lappend L ${k}_cells $va ${k}_full $vb
      continue
    }
    if {$k eq "v_off"} {
      set d [expr {$va - $vb}]
      lappend L ${k}_cells $va ${k}_full $vb ${k}_diff_V [format %.4f $d]
      if {abs($d) > $dv} { set ok 0; lappend why "$k differs by [format %.4f $d] V (limit $dv, spec/signoff.tcl block standby_xcheck_v_abs)" }
    } else {
      if {$va <= 0 || $vb <= 0} { set ok 0; lappend why "$k: a current not above zero ($va, $vb)"; continue }
      set r [expr {$va / $vb}]
      lappend L ${k}_cells $va ${k}_full $vb ${k}_ratio [format %.4f $r]
      if {$r > 1 + $x || 1.0 / $r > 1 + $x} { set ok 0; lappend why "$k ratio [format %.4f $r] outside 1/[expr {1 + $x}]..[expr {1 + $x}] (spec/signoff.tcl block standby_xcheck_i_rel)" }
    }
  }
  return [dict create ok $ok lines $L why $why]
}
