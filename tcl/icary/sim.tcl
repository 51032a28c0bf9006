# sim.tcl -- ICARY post-layout simulation: truth tables, tie levels, header
# on-resistance and leakage, isolation crowbar, retention flip-flop
# sequences against the Verilog model, on the RC-extracted netlists.
#
#   ::icary::sim::corner name              -> {model tt temp 25 vdd 1.8}
#   ::icary::sim::cellinfo top             -> {func F class C pins {..} power {..}}
#   ::icary::sim::model func ?pp?          -> path of the cell family's functional Verilog model
#   ::icary::sim::assigns func ?file?      -> {out expr ...} of the base module
#   ::icary::sim::evalexpr expr values     -> 0|1 (Verilog or Liberty syntax)
#   ::icary::sim::truth top                -> {inputs {..} outputs {..} rows {{in out} ..}}
#   ::icary::sim::walk n                   -> input states visiting every
#                                             single-input transition once
#   ::icary::sim::ports spice top          -> ports of .subckt top, in order
#   ::icary::sim::run top rc corner dir    -> result dict (see report)
#   ::icary::sim::report res               -> report text ("ok 0|1" first)
#   ::icary::sim::modules vfile            -> {module {ports} ...} of a Verilog file
#   ::icary::sim::state inputs k           -> {input 0|1 ...} of combination k
#   ::icary::sim::mutate file gdsdir out   -> base cell; writes a damaged copy
#   ::icary::sim::seqstim top ?seed?       -> stimulus of a retention flip-flop (data)
#   ::icary::sim::seqpwl stim pin vdd      -> PWL source text of one input
#   ::icary::sim::seqtb stim ports         -> Verilog testbench of the stimulus
#   ::icary::sim::vsim tb model dir n      -> {Q IQ} per sample from iverilog/vvp
#
# Rules (see docs/notes/toolchain-facts.md section 5):
# - one ngspice deck per (cell, corner); every analysis of that cell and
#   corner goes into it (the model load costs ~4 s, analyses are cheap);
# - vectors are never typed per cell: they come from the `assign` of the
#   cell's functional Verilog model, evaluated here over all inputs;
# - every number used in a verdict must come back as a RESULT line (a failed
#   meas prints nothing usable and ngspice still exits 0).
#
# Pass criteria, stated before any measurement:
#   logic levels      every output within 10 % of VDD of its rail at the end
#                     of every step, with VPWR = VDD and again with VPWR = 0
#   tie levels        the same 10 % under a 10 uA DC load (sunk from HI,
#                     sourced into LO), VPWR = VDD and VPWR = 0
#   header Ron        extracted Ron within [0.95, 1.5] x the Ron of the hand
#                     schematic (the intended W) simulated in the same deck:
#                     the layout's wiring may add at most 50 %
#   header Ioff       extracted off-current (into VPWR at |Vds| = VDD) at
#                     most 2 x the schematic's
#   isolation         with the enable asserted, the peak KAPWR current over a
#                     0..VDD sweep of A is at most 1e-3 x the peak with the
#                     enable de-asserted, and X stays within 10 % of the
#                     clamp value over the whole sweep

namespace eval ::icary::sim {
  variable lib sky130_icary_sc_hsr
  variable step_ns 2.0      ;# one input vector per step
  variable edge_ps 50       ;# PWL edge
  variable load_ff 5        ;# output load of logic cells
  variable tie_ua 10        ;# DC load on a tie output
  variable tol 0.10         ;# level tolerance, fraction of VDD
  variable vds_on 0.05      ;# header Ron bias
  variable ron_budget {0.95 1.5}
  variable ioff_budget 2.0
  variable crowbar_ratio 1e-3
  variable gmin 1e-15
}

# ---------------------------------------------------------------- corners

# ::icary::sim::corner --  tt_025C_1v80 -> {model tt temp 25 vdd 1.8}.
proc ::icary::sim::corner {name} {
  if {![regexp {^(tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d)v(\d\d)$} $name -> m neg t v1 v2]} {
    ::icary::fail [list SIM CORNER] "::icary::sim::corner: \"$name\" is not a corner name like tt_025C_1v80 (model_tempC_VvMM)"
  }
  set temp [scan $t %d]
  if {$neg eq "n"} { set temp [expr {-$temp}] }
  return [dict create model $m temp $temp vdd [expr {$v1 + [scan $v2 %d] / 100.0}]]
}

# ---------------------------------------------------------------- cells

proc ::icary::sim::_cells {} {
  if {![info exists ::icary::cells]} {
    source [file join $::icary::root cells cells.tcl]
  }
  return $::icary::cells
}

# ::icary::sim::cellinfo --  the cell's function folder and definition.
proc ::icary::sim::cellinfo {top} {
  foreach {n f m p} [_cells] {
    if {$n ne $top} continue
    namespace eval ::icary::sim::def { variable definition }
    namespace eval ::icary::sim::def [list source [file join $::icary::root cells $f definition.tcl]]
    set d $::icary::sim::def::definition
    set r [dict create func $f class [dict get $d class] pins [dict get $d pins] \
        power [dict get $d power] params $p]
    if {[dict exists $d retention]} { dict set r retention [dict get $d retention] }
    return $r
  }
  ::icary::fail [list SIM CELL $top] "::icary::sim::cellinfo: \"$top\" is not a cell of cells/cells.tcl"
}

# ::icary::sim::model --  path of a function's Verilog model (pp = power pins).
proc ::icary::sim::model {func {pp 0}} {
  variable lib
  return [file join $::icary::root cells $func ${lib}__$func.functional[expr {$pp ? ".pp" : ""}].v]
}

# ::icary::sim::modules --  module name -> port list of a Verilog file.
proc ::icary::sim::modules {file} {
  set text [regsub -all {//[^\n]*} [regsub -all {/\*.*?\*/} [::icary::readfile $file] ""] ""]
  set res [dict create]
  foreach {- name ports} [regexp -all -inline {\mmodule\s+(\w+)\s*\(([^)]*)\)\s*;} $text] {
    dict set res $name [regexp -all -inline {\w+} $ports]
  }
  return $res
}

# ::icary::sim::assigns --  {out expr ...} from the `assign` statements of
# the base module <lib>__<func> of the functional (no power pin) model, or
# of another file holding that module (a damaged copy in a test).
proc ::icary::sim::assigns {func {file ""}} {
  variable lib
  if {$file eq ""} { set file [model $func] }
  set text [regsub -all {//[^\n]*} [regsub -all {/\*.*?\*/} [::icary::readfile $file] ""] ""]
  set re "\\mmodule\\s+${lib}__$func\\s*\\((.*?)\\mendmodule"
  if {![regexp $re $text -> body]} {
    ::icary::fail [list SIM VERILOG MODULE] "::icary::sim::assigns: $file has no module ${lib}__$func"
  }
  set res [dict create]
  foreach {- out ex} [regexp -all -inline {\massign\s+(\w+)\s*=\s*([^;]*);} $body] {
    dict set res $out [string trim $ex]
  }
  return $res
}

# ::icary::sim::evalexpr --  value (0/1) of a one-bit expression in Verilog
# (~ & | ^ ( ) 1'b0 1'b1) or Liberty (! & | ^ * + ' 0 1) syntax, with
# values a dict name -> 0|1.  Anything else is an error (never guessed).
proc ::icary::sim::evalexpr {ex values} {
  set toks [regexp -all -inline {1'b[01]|[A-Za-z_]\w*|[01]|[~!&|^()*+']|\S} $ex]
  set out ""
  foreach t $toks {
    switch -regexp -- $t {
      {^1'b([01])$} { append out " [string index $t end]" }
      {^[01]$}      { append out " $t" }
      {^[A-Za-z_]\w*$} {
        if {![dict exists $values $t]} {
          ::icary::fail [list SIM EXPR NAME $t] "::icary::sim::evalexpr: \"$ex\" uses $t, which is not an input ([dict keys $values])"
        }
        append out " [dict get $values $t]"
      }
      {^[~!]$} { append out " !" }
      {^[&*]$} { append out " &" }
      {^[|+]$} { append out " |" }
      {^\^$}   { append out " ^" }
      {^[()]$} { append out " $t" }
      default {
        ::icary::fail [list SIM EXPR TOKEN] "::icary::sim::evalexpr: \"$ex\": token \"$t\" is not supported (one-bit ~ ! & | ^ * + only)"
      }
    }
  }
  if {[catch {expr $out} v]} {
    ::icary::fail [list SIM EXPR SYNTAX] "::icary::sim::evalexpr: \"$ex\" does not parse ($v)"
  }
  return [expr {$v & 1}]
}

# ::icary::sim::truth --  truth table of a logic/tie cell from its Verilog
# model.  Inputs and outputs in definition order; rows {inputs outputs} for
# every input combination (input 0 is the most significant bit).
proc ::icary::sim::truth {top} {
  set ci [cellinfo $top]
  set ins {}; set outs {}
  dict for {p a} [dict get $ci pins] {
    if {[dict get $a direction] eq "input"} { lappend ins $p } else { lappend outs $p }
  }
  set as [assigns [dict get $ci func]]
  foreach o $outs {
    if {![dict exists $as $o]} {
      ::icary::fail [list SIM VERILOG ASSIGN $o] "::icary::sim::truth: [model [dict get $ci func]] has no `assign $o = ...;`"
    }
  }
  set rows {}
  set n [llength $ins]
  for {set k 0} {$k < (1 << $n)} {incr k} {
    set vals [state $ins $k]
    lappend rows [list [dict values $vals] [lmap o $outs {evalexpr [dict get $as $o] $vals}]]
  }
  return [dict create inputs $ins outputs $outs rows $rows]
}

# ::icary::sim::state --  input dict of state k (input 0 = most significant).
proc ::icary::sim::state {ins k} {
  set n [llength $ins]
  set d [dict create]
  for {set i 0} {$i < $n} {incr i} {
    dict set d [lindex $ins $i] [expr {($k >> ($n - 1 - $i)) & 1}]
  }
  return $d
}

# ::icary::sim::walk --  a closed walk from state 0 over the n-cube that
# takes every directed single-input transition exactly once (an Euler
# circuit: every state has n ways in and n ways out), so every combination
# is visited and every input toggles both ways from every state.
# Results: the list of states, first and last 0, n*2^n + 1 long.
proc ::icary::sim::walk {n} {
  if {$n == 0} { return {0} }
  for {set s 0} {$s < (1 << $n)} {incr s} {
    set next($s) {}
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} { lappend next($s) [expr {$s ^ (1 << $i)}] }
  }
  # Hierholzer
  set stack {0}; set path {}
  while {[llength $stack]} {
    set v [lindex $stack end]
    if {[llength $next($v)]} {
      lappend stack [lindex $next($v) 0]
      set next($v) [lrange $next($v) 1 end]
    } else {
      lappend path $v
      set stack [lrange $stack 0 end-1]
    }
  }
  return [lreverse $path]
}

# ::icary::sim::ports --  port names of .subckt top (+ continuations).
proc ::icary::sim::ports {spice top} {
  set text [string map [list "\n+" " "] [::icary::readfile $spice]]
  if {![regexp -line -nocase "^\\.subckt\\s+[string map {. \\.} $top]\\s+(.*)$" $text -> p]} {
    ::icary::fail [list SIM SPICE SUBCKT] "::icary::sim::ports: $spice has no .subckt $top"
  }
  return [lsearch -all -inline -not -glob [regexp -all -inline {\S+} $p] *=*]
}

# ---------------------------------------------------------------- decks

proc ::icary::sim::_g {v} { return [format %.6g $v] }

# deck header: models (binned for the RC netlist and the other netlists
# the deck includes, MORE), temperature, the RC netlist
proc ::icary::sim::_head {top corner rc {extra ""} {more {}}} {
  set c [corner $corner]
  set lib [::icary::tools::models [dict get $c model] [list $rc {*}$more]]
  set s "* ICARY post-layout simulation: $top at $corner (written by tcl/icary/sim.tcl)\n"
  append s ".include \"$lib\"\n"
  append s ".include \"$rc\"\n"
  append s ".temp [dict get $c temp]\n"
  append s ".option noinit$extra\n"
  return $s
}

# the cell instance: every port by name; VGND/VNB on 0, VPB on KAPWR
proc ::icary::sim::_inst {name top ports {map {}}} {
  set nodes {}
  foreach p $ports {
    if {[dict exists $map $p]} { lappend nodes [dict get $map $p]; continue }
    switch -- $p {
      VGND - VNB { lappend nodes 0 }
      VPB        { lappend nodes KAPWR }
      default    { lappend nodes $p }
    }
  }
  return "$name $nodes $top\n"
}

# PWL text for one input over the walk
proc ::icary::sim::_pwl {bits vdd} {
  variable step_ns; variable edge_ps
  set pts [list 0 [_g [expr {[lindex $bits 0] * $vdd}]]]
  for {set k 1} {$k < [llength $bits]} {incr k} {
    set a [lindex $bits [expr {$k - 1}]]
    set b [lindex $bits $k]
    if {$a == $b} continue
    set t0 [expr {$k * $step_ns}]
    lappend pts ${t0}n [_g [expr {$a * $vdd}]] [_g [expr {$t0 + $edge_ps / 1000.0}]]n [_g [expr {$b * $vdd}]]
  }
  return "PWL([join $pts { }])"
}

# ::icary::sim::run --
#   Simulate one cell (RC netlist) at one corner; deck and log in dir.
# Results: dict with ok, kind, and the measured values (see report).
proc ::icary::sim::run {top rc corner dir} {
  set ci [cellinfo $top]
  set rc [file normalize $rc]
  file mkdir $dir
  set t0 [clock milliseconds]
  switch -- [dict get $ci class] {
    logic  { set r [_logic $top $ci $rc $corner $dir] }
    tie    { set r [_tie $top $ci $rc $corner $dir] }
    switch { set r [_switch $top $ci $rc $corner $dir] }
    seq    { set r [_seq $top $ci $rc $corner $dir] }
    default {
      ::icary::fail [list SIM CLASS] "::icary::sim::run: $top is of class [dict get $ci class]; nothing to simulate"
    }
  }
  dict set r cell $top
  dict set r corner $corner
  dict set r wall_ms [expr {[clock milliseconds] - $t0}]
  return $r
}

proc ::icary::sim::_deck {dir text} {
  set deck [file join $dir deck.sp]
  ::icary::writefile $deck $text
  return $deck
}

# ---- logic: truth table over the walk, VPWR = VDD then VPWR = 0; isolation
#      cells also get the crowbar sweep
proc ::icary::sim::_logic {top ci rc corner dir} {
  variable step_ns; variable load_ff; variable tol; variable gmin; variable crowbar_ratio
  set vdd [dict get [corner $corner] vdd]
  set tt [truth $top]
  set ins [dict get $tt inputs]
  set outs [dict get $tt outputs]
  set rows [dict get $tt rows]
  set seq [walk [llength $ins]]
  set ports [ports $rc $top]
  foreach p [concat $ins $outs KAPWR VPWR VGND] {
    if {$p ni $ports} { ::icary::fail [list SIM PORT $p] "::icary::sim::run: $rc: .subckt $top has no port $p (ports: $ports)" }
  }
  # isolation: the enable pin and the value that clamps every output
  set iso {}
  dict for {p a} [dict get $ci pins] {
    if {[dict exists $a isolation_enable] && [dict get $a isolation_enable]} {
      set i [lsearch $ins $p]
      foreach e {0 1} {
        set vals {}
        foreach row $rows {
          if {[lindex $row 0 $i] == $e} { lappend vals [lindex $row 1] }
        }
        if {[llength [lsort -unique $vals]] == 1} {
          set iso [dict create pin $p on $e off [expr {!$e}] clamp [lindex $vals 0]]
        }
      }
      if {$iso eq ""} {
        ::icary::fail [list SIM ISO] "::icary::sim::run: $top: no value of $p clamps the outputs"
      }
    }
  }
  set data [lsearch -all -inline -not -exact $ins [expr {$iso eq "" ? "" : [dict get $iso pin]}]]
  set s [_head $top $corner $rc [expr {$iso eq "" ? "" : " gmin=$gmin"}]]
  append s "Vkap KAPWR 0 $vdd\nVvpwr VPWR 0 $vdd\n"
  foreach p $ins {
    set i [lsearch $ins $p]
    set bits [lmap k $seq {expr {($k >> ([llength $ins] - 1 - $i)) & 1}}]
    append s "V$p $p 0 [_pwl $bits $vdd]\n"
  }
  foreach o $outs { append s "C$o $o 0 ${load_ff}f\n" }
  append s [_inst X1 $top $ports]
  set tend [expr {[llength $seq] * $step_ns}]
  append s ".control\n"
  set names {}
  foreach run {on off} {
    if {$run eq "off"} { append s "alter vvpwr dc=0\n" }
    append s "tran 10p ${tend}n\n"
    for {set k 0} {$k < [llength $seq]} {incr k} {
      set t [expr {($k + 1) * $step_ns - 0.1}]
      foreach o $outs {
        set m ${run}_${o}_$k
        append s "meas tran $m find v($o) at=${t}n\n"
        append s "echo \"RESULT $m=\$&$m\"\n"
        lappend names $m
      }
    }
  }
  if {$iso ne ""} {
    set ep [dict get $iso pin]
    set a [lindex $data 0]
    append s "alter vvpwr dc=$vdd\n"
    foreach st {on off} {
      set ev [expr {[dict get $iso $st] * $vdd}]
      append s "alter @v$ep\[pwl\] = \[ 0 $ev 1n $ev \]\n"
      append s "dc V$a 0 $vdd [_g [expr {$vdd / 180.0}]]\n"
      append s "let ik = -i(vkap)\nlet ${st}_ipk = vecmax(ik)\n"
      append s "echo \"RESULT ${st}_ipk=\$&${st}_ipk\"\n"
      lappend names ${st}_ipk
      foreach o $outs {
        append s "let ${st}_${o}_max = vecmax(v($o))\nlet ${st}_${o}_min = vecmin(v($o))\n"
        append s "echo \"RESULT ${st}_${o}_max=\$&${st}_${o}_max ${st}_${o}_min=\$&${st}_${o}_min\"\n"
        lappend names ${st}_${o}_max ${st}_${o}_min
      }
    }
  }
  append s ".endc\n.end\n"
  set res [::icary::tools::ngspice [_deck $dir $s] $names]
  # verdict
  set fails {}
  set worst 0.0
  set lines {}
  foreach run {on off} {
    for {set k 0} {$k < [llength $seq]} {incr k} {
      set st [lindex $seq $k]
      set row [lindex $rows $st]
      foreach o $outs want [lindex $row 1] {
        set v [dict get $res ${run}_${o}_$k]
        set dev [expr {abs($v - $want * $vdd)}]
        if {$dev > $worst} { set worst $dev }
        set ok [expr {$dev <= $tol * $vdd}]
        if {!$ok} { lappend fails "VPWR=$run step $k [join [lindex $row 0] {}] $o=[_g $v] want $want" }
        lappend lines [format "%-3s %3d %s %s=%-9s want %d %s" $run $k [join [lindex $row 0] {}] $o [_g $v] $want [expr {$ok ? "ok" : "FAIL"}]]
      }
    }
  }
  set r [dict create kind logic inputs $ins outputs $outs vectors [llength $seq] \
      combinations [llength $rows] transitions [expr {[llength $seq] - 1}] \
      fails [llength $fails] worst_mv [format %.1f [expr {$worst * 1000}]] vdd $vdd]
  set ok [expr {[llength $fails] == 0}]
  if {$iso ne ""} {
    set on [dict get $res on_ipk]
    set off [dict get $res off_ipk]
    set cl [dict get $iso clamp]
    set xdev 0.0
    foreach o $outs c $cl {
      foreach m {max min} {
        set d [expr {abs([dict get $res on_${o}_$m] - $c * $vdd)}]
        if {$d > $xdev} { set xdev $d }
      }
    }
    set ratio [expr {$off > 0 ? $on / $off : 1e99}]
    set iso_ok [expr {$ratio <= $crowbar_ratio && $xdev <= $tol * $vdd}]
    if {!$iso_ok} { lappend fails "isolation: enable asserted peak [_g $on] A vs de-asserted [_g $off] A (ratio [_g $ratio]), X off clamp by [_g $xdev] V" }
    set ok [expr {$ok && $iso_ok}]
    dict set r iso_pin [dict get $iso pin]
    dict set r iso_on [dict get $iso on]
    dict set r clamp [join $cl]
    dict set r ikap_enabled [_g $on]
    dict set r ikap_disabled [_g $off]
    dict set r crowbar_ratio [_g $ratio]
    dict set r clamp_dev_mv [format %.1f [expr {$xdev * 1000}]]
    dict set r iso_ok $iso_ok
  }
  dict set r ok $ok
  dict set r fail_list $fails
  dict set r detail $lines
  return $r
}

# ---- tie: output level under a DC load, VPWR = VDD and VPWR = 0
proc ::icary::sim::_tie {top ci rc corner dir} {
  variable tie_ua; variable tol
  set vdd [dict get [corner $corner] vdd]
  set tt [truth $top]
  set outs [dict get $tt outputs]
  if {[llength [dict get $tt inputs]] || [llength $outs] != 1} {
    ::icary::fail [list SIM TIE] "::icary::sim::run: $top: a tie cell has one output and no input"
  }
  set o [lindex $outs 0]
  set want [lindex [dict get $tt rows] 0 1 0]
  set ports [ports $rc $top]
  set s [_head $top $corner $rc]
  append s "Vkap KAPWR 0 $vdd\nVvpwr VPWR 0 $vdd\n"
  # a 1 is loaded by a current sunk from it, a 0 by a current sourced into it
  append s [expr {$want ? "Iload $o 0 ${tie_ua}u\n" : "Iload 0 $o ${tie_ua}u\n"}]
  append s [_inst X1 $top $ports]
  append s ".control\nop\nlet lvl_on = v($o)\necho \"RESULT lvl_on=\$&lvl_on\"\n"
  append s "alter vvpwr dc=0\nop\nlet lvl_off = v($o)\necho \"RESULT lvl_off=\$&lvl_off\"\n"
  append s "alter iload dc=0\nop\nlet lvl_noload = v($o)\necho \"RESULT lvl_noload=\$&lvl_noload\"\n.endc\n.end\n"
  set res [::icary::tools::ngspice [_deck $dir $s] {lvl_on lvl_off lvl_noload}]
  set worst 0.0
  set fails {}
  foreach k {lvl_on lvl_off lvl_noload} {
    set d [expr {abs([dict get $res $k] - $want * $vdd)}]
    if {$d > $worst} { set worst $d }
    if {$d > $tol * $vdd} { lappend fails "$k [_g [dict get $res $k]] V, want $want" }
  }
  return [dict create ok [expr {![llength $fails]}] kind tie outputs $o vectors 1 \
      combinations 1 transitions 0 fails [llength $fails] worst_mv [format %.1f [expr {$worst * 1000}]] \
      vdd $vdd load_ua $tie_ua want $want \
      lvl_on [_g [dict get $res lvl_on]] lvl_off [_g [dict get $res lvl_off]] \
      lvl_noload [_g [dict get $res lvl_noload]] fail_list $fails detail {}]
}

# ---- switch: Ron at |Vds| = 50 mV, Ion and Ioff at |Vds| = VDD; the hand
#      schematic (the intended W) is simulated beside the extracted netlist
proc ::icary::sim::_switch {top ci rc corner dir} {
  variable vds_on; variable gmin; variable ron_budget; variable ioff_budget
  set vdd [dict get [corner $corner] vdd]
  set ports [ports $rc $top]
  set sch [file join $::icary::root cells [dict get $ci func] $top.spice]
  # the schematic under another name (same subckt name as the extraction)
  set text [::icary::readfile $sch]
  set re "(?n)^(\\.subckt\\s+)[string map {. \\.} $top](\\s)"
  if {![regsub $re $text "\\1${top}__sch\\2" text]} {
    ::icary::fail [list SIM SPICE SUBCKT] "::icary::sim::run: $sch has no .subckt $top"
  }
  ::icary::writefile [file join $dir schematic.spice] $text
  set sports [ports [file join $dir schematic.spice] ${top}__sch]
  set w 0.0; set nf 0
  foreach line [split $text \n] {
    if {[regexp {^X\S*\s.*pfet\S*\s.*\mw=(\S+)} $line -> fw]} { set w [expr {$w + $fw}]; incr nf }
  }
  set s [_head $top $corner $rc " gmin=$gmin" [list [file join $dir schematic.spice]]]
  append s ".include \"[file join $dir schematic.spice]\"\n"
  append s "Vkap KAPWR 0 $vdd\nVsleep SLEEP 0 0\n"
  append s "Vvpwr VPWR 0 [_g [expr {$vdd - $vds_on}]]\nVvsch VSCH 0 [_g [expr {$vdd - $vds_on}]]\n"
  append s [_inst X1 $top $ports]
  append s [_inst X2 ${top}__sch $sports {VPWR VSCH}]
  append s ".control\nop\n"
  append s "let ron = $vds_on / i(vvpwr)\nlet ron_sch = $vds_on / i(vvsch)\n"
  append s "echo \"RESULT ron=\$&ron ron_sch=\$&ron_sch\"\n"
  append s "alter vvpwr dc=0\nalter vvsch dc=0\nop\n"
  append s "let ion = i(vvpwr)\nlet ion_sch = i(vvsch)\necho \"RESULT ion=\$&ion ion_sch=\$&ion_sch\"\n"
  append s "alter vsleep dc=$vdd\nop\n"
  append s "let ioff = i(vvpwr)\nlet ioff_sch = i(vvsch)\nlet ikap_off = -i(vkap)\n"
  append s "echo \"RESULT ioff=\$&ioff ioff_sch=\$&ioff_sch ikap_off=\$&ikap_off\"\n.endc\n.end\n"
  set res [::icary::tools::ngspice [_deck $dir $s] {ron ron_sch ion ion_sch ioff ioff_sch ikap_off}]
  dict with res {}
  set rr [expr {$ron / $ron_sch}]
  set ir [expr {$ioff_sch > 0 ? $ioff / $ioff_sch : 1e99}]
  set fails {}
  lassign $ron_budget lo hi
  if {$rr < $lo || $rr > $hi} { lappend fails "Ron [_g $ron] ohm is [format %.3f $rr] x the schematic's [_g $ron_sch] ohm (W $w um); allowed $lo..$hi" }
  if {$ioff <= 0 || $ir > $ioff_budget} { lappend fails "Ioff [_g $ioff] A is [_g $ir] x the schematic's [_g $ioff_sch] A; allowed <= $ioff_budget" }
  return [dict create ok [expr {![llength $fails]}] kind switch vectors 3 fails [llength $fails] \
      vdd $vdd w [format %.2f $w] fingers $nf ron [_g $ron] ron_sch [_g $ron_sch] ron_ratio [format %.3f $rr] \
      ron_w [_g [expr {$ron * $w}]] ion [_g $ion] ion_sch [_g $ion_sch] ioff [_g $ioff] ioff_sch [_g $ioff_sch] \
      ioff_ratio [format %.3f $ir] ikap_off [_g $ikap_off] on_off [_g [expr {$ion / $ioff}]] \
      fail_list $fails detail {}]
}

# ---------------------------------------------------------------- sequential

# Retention flip-flops (class seq).  One stimulus, written once as data
# (::icary::sim::seqstim), is turned into a PWL ngspice deck on the RC
# extraction and into a Verilog testbench of the cell's functional.pp.v
# model (iverilog); the model's Q (and its state IQ) at every sample point
# is the expected value.  Pass criteria, stated before any measurement:
#   a sample expecting 1 needs v > 0.8 VDD, one expecting 0 needs v < 0.2 VDD;
#   Q (pin) is compared where the model's Q is 0/1, the storage node qs
#   (x1.qs, Q = qs) where the model's IQ is 0/1 -- during power-down the
#   model's Q is x and only qs is compared;
#   every retention hold keeps VPWR below 0.05 VDD for at least seq_hold_ns.
namespace eval ::icary::sim {
  variable seq_seed 1729         ;# srand seed of the random data
  variable seq_period_ns 10      ;# clock period (D at 0, CLK rise 3, fall 8)
  variable seq_sample_ns 3       ;# sample this long after a CLK edge starts
  variable seq_restore_ns 5      ;# ... and this long after SLEEP_B rises
  variable seq_cycles 8          ;# random capture cycles at the start
  variable seq_after 3           ;# random capture cycles after each restore
  variable seq_ramp_ns 20        ;# VPWR ramp down / up
  variable seq_hold_ns 220       ;# VPWR held at 0 (>= 200 ns)
  variable seq_settle_ns 10      ;# VPWR at 100 % to SLEEP_B rising
  variable seq_hi 0.8            ;# a 1 is above 0.8 VDD
  variable seq_lo 0.2            ;# a 0 is below 0.2 VDD
  variable seq_vpwr_off 0.05     ;# VPWR "at 0": below 0.05 VDD
  variable seq_tstep_ps 250      ;# tran step (and max step); 10 ps moved no sample by > 6 mV
}

# ::icary::sim::seqstim --
#   The stimulus of a retention flip-flop as data (times in ps):
#   inputs {pin ...}, init {pin value ...}, events {{t pin value} ...} (an
#   input edge starts at t and lasts edge_ps), vpwr {{t fraction} ...} (PWL
#   of VPWR in units of VDD), vdig {{t 0|1} ...} (VPWR as the Verilog model
#   sees it: 0 from the start of the ramp down to the end of the ramp up),
#   samples {{t label} ...}, holds {{t0 t1} ...} (VPWR at 0), and counts.
proc ::icary::sim::seqstim {top {seed ""}} {
  variable edge_ps; variable seq_seed; variable seq_period_ns; variable seq_sample_ns
  variable seq_restore_ns; variable seq_cycles; variable seq_after; variable seq_ramp_ns
  variable seq_hold_ns; variable seq_settle_ns
  if {$seed eq ""} { set seed $seq_seed }
  set ci [cellinfo $top]
  if {[dict get $ci class] ne "seq"} {
    ::icary::fail [list SIM SEQ CLASS] "::icary::sim::seqstim: $top is of class [dict get $ci class], not seq"
  }
  set pins [dict get $ci pins]
  foreach p {CLK D SLEEP_B Q} {
    if {![dict exists $pins $p]} {
      ::icary::fail [list SIM SEQ PIN $p] "::icary::sim::seqstim: $top has no pin $p (a retention flip-flop has CLK D SLEEP_B Q)"
    }
  }
  set rst [dict exists $pins RESET_B]
  set ins [expr {$rst ? {CLK D RESET_B SLEEP_B} : {CLK D SLEEP_B}}]
  expr {srand($seed)}
  set P [expr {$seq_period_ns * 1000}]
  set S [expr {$seq_sample_ns * 1000}]
  # state of the builder
  set st [dict create ev {} smp {} vpwr {{0 1}} vdig {{0 1}} holds {} t 0 \
      cycles 0 ignored 0 resets 0 retained {} val [dict create CLK 0 D 0 SLEEP_B 1 RESET_B 1]]
  set init [dict create CLK 0 D 0 SLEEP_B 1]
  if {$rst} { dict set init RESET_B 1 }
  # helpers (applied to st)
  set put {{st t p v} {
    if {[dict get $st val $p] != $v} {
      dict lappend st ev [list $t $p $v]
      dict set st val $p $v
    }
    return $st
  }}
  set smp {{st t lab} { dict lappend st smp [list $t $lab]; return $st }}
  # one clock cycle from t: D at t, CLK rises at t+P*0.3, falls at t+P*0.8
  set cycle {{st d lab P S put smp} {
    set t [dict get $st t]
    set st [apply $put $st $t D $d]
    set tr [expr {$t + $P * 3 / 10}]
    set st [apply $put $st $tr CLK 1]
    set st [apply $smp $st [expr {$tr + $S}] $lab]
    set st [apply $put $st [expr {$t + $P * 8 / 10}] CLK 0]
    if {[dict get $st val SLEEP_B]} { dict incr st cycles } else { dict incr st ignored }
    dict set st t [expr {$t + $P}]
    return $st
  }}
  # a RESET_B pulse of 4 ns with CLK low, sampled 2 ns in and 2 ns after
  set rpulse {{st lab put smp} {
    set t [dict get $st t]
    set st [apply $put $st [expr {$t + 1000}] RESET_B 0]
    set st [apply $smp $st [expr {$t + 3000}] $lab]
    set st [apply $put $st [expr {$t + 5000}] RESET_B 1]
    set st [apply $smp $st [expr {$t + 7000}] ${lab}_after]
    dict incr st resets
    dict set st t [expr {$t + 8000}]
    return $st
  }}
  set rnd {{} { expr {int(rand() * 2)} }}
  dict set st t 5000
  # reset at the start (srdfrtp): held low over two cycles with D = 1
  if {$rst} {
    set t [dict get $st t]
    set st [apply $put $st $t RESET_B 0]
    dict set st t [expr {$t + 1000}]
    foreach k {0 1} { set st [apply $cycle $st 1 reset$k $P $S $put $smp] }
    set t [dict get $st t]
    set st [apply $put $st $t RESET_B 1]
    dict incr st resets
    dict set st t [expr {$t + 1000}]
  }
  # random captures (both values present)
  set bits [lmap k [lrange [string repeat "x " $seq_cycles] 0 end] {apply $rnd}]
  if {[llength [lsort -unique $bits]] < 2} { lset bits end [expr {1 - [lindex $bits end]}] }
  set k 0
  foreach b $bits { set st [apply $cycle $st $b cap[incr k] $P $S $put $smp] }
  # srdfrtp: a 1 captured, then an asynchronous reset with CLK low
  if {$rst} {
    set st [apply $cycle $st 1 cap[incr k] $P $S $put $smp]
    set st [apply $rpulse $st reset_run $put $smp]
  }
  # two save / power-down / restore sequences: a random bit, then its complement
  set v [apply $rnd]
  foreach r {1 2} {
    set st [apply $cycle $st $v ret${r}_capture $P $S $put $smp]
    dict lappend st retained $v
    set nv [expr {1 - $v}]
    # save: SLEEP_B falls with CLK low
    set t [dict get $st t]
    set st [apply $put $st [expr {$t + 1000}] SLEEP_B 0]
    set st [apply $smp $st [expr {$t + 3000}] ret${r}_saved]
    dict set st t [expr {$t + 4000}]
    # VPWR still up: clock edges with D = !v are ignored, so is RESET_B
    foreach j {1 2} { set st [apply $cycle $st $nv ret${r}_ignored$j $P $S $put $smp] }
    if {$rst} { set st [apply $rpulse $st ret${r}_reset_on $put $smp] }
    # VPWR ramps to 0, is held, CLK and D (and RESET_B) toggle
    set t [dict get $st t]
    set t1 [expr {$t + $seq_ramp_ns * 1000}]
    set t2 [expr {$t1 + $seq_hold_ns * 1000}]
    dict lappend st vpwr [list $t 1] [list $t1 0] [list $t2 0]
    dict lappend st vdig [list $t 0]
    dict lappend st holds [list $t1 $t2]
    set n [expr {$seq_hold_ns / (2 * $seq_period_ns)}]
    set tc [expr {$t1 + 5000}]
    for {set j 1} {$j <= $n} {incr j} {
      dict set st t $tc
      set st [apply $cycle $st [apply $rnd] ret${r}_off$j $P $S $put $smp]
      if {$rst && $j == $n / 2} { set st [apply $rpulse $st ret${r}_reset_off $put $smp] }
      set tc [expr {$tc + 2 * $P}]
    }
    if {[dict get $st t] > $t2} {
      ::icary::fail [list SIM SEQ HOLD] "::icary::sim::seqstim: $top: the toggles during retention overrun the hold ($seq_hold_ns ns)"
    }
    # VPWR ramps back; SLEEP_B rises seq_settle_ns after it is at VDD, CLK low
    set t3 [expr {$t2 + $seq_ramp_ns * 1000}]
    dict lappend st vpwr [list $t3 1]
    dict lappend st vdig [list $t3 1]
    set st [apply $put $st [expr {$t3 - 5000}] D $nv]
    set st [apply $smp $st [expr {$t3 + $seq_settle_ns * 1000 / 2}] ret${r}_vpwr_back]
    set tr [expr {$t3 + $seq_settle_ns * 1000}]
    set st [apply $put $st $tr SLEEP_B 1]
    set st [apply $smp $st [expr {$tr + $seq_restore_ns * 1000}] ret${r}_restored]
    dict set st t [expr {$tr + $seq_restore_ns * 1000 + 1000}]
    # the next rising CLK captures D again
    for {set j 1} {$j <= $seq_after} {incr j} {
      set d [expr {$j == 1 ? $nv : [apply $rnd]}]
      set st [apply $cycle $st $d ret${r}_after$j $P $S $put $smp]
    }
    set v $nv
  }
  set tend [expr {[dict get $st t] + 2000}]
  dict lappend st vpwr [list $tend 1]
  return [dict create top $top seed $seed inputs $ins init $init edge_ps $edge_ps \
      events [lsort -integer -index 0 [dict get $st ev]] vpwr [dict get $st vpwr] \
      vdig [dict get $st vdig] samples [dict get $st smp] holds [dict get $st holds] \
      tend $tend cycles [dict get $st cycles] ignored [dict get $st ignored] \
      resets [dict get $st resets] retained [dict get $st retained]]
}

proc ::icary::sim::_ns {ps} { return [_g [expr {$ps / 1000.0}]]n }

# ::icary::sim::seqpwl --  PWL source text of an input (stim, pin, VDD).
proc ::icary::sim::seqpwl {stim pin vdd} {
  set e [dict get $stim edge_ps]
  set v [dict get $stim init $pin]
  set pts [list 0 [_g [expr {$v * $vdd}]]]
  foreach x [dict get $stim events] {
    lassign $x t p nv
    if {$p ne $pin} continue
    lappend pts [_ns $t] [_g [expr {$v * $vdd}]] [_ns [expr {$t + $e}]] [_g [expr {$nv * $vdd}]]
    set v $nv
  }
  return "PWL([join $pts { }])"
}

# ::icary::sim::seqtb --  Verilog testbench of the stimulus for the pp model
# of top: inputs change at the middle of their PWL edge, VPWR as vdig; each
# sample prints "S index Q IQ".
proc ::icary::sim::seqtb {stim ports} {
  set top [dict get $stim top]
  set half [expr {[dict get $stim edge_ps] / 2}]
  set acts {}
  foreach {p v} [dict get $stim init] { lappend acts [list 0 0 "$p = 1'b$v;"] }
  lappend acts [list 0 0 "vpwr_drv = 1'b1;"]
  foreach x [dict get $stim events] {
    lassign $x t p v
    lappend acts [list [expr {$t + $half}] 0 "$p = 1'b$v;"]
  }
  foreach x [lrange [dict get $stim vdig] 1 end] {
    lassign $x t v
    lappend acts [list $t 0 "vpwr_drv = 1'b$v;"]
  }
  set k 0
  foreach x [dict get $stim samples] {
    lappend acts [list [lindex $x 0] 1 "\$display(\"S $k %b %b\", Q, dut.base.IQ);"]
    incr k
  }
  set acts [lsort -integer -index 1 $acts]
  set acts [lsort -integer -index 0 $acts]
  set s "// written by tcl/icary/sim.tcl from the stimulus data (seqstim)\n"
  append s "`timescale 1ns / 1ps\n`default_nettype none\nmodule tb;\n"
  set regs [concat [dict get $stim inputs] vpwr_drv]
  append s "    reg [join $regs {, }];\n    wire Q;\n"
  append s "    wire VPWR = vpwr_drv;\n    wire KAPWR = 1'b1;\n    wire VGND = 1'b0;\n    wire VPB = 1'b1;\n    wire VNB = 1'b0;\n"
  append s "    $top dut ([join [lmap p $ports {format .%s(%s) $p $p}] {, }]);\n"
  append s "    initial begin\n"
  set now 0
  foreach a $acts {
    lassign $a t - txt
    if {$t > $now} {
      append s "        #[format %.3f [expr {($t - $now) / 1000.0}]];\n"
      set now $t
    }
    append s "        $txt\n"
  }
  append s "        #1;\n        \$display(\"END\");\n        \$finish;\n    end\nendmodule\n`default_nettype wire\n"
  return $s
}

# ::icary::sim::vsim --  run a testbench with a model in iverilog (-Wall,
# zero warnings required); results: list of {Q IQ} per sample.
proc ::icary::sim::vsim {tbtext model dir nsamples} {
  set who ::icary::sim::vsim
  file mkdir $dir
  set tb [file join $dir tb.v]
  ::icary::writefile $tb $tbtext
  set vvp [file join $dir tb.vvp]
  set r [::icary::tools::_run $who [list iverilog -g2012 -Wall -o $vvp $tb $model] [file join $dir iverilog.log] {} $dir]
  if {[dict get $r rc] != 0 || [string trim [dict get $r out]] ne ""} {
    ::icary::fail [list SIM IVERILOG] "$who: iverilog on [file tail $model] (exit [dict get $r rc]) must compile without a warning:\n[::icary::tools::_tail [dict get $r out]]"
  }
  set r [::icary::tools::_run $who [list vvp -n $vvp] [file join $dir vvp.log] {} $dir]
  set res {}
  foreach l [split [dict get $r out] \n] {
    if {[regexp {^S (\d+) (\S) (\S)$} $l -> k q iq]} { lappend res [list $q $iq] }
  }
  if {[dict get $r rc] != 0 || ![regexp -line {^END$} [dict get $r out]] || [llength $res] != $nsamples} {
    ::icary::fail [list SIM VVP] "$who: vvp gave [llength $res] of $nsamples samples (exit [dict get $r rc]):\n[::icary::tools::_tail [dict get $r out]]"
  }
  return $res
}

# ---- seq: capture, reset, save / power-down / restore against the model
proc ::icary::sim::_seq {top ci rc corner dir} {
  variable load_ff; variable seq_hi; variable seq_lo; variable seq_vpwr_off
  variable seq_sample_ns; variable seq_restore_ns; variable seq_hold_ns; variable seq_tstep_ps
  set vdd [dict get [corner $corner] vdd]
  set stim [seqstim $top]
  set ports [ports $rc $top]
  foreach p [concat [dict get $stim inputs] Q KAPWR VPWR VGND] {
    if {$p ni $ports} { ::icary::fail [list SIM PORT $p] "::icary::sim::run: $rc: .subckt $top has no port $p (ports: $ports)" }
  }
  # the storage node that equals Q (definition: retention nodes, first)
  if {![dict exists $ci retention nodes]} {
    ::icary::fail [list SIM SEQ RETENTION] "::icary::sim::run: $top: its definition has no `retention {nodes {..}}` (the storage node equal to Q)"
  }
  set qn [lindex [dict get $ci retention nodes] 0]
  set samples [dict get $stim samples]
  # expected values: the Verilog model on the same stimulus
  set vports [dict get [modules [model [dict get $ci func] 1]] $top]
  set exp [vsim [seqtb $stim $vports] [model [dict get $ci func] 1] [file join $dir verilog] [llength $samples]]
  ::icary::writefile [file join $dir stimulus.txt] "# seqstim $top seed [dict get $stim seed] (times in ps)\n[join [lmap {k v} $stim {list $k $v}] \n]\n"
  # the deck
  set s [_head $top $corner $rc]
  append s "Vkap KAPWR 0 $vdd\n"
  set vp {}
  foreach x [dict get $stim vpwr] { lappend vp [_ns [lindex $x 0]] [_g [expr {[lindex $x 1] * $vdd}]] }
  append s "Vvpwr VPWR 0 PWL([join $vp { }])\n"
  foreach p [dict get $stim inputs] { append s "V$p $p 0 [seqpwl $stim $p $vdd]\n" }
  append s "CQ Q 0 ${load_ff}f\n"
  append s [_inst X1 $top $ports]
  append s ".control\ntran [_ns $seq_tstep_ps] [_ns [dict get $stim tend]]\n"
  set names {}
  set k 0
  foreach x $samples {
    set t [_ns [lindex $x 0]]
    append s "meas tran q$k find v(Q) at=$t\nmeas tran s$k find v(x1.$qn) at=$t\n"
    append s "echo \"RESULT q$k=\$&q$k s$k=\$&s$k\"\n"
    lappend names q$k s$k
    incr k
  }
  set h 0
  foreach x [dict get $stim holds] {
    lassign $x t0 t1
    append s "meas tran vh$h max v(VPWR) from=[_ns $t0] to=[_ns $t1]\necho \"RESULT vh$h=\$&vh$h\"\n"
    lappend names vh$h
    incr h
  }
  append s ".endc\n.end\n"
  set res [::icary::tools::ngspice [_deck $dir $s] $names]
  set sim_ms $::icary::tools::last_ms(ngspice)
  # verdict
  set fails {}; set lines {}
  set nq 0; set ns 0; set nx 0
  set hi_min $vdd; set lo_max 0.0
  set k 0
  foreach x $samples e $exp {
    lassign $x t lab
    lassign $e wq wiq
    foreach {node want m} [list Q $wq q$k $qn $wiq s$k] {
      set v [dict get $res $m]
      if {$want ni {0 1}} { incr nx; continue }
      if {$node eq "Q"} { incr nq } else { incr ns }
      if {$want} {
        set ok [expr {$v > $seq_hi * $vdd}]
        if {$v < $hi_min} { set hi_min $v }
      } else {
        set ok [expr {$v < $seq_lo * $vdd}]
        if {$v > $lo_max} { set lo_max $v }
      }
      if {!$ok} { lappend fails "sample $k ($lab, [_ns $t]) $node=[_g $v] V, model $want" }
      lappend lines [format "%3d %-22s %9s %-2s %-8s want %s %s" $k $lab [_ns $t] $node [_g $v] $want [expr {$ok ? "ok" : "FAIL"}]]
    }
    incr k
  }
  set vh_max 0.0
  for {set i 0} {$i < $h} {incr i} {
    set v [dict get $res vh$i]
    if {$v > $vh_max} { set vh_max $v }
    if {$v > $seq_vpwr_off * $vdd} { lappend fails "retention hold $i: VPWR reached [_g $v] V (must stay below $seq_vpwr_off VDD)" }
  }
  return [dict create ok [expr {![llength $fails]}] kind seq vdd $vdd seed [dict get $stim seed] \
      vectors [llength $samples] store_node $qn samples [llength $samples] q_checked $nq qs_checked $ns unknown $nx \
      cycles [dict get $stim cycles] ignored_edges [dict get $stim ignored] resets [dict get $stim resets] \
      retentions $h retained [dict get $stim retained] hold_ns $seq_hold_ns \
      vpwr_hold_max_mv [format %.1f [expr {$vh_max * 1000}]] \
      hi_min_v [_g $hi_min] lo_max_v [_g $lo_max] sample_ns $seq_sample_ns restore_ns $seq_restore_ns \
      sim_ms $sim_ms tend_ns [_g [expr {[dict get $stim tend] / 1000.0}]] fails [llength $fails] \
      fail_list $fails detail $lines]
}

# ::icary::sim::report --  report text: "ok 0|1", then "key value" lines,
# then the failures and the per-step detail.
proc ::icary::sim::report {r} {
  set s "ok [dict get $r ok]\n"
  dict for {k v} $r {
    if {$k in {ok fail_list detail}} continue
    append s "$k $v\n"
  }
  append s "# failures\n"
  foreach f [dict get $r fail_list] { append s "$f\n" }
  if {[dict get $r kind] eq "seq"} {
    append s "# samples: index label time node volts want verdict\n"
  } else {
    append s "# steps: run step inputs output want verdict\n"
  }
  foreach l [dict get $r detail] { append s "$l\n" }
  return $s
}

# ---------------------------------------------------------------- damaged copies

# ::icary::sim::mutate --
#   Write a damaged copy of a cell: a file of tests/cases/mutants-sim/ sets
#   `base` (the cell) and `damage` (Magic commands, with the helpers
#   swaplabels a b / movelabel name x y layer / erase_box layer x0 y0 x1 y1,
#   microns; a label that is not found is an error).  The base GDS is read
#   from gdsdir, damaged and written to out.  Results: the base cell name.
proc ::icary::sim::mutate {file gdsdir out} {
  set who ::icary::sim::mutate
  set i [interp create -safe]
  try {
    interp invokehidden $i source [file normalize $file]
    set base [$i eval {set base}]
    set damage [$i eval {set damage}]
  } finally {
    interp delete $i
  }
  set gds [file normalize [file join $gdsdir $base.gds]]
  set labels {}
  foreach l [::icary::gds::labels [::icary::gds::read $gds] $base] {
    lassign $l layer dt x y text
    lappend labels $text [list [::icary::um $x] [::icary::um $y]]
  }
  set out [file normalize $out]
  file mkdir [file dirname $out]
  set tmp $out.tmp[pid].gds
  set script [file rootname $out].magic.tcl
  ::icary::writefile $script [string map [list @GDS@ [list $gds] @TOP@ [list $base] @OUT@ [list $tmp] @DAMAGE@ $damage @LABELS@ $labels] {
if {[catch {
  drc off
  gds read @GDS@
  load @TOP@ -silent
  # select the label called name: boxes of growing size around its
  # GDS text point until the selection holds that label and no other
  array set ::lab {@LABELS@}
  proc sel_label {name} {
    if {![info exists ::lab($name)]} { error "no label $name in the base cell" }
    lassign $::lab($name) x y
    # (a label's rectangle may be a whole strip: tall or wide boxes too)
    foreach {dx dy} {0.05 0.05 0.2 0.2 0.2 0.6 0.6 0.2 0.2 1.6 1.6 0.2 0.6 0.6} {
      select clear
      box [expr {$x - $dx}]um [expr {$y - $dy}]um [expr {$x + $dx}]um [expr {$y + $dy}]um
      select area label
      set got [lsort -unique [setlabel text]]
      if {$got eq [list $name]} return
    }
    error "label $name at $x $y not selected alone (got: $got)"
  }
  # swap the names of two port labels (net names follow)
  proc swaplabels {a b} {
    sel_label $a; setlabel text __icary_tmp; set ::lab(__icary_tmp) $::lab($a)
    sel_label $b; setlabel text $a
    sel_label __icary_tmp; setlabel text $b
    select clear
  }
  # move a port label onto another net: delete it and make a point label of
  # the same name, a port, at (x y) microns on layer
  proc movelabel {name x y layer} {
    sel_label $name
    delete
    select clear
    box [expr {$x - 0.04}]um [expr {$y - 0.05}]um [expr {$x + 0.04}]um [expr {$y + 0.05}]um
    label $name c $layer
    port make
    select clear
  }
  # erase a layer in a box (microns)
  proc erase_box {layer x0 y0 x1 y1} { box ${x0}um ${y0}um ${x1}um ${y1}um; erase $layer }
  @DAMAGE@
  gds write @OUT@
} msg]} {
  puts stderr "mutate: ERROR: $msg"
  exit 1
}
quit -noprompt
}]
  set rcfile [::icary::tools::_pdk $who libs.tech/magic/sky130A.magicrc]
  file delete -force $tmp
  set r [::icary::tools::_run $who [list magic -dnull -noconsole -rcfile $rcfile $script] \
      [file rootname $out].log {} [file dirname $out]]
  if {[dict get $r rc] != 0 || ![file isfile $tmp]} {
    file delete -force $tmp
    ::icary::fail [list SIM MUTATE] "$who: Magic failed on $file (exit [dict get $r rc]):\n[::icary::tools::_tail [dict get $r out]]"
  }
  file rename -force $tmp $out
  return $base
}
