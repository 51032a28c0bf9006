# scripts/domain.tcl -- the steps of make domain (mk/domain.mk): any
# combinational design behind our headers.  See block/README.md.
#   tclsh scripts/domain.tcl check OUTDIR VERILOG TOP CLAMP1 PERIOD UTIL ?CLOCK RETENTION MONITOR RESET LOAD?
#       the input checked (files, TOP, flip-flops we map and CLOCK, CLAMP1,
#       LOAD, size)
#       -> OUTDIR/design.txt and OUTDIR/pre.sdc (the sizing synthesis' SDC)
#   tclsh scripts/domain.tcl size OUTDIR SYNTH_V
#       the design's switching current and area from its synthesised
#       netlist (OpenSTA, block/size.tcl) -> the headers, the always-on
#       buffers, the floorplan: OUTDIR/sizing.txt, wrap.v, constraint.sdc,
#       plan.mk
#   tclsh scripts/domain.tcl summary OUTDIR OUT
#       OUT (OUTDIR/summary.txt) from every result, whatever its verdict
#   tclsh scripts/domain.tcl report SUMMARY STATS OUT
#       the committed reports/domain-<TOP>.txt: the summary without run
#       times, and the routed cells by type
#   tclsh scripts/domain.tcl gate SUMMARY
#       exit 1 unless the summary's last line is "verdict pass"
#   tclsh scripts/domain.tcl refsdc SDC DESIGN OUT
#       ORFS's SDC of a reference design (REF) at the period of DESIGN
#       (OUTDIR/design.txt), for ORFS's own run beside ours
# Every error names the parameter or input and what is allowed and exits 1;
# a refused input removes OUTDIR/summary.txt and design.txt: a failed run
# leaves no summary that a later step would trust.
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require icary

namespace eval ::dom {
  variable root $::icary::root
  variable lib sky130_icary_sc_hsr
}

proc ::dom::die {msg} {
  variable cleanup
  if {[info exists cleanup]} { file delete -force {*}$cleanup }
  puts stderr "make domain: $msg"
  exit 1
}

# "key value" lines of a file, repeated keys kept in order (::icary::kvread)
proc ::dom::kv {file} {
  if {[catch {::icary::kvread $file} d]} { die $d }
  return $d
}
proc ::dom::one {d k {file ?}} {
  if {![dict exists $d $k]} { die "$file has no \"$k\" line" }
  return [lindex [dict get $d $k] 0]
}

# ---------------------------------------------------------------- check
# yosys reads the design (no synthesis): TOP must be a module of VERILOG,
# every CLAMP1 name an output bit, the design's generic gate count (synth
# -run coarse; techmap) at most the spec's max_gates.  Its sequential cells
# (yosys gate types after techmap) must be D flip-flops on a rising edge,
# with or without an enable, a synchronous reset or set, or an asynchronous
# reset to 0 (::icary::domain::seqclass): a latch, a memory, a negative
# edge, an asynchronous set is refused naming its type and an instance.  A
# design with flip-flops needs CLOCK, a one-bit input.
proc ::dom::check {outdir verilog top clamp1 period util {clock ""} {retention ""} {monitor ""} {reset ""} {load ""}} {
  variable root
  set outdir [file normalize $outdir]
  file mkdir $outdir
  # an input refused leaves no summary and no design.txt for a later step to
  # trust (the make domain command removes the summary before this step too)
  set ::dom::cleanup [list [file join $outdir summary.txt] [file join $outdir design.txt] [file join $outdir pre.sdc]]
  if {[catch {::icary::domain::params [dict create VERILOG $verilog TOP $top PERIOD $period CLAMP1 $clamp1 UTIL $util \
      CLOCK $clock RETENTION $retention MONITOR $monitor RESET $reset LOAD $load]} p]} {
    die [regsub {^make domain: } $p {}]
  }
  set files [lmap f [dict get $p VERILOG] { file normalize $f }]
  set spec [::icary::spec::signoff]
  set ys [file join $outdir check.ys]
  set reads [join [lmap f $files { string cat "read_verilog -sv " $f }] \n]
  # the modules first: an unknown TOP is named with the modules there are
  ::icary::writefile $ys "$reads\ntee -q -o [file join $outdir modules.txt] ls\n"
  set r [::icary::tools::_run domain [list yosys -q -s $ys] [file join $outdir check.log]]
  if {[dict get $r rc] != 0} {
    die "yosys cannot read VERILOG ([join [dict get $p VERILOG] { }]): [_yerr [dict get $r out]]"
  }
  set mods {}
  foreach l [split [::icary::readfile [file join $outdir modules.txt]] \n] {
    if {[regexp {^\s+(\S+)$} $l -> m]} { lappend mods [string trimleft $m \\] }
  }
  if {$top ni $mods} { die "TOP=$top is not a module of VERILOG; its modules: [join [lsort $mods] { }]" }
  set stat [file join $outdir gates.txt]
  set gen [file join $outdir generic.v]
  ::icary::writefile $ys [join [list $reads "hierarchy -check -top $top" \
      "tee -q -o [file join $outdir ports.txt] portlist" \
      "proc" "flatten" "opt_clean" \
      "synth -run coarse" "techmap" "opt -fast" "tee -q -o $stat stat" "write_verilog -noattr -noexpr $gen"] \n]\n
  set r [::icary::tools::_run domain [list yosys -q -s $ys] [file join $outdir check.log]]
  if {[dict get $r rc] != 0} { die "yosys fails on $top: [_yerr [dict get $r out]]" }
  set st [::icary::readfile $stat]
  if {![regexp -line {^\s+(\d+)\s+cells$} $st -> gates]} {
    # yosys prints no cell count for a module without cells
    if {![regexp -line "^=== [string map {\\ {}} $top] ===\$" $st] || ![regexp -line {^\s+\d+\s+wires$} $st]} {
      die "no cell count in yosys stat ($stat)"
    }
    set gates 0
  }
  set max [dict get $spec domain max_gates]
  if {$gates > $max} {
    die "$top is too large: $gates generic gates (yosys synth -run coarse; techmap), the largest design allowed has $max (spec/signoff.tcl domain max_gates)"
  }
  # the sequential cells, by kind
  set kinds [dict create dff 0 dffr 0]
  foreach {- type inst} [regexp -all -inline -line {^\s+\\(\$\S+)\s+(\S+)} [::icary::readfile $gen]] {
    if {[catch {::icary::domain::seqclass $type} k]} {
      die "$top has $k, instance $inst: make domain maps rising-edge D flip-flops (with an enable, a synchronous reset or set, or an asynchronous reset to 0) to our retention flip-flops, nothing else"
    }
    if {$k ne ""} { dict incr kinds $k }
  }
  set nff [expr {[dict get $kinds dff] + [dict get $kinds dffr]}]
  set ports [::icary::domain::ports [::icary::readfile [file join $outdir ports.txt]]]
  set outs {}; set ins {}
  foreach q $ports {
    if {[lindex $q 0] eq "output"} { lappend outs {*}[::icary::domain::bits $q] } else { lappend ins {*}[::icary::domain::bits $q] }
  }
  if {![llength $outs]} { die "$top has no output" }
  if {[dict get $p MONITOR] eq "banks"} {
    foreach q $ports {
      if {[regexp {^(mon_clk|mon[01]_q|ret_b)$} [lindex $q 1]]} {
        die "port [lindex $q 1] of $top clashes with a port MONITOR=banks adds (mon_clk, mon1_q, mon0_q, ret_b)"
      }
    }
  }
  foreach b [dict get $p CLAMP1] {
    if {$b ni $outs} { die "CLAMP1 names $b, which is not an output bit of $top (its output bits: [join $outs { }])" }
  }
  # each output's load (LOAD, else the spec's block load)
  if {[catch {::icary::domain::outloads [dict get $p LOAD] $ports [dict get $spec block load] [dict get $spec domain load_max]} outload]} {
    die [regsub {^make domain: } $outload {}]
  }
  set clock [dict get $p CLOCK]
  if {$nff && $clock eq ""} {
    die "$top has $nff flip-flops: give its clock port, CLOCK=<port> (with PERIOD)"
  }
  if {$clock ne "" && $clock ni $ins} {
    die "CLOCK=$clock is not a one-bit input of $top (its inputs: [join $ins { }])"
  }
  # one clock: every flip-flop clocked by the CLOCK port itself (issue 47:
  # a second clock became a data input, unconstrained, without a word)
  set clocks [::icary::domain::clocks [::icary::readfile $gen]]
  set other [lsearch -all -inline -not -exact [dict keys $clocks] $clock]
  if {[llength $other]} {
    set n [lindex $other 0]
    set what [expr {$n in $ins ? "a second clock, input $n" : "a clock that is no input port, net $n (a gated or derived clock)"}]
    set oncl [expr {[dict exists $clocks $clock] ? [dict get $clocks $clock] : 0}]
    die "$top has $what: [dict get $clocks $n] flip-flop(s) on it, $oncl on CLOCK=$clock; make domain takes designs with one clock, CLOCK=<port>, that clocks every flip-flop"
  }
  # in a retention domain every kit sequential cell but the D flip-flops
  # our cells replace is dont_use: enables and synchronous resets become
  # logic before a plain flip-flop
  # the reset the gate-level simulation drives (issue 47: it was driven only
  # when an undocumented GLSIM option named it): the input port on which
  # yosys finds the flip-flops' asynchronous reset, else their synchronous
  # reset (opt_dff right after proc, before logic optimisation folds a
  # synchronous reset into the D logic), with its active level;
  # RESET=<port> chooses when there are several
  set rst none
  if {$nff} {
    set rd [file join $outdir resets.txt]
    ::icary::writefile $ys [join [list $reads "hierarchy -check -top $top" "proc" "flatten" "opt_expr" "opt_clean" \
        "opt_dff" "opt_clean" "tee -q -o $rd dump t:\$sdff t:\$sdffe t:\$sdffce t:\$adff t:\$adffe"] \n]\n
    set r [::icary::tools::_run domain [list yosys -q -s $ys] [file join $outdir check.log]]
    if {[dict get $r rc] != 0 || ![file isfile $rd]} { die "yosys cannot find the resets of $top: [_yerr [dict get $r out]]" }
    # the asynchronous resets first: a synchronous reset or set beside one
    # is a control the design drives in operation
    set cands {}
    foreach want {async sync} {
      foreach x [::icary::domain::resets [::icary::readfile $rd]] {
        lassign $x net active kind
        if {$kind eq $want && $net in $ins} { lappend cands [list $net $active] }
      }
      set cands [lsort -unique $cands]
      if {[llength $cands] && [dict get $p RESET] eq ""} break
    }
    set want [dict get $p RESET]
    if {$want ne ""} {
      set m [lsearch -all -inline -index 0 -exact $cands $want]
      if {[llength $m] != 1} {
        die "RESET=$want resets no flip-flop of $top at one level (the flip-flops' reset ports: [expr {[llength $cands] ? [join [lmap c $cands { string cat [lindex $c 0] " active " [lindex $c 1] }] {, }] : {none}}])"
      }
      set rst [join [lindex $m 0] " "]
    } elseif {[llength $cands] == 1} {
      set rst [join [lindex $cands 0] " "]
    } elseif {[llength $cands] > 1} {
      die "$top resets its flip-flops from more than one port or level ([join [lmap c $cands { string cat [lindex $c 0] " active " [lindex $c 1] }] {, }]); give the one the gate-level simulation drives, RESET=<port>"
    }
  } elseif {[dict get $p RESET] ne ""} {
    die "RESET=[dict get $p RESET] given, but $top has no flip-flop"
  }
  set dontuse {}
  if {$nff} {
    set hslib [file join $::env(FLOW_HOME) platforms sky130hs lib sky130_fd_sc_hs__[dict get $spec block sta_corner].lib]
    set seq [::icary::domain::seqcells [::icary::readfile $hslib]]
    set keep [dict keys [dict get $::icary::domain::flopmap [dict get $p RETENTION]]]
    set dontuse [lsearch -all -inline -not -regexp $seq "__([join $keep |])_\\d+\$"]
  }
  set L [list "top $top" "design ${top}_domain" "verilog [join $files { }]" \
      "period [dict get $p PERIOD]" "util [dict get $p UTIL]" "clamp1 [dict get $p CLAMP1]" "gates $gates" \
      "clock $clock" "retention [dict get $p RETENTION]" "monitor [dict get $p MONITOR]" "reset $rst" "flops $nff" "flops_dff [dict get $kinds dff]" \
      "flops_dffr [dict get $kinds dffr]" "dont_use [join $dontuse { }]" "load [dict get $p LOAD]" "outload $outload"]
  foreach q $ports { lappend L "port $q" }
  _put [file join $outdir design.txt] [join $L \n]\n
  _put [file join $outdir pre.sdc] [sdc [dict get $p PERIOD] $clock ""]
  puts "domain check: $top, [llength $ports] ports ([llength $outs] output bits), $gates generic gates, [expr {$nff ? "$nff flip-flops ([dict get $kinds dffr] with an asynchronous reset), clock $clock" : "no flip-flop"}]"
}
# write a file only when its text changes (make keeps its time otherwise)
proc ::dom::_put {file text} {
  if {[file readable $file] && [::icary::readfile $file] eq $text} return
  ::icary::writefile $file $text
}
proc ::dom::_yerr {out} {
  set e [lsearch -all -inline -regexp [split $out \n] {ERROR}]
  return [expr {[llength $e] ? [string trim [lindex $e 0]] : [string trim [lindex [split [string trim $out] \n] end]]}]
}

# the SDC of a domain: its period and clock port, block/constraint.sdc,
# the nets kept whole
proc ::dom::sdc {period clock keep {loads {}}} {
  variable root
  set t "# SDC of make domain (scripts/domain.tcl): the period and clock port, block/constraint.sdc, the output loads LOAD gives, the nets kept whole\n"
  append t "set period $period\n"
  if {$clock ne ""} { append t "set clock_port $clock\n" }
  append t [::icary::readfile [file join $root block constraint.sdc]]
  append t [::icary::domain::loadsdc $loads]
  append t $keep
  return $t
}

# the load limit of one cell's output X (an always-on buffer or a clamp):
# its Liberty max_capacitance (lt, read from ourlib), or less where its
# transition at a corner STA runs (stalibs: corner -> Liberty text) would
# pass maxtr, at that input slew; and its A pin capacitance
proc ::dom::_loadlim {lt ourlib stalibs maxtr c} {
  variable lib
  set pd [dict get [::icary::domain::libcell $lt ${lib}__$c] pins]
  if {![dict exists $pd X maxcap]} { die "size: $c has no max_capacitance on X in $ourlib" }
  set lim [dict get $pd X maxcap]
  dict for {k text} $stalibs {
    if {[catch {::icary::domain::libtrans $text ${lib}__$c X} tab]} { die [regsub {^domain: } $tab {}] }
    set lim [expr {min($lim, [::icary::libtable::loadlimit $tab $maxtr $maxtr])}]
  }
  return [list $lim [dict get $pd A cap]]
}

# ---------------------------------------------------------------- size
# OpenSTA on the sizing synthesis' netlist: power at the spec's input
# activity and the latest output arrival.  The switching current is the
# energy of one period delivered while the outputs settle:
#   I = P_total x PERIOD / (VDD x t_settle)
# an estimate (not a simulation): every toggle of a period is taken to fall
# between the inputs' change and the last output's arrival, on ideal wires.
# The headers' conductance must reach I / (drop_fraction x VDD) at the drop
# corner (Ron of reports/headers.txt).
proc ::dom::size {outdir synthv} {
  variable root
  variable lib
  set outdir [file normalize $outdir]
  set dfile [file join $outdir design.txt]
  set d [kv $dfile]
  set top [one $d top $dfile]
  set period [one $d period $dfile]
  set util [one $d util $dfile]
  set clamp1 [one $d clamp1 $dfile]
  if {![dict exists $d outload]} { die "$dfile has no \"outload\" line" }
  set outload [lindex [dict get $d outload] 0]
  set clock [one $d clock $dfile]
  set retention [one $d retention $dfile]
  set nff [one $d flops $dfile]
  set monitor [one $d monitor $dfile]
  set ports [dict get $d port]
  set spec [::icary::spec::signoff]
  set ds [dict get $spec domain]
  set corner [dict get $ds drop_corner]
  set vdd [dict get $spec corners $corner vdd]
  set hslib [file join $::env(FLOW_HOME) platforms sky130hs lib sky130_fd_sc_hs__$corner.lib]
  set ourlib [file join $root lib ${lib}__$corner.lib]
  foreach f [list $hslib $ourlib [file join $root reports headers.txt] $synthv] {
    if {![file readable $f]} { die "size: $f is missing" }
  }
  set r [::icary::tools::_run domain [list sta -no_init -exit [file join $root block size.tcl]] \
      [file join $outdir size.log] [dict create ICARY_HSLIB $hslib ICARY_V [file normalize $synthv] \
         ICARY_TOP $top ICARY_PERIOD $period ICARY_ACTIVITY [dict get $ds activity] ICARY_CLOCK $clock \
         ICARY_LOAD [dict get $spec block load] ICARY_DRIVER [dict get $spec block driving_cell]]]
  set o [dict get $r out]
  if {[dict get $r rc] != 0 \
      || ![regexp -line {^RESULT power internal=(\S+) switching=(\S+) leakage=(\S+) total=(\S+)$} $o -> pint psw pleak ptot] \
      || ![regexp -line {^RESULT settle ns=(\S+)$} $o -> settle] \
      || ![regexp -line {^RESULT area um2=(\S+) cells=(\d+)$} $o -> area ncells]} {
    die "size: OpenSTA gave no power, settle or area line (see [file join $outdir size.log])"
  }
  foreach v [list $ptot $settle $area] {
    if {![string is double -strict $v]} { die "size: OpenSTA gave \"$v\", not a number (see [file join $outdir size.log])" }
  }
  # no constrained path (OpenSTA's worst slack infinite: no output depends
  # on an input or a flip-flop) is an error, never the period (issue 47);
  # past the period (the design misses timing there, and STA will say so)
  # the period: the current is then the period's average, P / VDD
  if {$settle <= 0 || $settle > 1e6} {
    die "size: OpenSTA found no constrained path in $top at PERIOD=$period ns (latest arrival [format %.4g $settle] ns): no output depends on an input or a flip-flop, so no switching current can be sized from it (see [file join $outdir size.log])"
  }
  if {$settle > $period} { set settle $period }
  set current [expr {$ptot * $period / ($vdd * $settle)}]
  set drop [expr {[dict get $ds drop_fraction] * $vdd}]
  set ron [::icary::domain::headerron [::icary::readfile [file join $root reports headers.txt]] $corner]
  set h [::icary::domain::headers [dict create current $current drop $drop ron $ron]]
  # our cells from the Liberty: pin capacitances, the buffers' limits, areas
  set lt [::icary::readfile $ourlib]
  set caps {}; set bufs {}; set areas {}
  set ourflops [lsort -unique [dict values [dict get $::icary::domain::flopmap $retention]]]
  foreach c [concat $::icary::domain::headercells iso0n_1 iso1p_1 $::icary::domain::buffercells tapkapwrvgnd_1 tiehi_1 tielo_1 $ourflops] {
    set lc [::icary::domain::libcell $lt ${lib}__$c]
    dict set areas $c [dict get $lc area]
    dict for {pn pd} [dict get $lc pins] { if {[dict exists $pd cap]} { dict set caps $c $pn [dict get $pd cap] } }
  }
  # each always-on buffer's load limit: its Liberty max_capacitance, or
  # less where its output transition would pass the SDC's max_transition
  # at a corner STA runs (issue 47: one bufkapwr_2 on twelve header gates,
  # 1.29 ns against 1.0), the transition read from our Liberty of that
  # corner at an input slew of the same limit (the worst the SDC allows)
  set maxtr [dict get $spec block max_transition]
  set stalibs [dict create]
  foreach k [dict get $ds sta_corners] {
    set f [file join $root lib ${lib}__$k.lib]
    if {![file readable $f]} { die "size: $f is missing (an STA corner of spec/signoff.tcl domain sta_corners)" }
    dict set stalibs $k [::icary::readfile $f]
  }
  set limits {}
  foreach c $::icary::domain::buffercells {
    lassign [_loadlim $lt $ourlib $stalibs $maxtr $c] lim in
    if {$lim <= 0} { die "size: $c drives no load within the SDC's max_transition $maxtr ns" }
    dict set bufs $c [dict create in $in maxcap $lim]
    lappend limits "$c=[format %.4f $lim]"
  }
  # the clamps' load limits, the same way: past its clamp's, an output's
  # load (LOAD) gets an always-on buffer
  set clampcap [dict create]
  set climits {}
  foreach c {iso0n_1 iso1p_1} {
    set lim [lindex [_loadlim $lt $ourlib $stalibs $maxtr $c] 0]
    dict set clampcap $c $lim
    lappend climits "$c=[format %.4f $lim]"
  }
  # the canary banks (MONITOR=banks): their instances, ties, monitor ports
  # (clamped like the design's outputs) and SLEEP_B loads of the retention
  # tree; each bank's Liberty (lib/<bank>__<corner>.lib) gives its pin
  # capacitance, its committed LEF its width
  set bk [dict create ports {} inst {} loads {}]
  set bankw 0
  set banklefs {}; set banklibs {}
  if {$monitor eq "banks"} {
    source [file join $root bank banks.tcl]
    set bcap [dict create]
    foreach b [dict keys $::icary::banks] {
      set bl [file join $root lib ${b}__$corner.lib]
      set lef [file join $root lef $b.lef]
      foreach f [list $bl $lef] { if {![file readable $f]} { die "size: $f is missing (MONITOR=banks)" } }
      set pd [dict get [::icary::domain::libcell [::icary::readfile $bl] $b] pins]
      if {![dict exists $pd SLEEP_B cap]} { die "size: $bl has no capacitance on SLEEP_B of $b" }
      dict set bcap $b [dict get $pd SLEEP_B cap]
      if {![regexp -line {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} [::icary::readfile $lef] -> bw bh]} { die "size: no SIZE in $lef" }
      set bankw [expr {max($bankw, $bw)}]
      lappend banklefs $lef; lappend banklibs $bl
    }
    if {[catch {::icary::domain::banks $::icary::banks $bcap} bk]} { die [regsub {^make domain: } $bk {}] }
  }
  set outports [concat $ports [lsearch -all -inline -index 0 [dict get $bk ports] output]]
  if {[catch {::icary::domain::instances [dict create ports $outports clamp1 $clamp1 headers [dict get $h cells] \
      caps $caps bufs $bufs fanout [dict get $spec block max_fanout] wire [dict get $ds wire_cap] \
      outload $outload clampcap $clampcap]} inst]} {
    die [regsub {^(make )?domain: } $inst {}]
  }
  set inst [dict merge $inst [dict get $bk inst]]
  # the flip-flops: each kit flip-flop of the sizing synthesis becomes ours,
  # its SLEEP_B on a tree of always-on buffers from the port ret_b; the
  # kit flops' area leaves the design's, ours are locked cells
  set netlist [::icary::readfile $synthv]
  set synth_area $area
  set flops {}
  set retnets {}
  set groups [dict create]
  set flopc [dict create]
  set loads {}
  set fset [dict create]
  if {$nff > 0} {
    set htext [::icary::readfile $hslib]
    if {[catch {::icary::domain::flops $netlist [::icary::domain::seqcells $htext] $retention} flops]} {
      die [regsub {^make domain: } $flops {}]
    }
    if {![llength $flops]} { die "size: design.txt counts $nff flip-flops, the sizing synthesis none ($synthv)" }
    set kitarea [dict create]
    foreach f $flops {
      lassign $f fi kit ours
      # (each kit cell's area read from the Liberty once)
      if {![dict exists $kitarea $kit]} { dict set kitarea $kit [dict get [::icary::domain::libcell $htext $kit] area] }
      set area [expr {$area - [dict get $kitarea $kit]}]
      set c [string range $ours [string length ${lib}__] end]
      lappend loads [list $fi SLEEP_B [dict get $caps $c SLEEP_B]]
      dict incr flopc $c
      dict set fset $fi 1
    }
  }
  # the retention tree from port ret_b: the flip-flops' SLEEP_B (through
  # the design's port icary_ret_b, one bit a group with flip-flops) and the
  # banks' (connected here)
  lappend loads {*}[dict get $bk loads]
  set g 0
  foreach t [::icary::domain::tree [dict create base sleep_ret inst u_aon_ret port ret_b loads $loads bufs $bufs \
      fanout [dict get $spec block max_fanout] wire [dict get $ds wire_cap]]] {
    lassign $t cell name in out ld
    dict set inst $name [dict create cell ${lib}__$cell pins [list A $in X $out]]
    set hasflop 0
    foreach l $ld {
      lassign $l li lp
      if {[dict exists $fset $li]} { dict set groups $li $g; set hasflop 1 }
      if {[string match u_bank* $li]} { dict set inst $li pins $lp $out }
    }
    if {$hasflop} { lappend retnets $out; incr g }
  }
  if {[llength $flops]} {
    set netlist [::icary::domain::swap $netlist $top $flops $groups [llength $retnets]]
  }
  # the floorplan: the locked cells' area, taps estimated from the plan
  # (the banks are no slot cells: they take a band of their own)
  set fixed 0.0
  dict for {n x} $inst {
    if {[string match u_bank* $n]} continue
    set c [string range [dict get $x cell] [string length ${lib}__] end]
    set fixed [expr {$fixed + [dict get $areas $c]}]
  }
  set site [::icary::um [::icary::template::get site_width]]
  set row [::icary::um [::icary::template::get row_height]]
  # the locked cells for the slots: {master width h|o}, the headers in
  # their instances' order (u_hdr_00 ...)
  set widths {}
  set locked {}
  foreach n [lsort -dictionary [dict keys $inst]] {
    if {[string match u_bank* $n]} continue
    set x [dict get $inst $n]
    set c [string range [dict get $x cell] [string length ${lib}__] end]
    lappend widths [expr {[dict get $areas $c] / $row}]
    lappend locked [list [dict get $x cell] [expr {[dict get $areas $c] / $row}] [expr {[string match u_hdr_* $n] ? "h" : "o"}]]
  }
  dict for {c k} $flopc {
    set fixed [expr {$fixed + $k * [dict get $areas $c]}]
    lappend widths {*}[lrepeat $k [expr {[dict get $areas $c] / $row}]]
    lappend locked {*}[lrepeat $k [list ${lib}__$c [expr {[dict get $areas $c] / $row}] o]]
  }
  set tapw [expr {[dict get $areas tapkapwrvgnd_1] / $row}]
  if {[catch {::icary::domain::colpitch $widths $site $tapw [dict get $ds col_pitch_sites] [dict get $ds lu_um]} pitch]} {
    die [regsub {^make domain: } $pitch {}]
  }
  # the banks' band (block/macro_place.tcl): bank i at row 4i, flipped (MX:
  # its cells' row is then an MX row of the core), one tap right of the
  # first tap column: the taps between abut it and feed its KAPWR track;
  # the row above each bank stays empty over its span (block/tapcell_psw.tcl
  # cuts it)
  set nb [llength [dict get $bk loads]]
  set bandw 0; set bandrows 0
  if {$nb} {
    set bandw [expr {[dict get $ds col_offset_sites] + 2 * int(round($tapw / $site)) + int(round($bankw / $site))}]
    set bandrows [expr {4 * $nb}]
  }
  set pl [dict create area $area fixed $fixed util $util site $site row $row \
      offset [dict get $ds col_offset_sites] pitch $pitch tapw $tapw locked $locked fill [dict get $ds slot_fill_max] \
      minw [dict get $ds core_min_w] minh [dict get $ds core_min_h] \
      max [dict get $ds max_core_um] mx [dict get $ds core_margin_x] my [dict get $ds core_margin_y] \
      bandw $bandw bandrows $bandrows]
  if {[catch {::icary::domain::plan $pl} plan]} { die [regsub {^make domain: } $plan {}] }
  # taps: one a column a row (less the band's)
  set ntap [dict get $plan taps]
  dict set pl fixed [expr {$fixed + $ntap * [dict get $areas tapkapwrvgnd_1]}]
  if {[catch {::icary::domain::plan $pl} plan]} { die [regsub {^make domain: } $plan {}] }
  set ntap [dict get $plan taps]
  # files for ORFS
  set name [one $d design $dfile]
  # (rewritten only when they change: ORFS reruns on a new one)
  _put [file join $outdir design.v] $netlist
  # the one packing of the locked cells (block/tapcell_psw.tcl places by it)
  _put [file join $outdir slots.txt] [join [concat [list "# the locked cells in the slots between taps (scripts/domain.tcl size, ::icary::domain::pack): row (from the core's bottom) column master..."] \
      [lmap s [dict get $plan slots] { join $s " " }]] \n]\n
  _put [file join $outdir wrap.v] [::icary::domain::wrapper $name $top $ports $inst $retnets [dict get $bk ports]]
  # the loads LOAD gives that are not the spec's block load go into the SDC
  set sdcloads {}
  foreach {b c} $outload { if {$c != [dict get $spec block load]} { lappend sdcloads $b $c } }
  set outbufs {}
  dict for {n x} $inst {
    if {[string match u_aon_out_* $n]} { lappend outbufs "[dict get $x pins X]=[string range [dict get $x cell] [string length ${lib}__] end]" }
  }
  _put [file join $outdir constraint.sdc] [sdc $period $clock [::icary::domain::keepsdc $ports $inst [llength $retnets]] $sdcloads]
  _put [file join $outdir plan.mk] [join [list \
      "# floorplan of $name (scripts/domain.tcl size, ::icary::domain::plan)" \
      "export DIE_AREA  = [dict get $plan die_area]" \
      "export CORE_AREA = [dict get $plan core_area]" \
      "export ICARY_COL_OFFSET_SITES = [dict get $ds col_offset_sites]" \
      "export ICARY_COL_PITCH_SITES  = $pitch" \
      "export ICARY_SLOTS = [file join $outdir slots.txt]" \
      {*}[expr {$nb ? [list \
        "export ICARY_BANKS = [lsort -decreasing [lmap l [dict get $bk loads] {lindex $l 0}]]" \
        "export MACRO_PLACEMENT_TCL = [file join $root block macro_place.tcl]" \
        "export MACRO_PLACE_HALO = 0 0" \
        "export ADDITIONAL_LEFS += [join $banklefs { }]" \
        "export ADDITIONAL_LIBS += [join $banklibs { }]"] : {}}]] \n]\n
  # the sizing, for summary.txt
  set hc [dict create]
  foreach c [dict get $h cells] { dict incr hc $c }
  set nbuf 0; set niso0 0; set niso1 0; set ntie 0
  dict for {n x} $inst {
    switch -glob -- [dict get $x cell] {
      *bufkapwr_* { incr nbuf } *iso0n_* { incr niso0 } *iso1p_* { incr niso1 } *tie* { incr ntie }
    }
  }
  set L [list \
      "sizing_corner $corner" "sizing_vdd_V $vdd" "sizing_activity [dict get $ds activity]" \
      "sizing_power_W [format %.4g $ptot]" "sizing_settle_ns [format %.4g $settle]" \
      "sizing_current_A [format %.4g $current]" "sizing_drop_target_V [format %.4g $drop]" \
      "sizing_g_needed_S [format %.4g [dict get $h g_needed]]" "sizing_w_needed_um [format %.2f [dict get $h w_needed]]" \
      "headers [llength [dict get $h cells]]" \
      "header_cells [join [lmap c [lsort -dictionary [dict keys $hc]] { string cat $c x [dict get $hc $c] }] { }]" \
      "header_w_placed_um [format %.2f [dict get $h w_placed]]" "header_r_placed_ohm [format %.1f [dict get $h r_placed]]" \
      "sizing_drop_placed_V [format %.4g [dict get $h drop_placed]]" \
      "synth_cells $ncells" "synth_area_um2 [format %.1f $synth_area]" \
      "synth_area_but_flops_um2 [format %.1f $area]" "util_pct $util" \
      "rows [dict get $plan rows]" "sites_per_row [dict get $plan sites]" "tap_columns [dict get $plan columns]" \
      "taps $ntap" "core_um [join [dict get $plan core] x]" "die_um [join [dict get $plan die] x]" \
      "isolation_cells [expr {$niso0 + $niso1}] (iso0n_1 x$niso0, iso1p_1 x$niso1)" "always_on_buffers $nbuf" \
      "tap_pitch_sites $pitch" "slot_fill_pct [format %.1f [expr {100.0 * [dict get $plan fill]}]] (limit [format %g [expr {100.0 * [dict get $ds slot_fill_max]}]], spec/signoff.tcl domain slot_fill_max)" \
      "plan_grown [lindex [dict get $plan grown] 0] columns [lindex [dict get $plan grown] 1] rows (for the locked cells)" \
      "flops [llength $flops]" \
      "flops_by_type [expr {[dict size $flopc] ? [join [lmap c [lsort [dict keys $flopc]] { string cat $c x [dict get $flopc $c] }] { }] : {none}}]" \
      "ret_groups [llength $retnets]" "banks $nb" "ties $ntie" "band_sites $bandw" "band_rows $bandrows" \
      "buffer_load_limits_pF [join $limits { }] (max_transition $maxtr ns at [join [dict keys $stalibs] {, }])" \
      "clamp_load_limits_pF [join $climits { }]" \
      "output_loads_pF [expr {[llength $sdcloads] ? [join [lmap {b c} $sdcloads { string cat $b = $c }] { }] : "all [dict get $spec block load] (the spec's block load)"}]" \
      "output_buffers [expr {[llength $outbufs] ? [join $outbufs { }] : {none}}]"]
  ::icary::writefile [file join $outdir sizing.txt] [join $L \n]\n
  puts "domain size: $top: [format %.3g $current] A at $period ns -> [llength [dict get $h cells]] headers ([format %.1f [dict get $h w_placed]] um), [dict get $plan rows] rows x [dict get $plan sites] sites"
}

# ---------------------------------------------------------------- summary
# summary.txt: the design, its sizing, what the routed domain is made of,
# every check and every damaged copy's verdict, the run times; the last
# line the verdict: pass when every check passes, every damaged copy fails
# and the routed domain holds the headers, clamps and buffers the sizing
# chose.  A missing result is an error (exit 1), never a pass.
proc ::dom::summary {outdir out} {
  variable root
  variable lib
  set dfile [file join $outdir design.txt]
  set d [kv $dfile]
  set r [dict create]
  foreach k {sizing stats sta layers drc-klayout drc-magic lvs kitflops glsim orfs-run synth-run} {
    dict set r $k [kv [file join $outdir $k.txt]]
  }
  set spec [::icary::spec::signoff]
  set corners [dict get $spec block standby_corners]
  foreach c $corners {
    foreach k {standby full xcheck} { dict set r $k-$c [kv [file join $outdir $k-$c.txt]] }
  }
  set stac [lrange [dict get $spec domain sta_corners] 1 end]
  foreach c $stac { dict set r sta-$c [kv [file join $outdir sta-$c.txt]] }
  set faults {mut-layers mut-drc-klayout mut-drc-magic mut-lvs-swap mut-lvs-hdr mut-kitflops mut-sta mut-standby mut-glsim}
  # (the doubled table's cross-check and the loop faults of the full run:
  # only where the full run runs, standby_full_max_devices)
  set fullrun [expr {![string match no* [one [dict get $r full-[lindex $corners 0]] run]]}]
  if {$fullrun} { lappend faults mut-xcheck }
  if {[one $d clock $dfile] ne ""} {
    lappend faults mut-lvs-retvpwr mut-loop
    if {$fullrun} { lappend faults mut-loop-full }
  }
  if {[one $d monitor $dfile] eq "banks"} { lappend faults mut-lvs-bankopen }
  foreach f $faults { dict set r $f [kv [file join $outdir $f.txt]] }
  # paths as the reader finds them: in the repository, or under $FLOW_HOME
  set fh [file normalize $::env(FLOW_HOME)]
  set rel [lmap f [one $d verilog $dfile] {
    expr {[string first $root/ $f] == 0 ? [string range $f [string length $root/] end] :
          [string first $fh/ $f] == 0 ? "\$FLOW_HOME/[string range $f [string length $fh/] end]" : $f}
  }]
  set L [list "design [one $d top $dfile]" "wrapper [one $d design $dfile]" "verilog [join $rel { }]" \
      "period_ns [one $d period $dfile]" "clamp1 [one $d clamp1 $dfile]" "clock [one $d clock $dfile]" \
      "retention [one $d retention $dfile]" "monitor [one $d monitor $dfile]" "reset [one $d reset $dfile]" \
      "load [one $d load $dfile]" "generic_gates [one $d gates $dfile]"]
  # the sizing, as scripts/domain.tcl size wrote it
  foreach l [split [string trimright [::icary::readfile [file join $outdir sizing.txt]] \n] \n] { lappend L $l }
  # the routed domain (openroad, 6_final.odb)
  set st [dict get $r stats]
  set n [dict create]; set a [dict create]
  foreach m [dict get $st master] { lassign $m name k ar; dict set n $name $k; dict set a $name $ar }
  set cells 0; set area 0.0; set kit 0; set taps 0; set hdr 0; set iso 0; set buf 0; set kittap 0; set bank 0
  dict for {m k} $n {
    if {[string match *__fill_* $m] || [string match *__fill_diode* $m]} continue
    if {[string match *__tap* $m]} {
      if {[string match ${lib}__* $m]} { incr taps $k } else { incr kittap $k }
      continue
    }
    incr cells $k; set area [expr {$area + [dict get $a $m]}]
    if {[string match ${lib}__hvthdr_* $m]} { incr hdr $k }
    if {[string match ${lib}__iso* $m]} { incr iso $k }
    if {[string match ${lib}__bufkapwr_* $m]} { incr buf $k }
    if {[string match ${lib}__canarybank* $m]} { incr bank $k }
    if {[string match sky130_fd_sc_hs__* $m]} { incr kit $k }
  }
  set sz [dict get $r sizing]
  lappend L "routed_cells $cells" "routed_cells_area_um2 [format %.1f $area]" "routed_kit_cells $kit" \
      "routed_die_um [one $st die]" "routed_core_um [one $st core]" "routed_rows [one $st rows]" \
      "routed_taps $taps" "routed_kit_taps $kittap" "routed_headers $hdr" "routed_isolation_cells $iso" \
      "routed_always_on_buffers $buf" "routed_banks $bank"
  set ok 1
  set why {}
  foreach {k got want} [list headers $hdr [one $sz headers] isolation_cells $iso [lindex [one $sz isolation_cells] 0] \
      always_on_buffers $buf [one $sz always_on_buffers] rows [one $st rows] [one $sz rows] taps $taps [one $sz taps] kit_taps $kittap 0 \
      banks $bank [one $sz banks]] {
    if {$got != $want} { set ok 0; lappend why "routed $k $got, the sizing's $want" }
  }
  # checks
  lappend L "drc_klayout [one [dict get $r drc-klayout] total] [one [dict get $r drc-klayout] verdict]" \
      "drc_magic [one [dict get $r drc-magic] total] [one [dict get $r drc-magic] verdict]" \
      "lvs [lindex [dict get [dict get $r lvs] final] 0] [one [dict get $r lvs] verdict]" \
      "layers [one [dict get $r layers] verdict]" \
      "wns_ns [one [dict get $r sta] wns_ns]" "hold_wns_ns [one [dict get $r sta] hold_wns_ns]" \
      "sta_limit_violations [lindex [dict get [dict get $r sta] limit_violations] 0]" "sta [one [dict get $r sta] verdict]"
  foreach c $stac {
    set x [dict get $r sta-$c]
    lappend L "wns_${c}_ns [one $x wns_ns]" "hold_wns_${c}_ns [one $x hold_wns_ns]" "sta_$c [one $x verdict]"
  }
  # area, fmax, leakage (OpenSTA, tt), and those of ORFS's own run beside
  set fg [kv [file join $outdir figures.txt]]
  lappend L "area_um2 [one $fg area_um2]" "fmax_MHz [one $fg fmax_MHz]" "leakage_tt_W [one $fg leakage_W]"
  if {[file exists [file join $outdir ref-figures.txt]]} {
    set rf [kv [file join $outdir ref-figures.txt]]
    # the same work: ORFS's run at our period (mk/domain.mk, refsdc)
    lappend L "ref_period_ns [format %.3f [one $rf period_ns]]"
    if {abs([one $rf period_ns] - [one $fg period_ns]) > 1e-6} {
      set ok 0; lappend why "ORFS's reference run at [one $rf period_ns] ns, ours at [one $fg period_ns] ns"
    }
    lappend L "ref_area_um2 [one $rf area_um2]" "ref_fmax_MHz [one $rf fmax_MHz]" "ref_leakage_tt_W [one $rf leakage_W]" \
        "area_vs_ref [format %.2f [expr {[one $fg area_um2] / [one $rf area_um2]}]]" \
        "fmax_vs_ref [format %.2f [expr {[one $fg fmax_MHz] / [one $rf fmax_MHz]}]]" \
        "leakage_vs_ref [format %.2f [expr {[one $fg leakage_W] / [one $rf leakage_W]}]]"
    if {[file exists [file join $outdir ref-run.txt]]} { lappend L "ref_wall_s [format %.1f [one [kv [file join $outdir ref-run.txt]] ref_wall_s]]" }
  }
  set kf [dict get $r kitflops]
  lappend L "routed_retention_flops [one $kf retention_flops]" "routed_kit_flops [one $kf kit_flops]" "kitflops [one $kf verdict]"
  if {[one $kf retention_flops] != [one $sz flops]} { set ok 0; lappend why "routed retention flops [one $kf retention_flops], the sizing's [one $sz flops]" }
  foreach c $corners {
    set sb [dict get $r standby-$c]
    lappend L "standby_${c}_on_A [one $sb i_kapwr_on_A]" "standby_${c}_off_A [one $sb i_kapwr_off_A]" \
        "standby_${c}_reduction_pct [one $sb reduction_pct]" "standby_${c}_vpwr_off_V [one $sb v_vpwr_off_V]" \
        "standby_${c}_spread_off_pct [one $sb spread_i_off_pct]" "standby_${c}_states [one $sb states]" \
        "standby_${c}_antenna_diodes [one $sb antenna_diodes]" "standby_$c [one $sb verdict]"
    set fu [dict get $r full-$c]
    if {[string match no* [one $fu run]]} {
      lappend L "standby_full_$c not run: [lindex [dict get $fu run] 0]"
    } else {
      lappend L "standby_full_${c}_off_A [one $fu i_kapwr_off_A]" "standby_full_${c}_vpwr_off_V [one $fu v_vpwr_off_V]" "standby_full_$c [one $fu verdict]"
    }
    set xc [dict get $r xcheck-$c]
    lappend L "standby_xcheck_$c [one $xc verdict][expr {[dict exists $xc xcheck] ? " (not run)" : " (off ratio [one $xc i_off_ratio], rail [one $xc v_off_diff_V] V)"}]"
  }
  set gl [dict get $r glsim]
  lappend L "glsim_vectors [one $gl vectors]" "glsim_mismatches [one $gl mismatches]" "glsim_seed [one $gl seed]" "glsim [one $gl verdict]"
  # (scripts/glsim.tcl writes no expect line: a result is expected to pass,
  # its damaged copy to fail)
  if {![dict exists [dict get $r mut-glsim] expect]} { dict set r mut-glsim expect fail }
  if {![dict exists $gl expect]} { dict set r glsim expect pass }
  foreach k [concat {layers drc-klayout drc-magic lvs kitflops glsim sta} [lmap c $stac {string cat sta- $c}] {*}[lmap c $corners {list standby-$c full-$c xcheck-$c}]] {
    set v [one [dict get $r $k] verdict]; set e [one [dict get $r $k] expect]
    if {$v ne "pass" || $e ne "pass"} { set ok 0; lappend why "$k $v" }
  }
  foreach f $faults {
    set v [one [dict get $r $f] verdict]; set e [one [dict get $r $f] expect]
    lappend L "fault_[string range $f 4 end] $v (expected fail)"
    if {$v ne "fail" || $e ne "fail"} { set ok 0; lappend why "fault $f $v" }
  }
  # ORFS's settings of the run (reproducibility): the floorplan of plan.mk,
  # the placement density of block/config.mk, the kit cells made dont_use
  foreach l [split [::icary::readfile [file join $outdir plan.mk]] \n] {
    if {[regexp {^export (\S+)\s*(\+?)=\s*(.*)$} $l -> k add v]} {
      lappend L "orfs_setting $k [expr {$add eq "+" ? "+= " : ""}][string map [list $root/ {}] $v]"
    }
  }
  if {![regexp -line {^export PLACE_DENSITY\s*=\s*(\S+)} [::icary::readfile [file join $root block config.mk]] -> pd]} {
    die "block/config.mk has no PLACE_DENSITY"
  }
  lappend L "orfs_setting PLACE_DENSITY $pd" "orfs_setting dont_use_kit_cells [llength [lindex [dict get $d dont_use] 0]]"
  lappend L "orfs_wall_s [format %.1f [one [dict get $r orfs-run] orfs_wall_s]]" \
      "synth_wall_s [format %.1f [one [dict get $r synth-run] synth_wall_s]]" \
      "orfs_cores [one [dict get $r orfs-run] cores]"
  if {!$ok} { lappend L "fail_reasons [join $why {; }]" }
  lappend L "verdict [expr {$ok ? {pass} : {fail}}]"
  ::icary::writefile $out [join $L \n]\n
  puts "domain summary: [one $d top $dfile]: verdict [expr {$ok ? {pass} : {fail}}][expr {$ok ? {} : " ([join $why {; }])"}]"
}

# report: the committed copy of a summary, without its run times, and the
# routed cells by type (from STATS, the checker's openroad statistics)
proc ::dom::report {summary stats out} {
  set d [kv $summary]
  if {![dict exists $d verdict]} { die "$summary has no verdict line" }
  set L [list "# make domain summary of [one $d design $summary] (scripts/domain.tcl report; see block/README.md)," \
      "# without the run times (build/domain/[one $d design $summary]/summary.txt has them)"]
  foreach l [split [string trimright [::icary::readfile $summary] \n] \n] {
    if {[regexp {^(orfs_wall_s|synth_wall_s|ref_wall_s) } $l]} continue
    lappend L $l
  }
  set st [kv $stats]
  if {![dict exists $st master]} { die "$stats has no master line" }
  lappend L "" "# routed cells by type (count, area um2; openroad, 6_final.odb)"
  set macros {}
  foreach m [dict get $st master] {
    lassign $m name k a
    lappend L [format "  %-36s %5d %10.2f" $name $k $a]
    if {[regexp {__canarybank\d+$} $name]} { lappend macros $name $k }
  }
  # a canary bank's own cells, placed and routed inside it (bank/banks.tcl,
  # ::icary::bank::insts; the block's LVS compares them with its schematics)
  if {[llength $macros]} {
    source [file join $::icary::root tcl icary bank.tcl]
    lappend L "" "# cells inside the routed macros (count, macro; bank/banks.tcl, compared by the block's LVS)"
    foreach {name k} $macros {
      set n [dict create]
      foreach {i c} [::icary::bank::insts $name] { dict incr n $c $k }
      dict for {c x} $n { lappend L [format "  %-36s %5d in %s" $c $x $name] }
    }
  }
  ::icary::writefile $out [join $L \n]\n
  puts "wrote $out"
}

# refsdc: the reference design's SDC at our period (::icary::domain::refsdc)
proc ::dom::refsdc {sdc design out} {
  if {![file readable $sdc]} { die "refsdc: no SDC $sdc" }
  if {![file readable $design]} { die "refsdc: no design settings $design" }
  set period [one [::icary::kvread $design] period $design]
  ::icary::writefile $out [::icary::domain::refsdc [::icary::readfile $sdc] $period $sdc]
}

# gate: exit 1 unless the summary's last line is "verdict pass"
proc ::dom::gate {summary} {
  if {![file readable $summary]} { die "no summary $summary: the run did not finish" }
  set lines [split [string trimright [::icary::readfile $summary] \n] \n]
  set last [lindex $lines end]
  if {$last ne "verdict pass"} {
    set why [lsearch -inline -glob $lines "fail_reasons *"]
    die "[file tail [file dirname $summary]]: $last[expr {$why ne "" ? " ($why)" : ""}] ($summary)"
  }
  puts "make domain: [file tail [file dirname $summary]]: verdict pass ($summary)"
}

# ---------------------------------------------------------------- small
# reports/domains-small.txt (make domains-small; issue 48): one line a
# design of the list, run by make domain given only VERILOG, TOP, CLOCK and
# PERIOD: its file's sha1 (a test of make test compares it with the file
# as committed), its floorplan, the checks and the verdict; a design whose
# run stopped before its summary is a row "no summary", never left out.
#   OUT, then DESIGN=VERILOG pairs
proc ::dom::small {out args} {
  variable root
  set L [list "# make domain on small designs of our own, given only VERILOG, TOP, CLOCK=clk and PERIOD=5.0 (make domains-small; issue 48)" \
      "# not re-run by make test: tests/domain.test compares each file's sha1 with this table" \
      [format "%-8s %-12s %-9s %-6s %-8s %-9s %-5s %-5s %-8s %-13s %-11s %s" design sha1 rows_cols fill_% flops drc_k/m lvs sta glsim standby_tt/ss faults verdict]]
  set bad 0
  set why {}
  foreach a $args {
    lassign [split $a =] top v
    set sha [string range [lindex [exec sha1sum [file join $root $v]] 0] 0 11]
    set s [file join $root build domain $top summary.txt]
    if {![file isfile $s]} {
      lappend L [format "%-8s %-12s no summary: its run stopped before the checks (build/domain/%s)" $top $sha $top]
      incr bad
      continue
    }
    set d [kv $s]
    set G [list apply [list {d k} { expr {[dict exists $d $k] ? [lindex [dict get $d $k] end] : "-"} }] $d]
    set nf 0; set nc 0
    dict for {k v} $d { if {[string match fault_* $k]} { incr nf; if {[string match "fail (expected fail)" [lindex $v end]]} { incr nc } } }
    set verdict [lindex [{*}$G verdict] 0]
    if {$verdict ne "pass"} { incr bad }
    lappend L [format "%-8s %-12s %-9s %-6s %-8s %-9s %-5s %-5s %-8s %-13s %-11s %s" $top $sha \
        "[{*}$G routed_rows]x[{*}$G tap_columns]" [lindex [{*}$G slot_fill_pct] 0] [{*}$G flops] \
        "[lindex [{*}$G drc_klayout] 0]/[lindex [{*}$G drc_magic] 0]" [lindex [{*}$G lvs] end] [{*}$G sta] \
        "[{*}$G glsim_mismatches]/[{*}$G glsim_vectors]" \
        "[{*}$G standby_tt_025C_1v80_reduction_pct]/[{*}$G standby_ss_100C_1v60_reduction_pct]" "$nc/$nf caught" $verdict]
    if {$verdict ne "pass"} { lappend why "$top: [{*}$G fail_reasons]" }
  }
  lappend L "designs [llength $args]" "failed $bad"
  foreach w $why { lappend L "  $w" }
  ::icary::writefile $out [join $L \n]\n
  puts "wrote $out ($bad of [llength $args] failed)"
  if {$bad} { exit 1 }
}

# ---------------------------------------------------------------- main
set cmd [lindex $argv 0]
set args [lrange $argv 1 end]
set usage {check OUTDIR VERILOG TOP CLAMP1 PERIOD UTIL ?CLOCK RETENTION MONITOR RESET LOAD? | size OUTDIR SYNTH_V | summary OUTDIR OUT | report SUMMARY STATS OUT | gate SUMMARY | refsdc SDC DESIGN OUT | small OUT DESIGN=VERILOG...}
if {$cmd ni {check size summary report gate refsdc small}} { ::dom::die "scripts/domain.tcl: unknown command \"$cmd\"; usage: $usage" }
source [file join $::icary::root tcl icary spec.tcl]
if {[catch {::dom::$cmd {*}$args} msg opts]} {
  if {[string match "wrong # args*" $msg]} { ::dom::die "scripts/domain.tcl $cmd: $msg; usage: $usage" }
  puts stderr [dict get $opts -errorinfo]
  ::dom::die $msg
}
