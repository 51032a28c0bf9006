# scripts/block_check.tcl -- the checks of every routed domain (mk/domain.mk, make domain).
#   tclsh scripts/block_check.tcl ?-expect pass|fail? COMMAND ARGS...
# Every check writes a short text result file ending in "verdict pass|fail"
# and "expect pass|fail" (-expect, default pass) and exits 0: the same
# checker proves a good block and, with -expect fail, that it catches a
# damaged copy.  The results are kept whatever they say, so the reports show
# every failure; `gate` then fails (exit 1) if any verdict differs from its
# expectation.  A tool that gives no verdict at all is an error (exit 1).
#
# Commands (paths absolute or relative to the repo root):
#   layers GDS TOP OUT               routing shapes of TOP on met1..met5 (68/20..72/20)
#   drc-klayout GDS TOP OUT          KLayout sky130A_mr.drc feol+beol+offgrid (0 items)
#   drc-magic GDS TOP OUT            Magic drc(full) in hierarchical context (0)
#   lvs EXT PWRV HSREF TOP OUT ?BANKREF..?  netgen: extracted layout vs powered netlist
#   mutate-netlist KIND IN OUT       damaged copy of a powered netlist (KIND swap|hdr); the
#                                    other faults are test code (tests/lib/patch.tcl)
#   kitflops NETLIST OUT             no kit sequential cell in the netlist
#   figures V SDC SPEF TOP OUT LIB...   area, fmax, leakage (OpenSTA), no verdict
#   mutate-gds GDS TOP OUT           damaged copy of the merged GDS (a met1 gap)
#   stats ODB OUT                    instance counts/areas/rows (openroad)
#   sta V SDC SPEF LIB TOP OUT       OpenSTA at tt: wns >= 0
#   standby EXT TOP CORNER OUTDIR OUT DESIGN  ngspice: KAPWR current headers on/off, VPWR off
#                                    (DESIGN: design.txt of make domain, for the inputs)
#   gate FILES...                    exit 1 unless every verdict is as expected
#   report OUT PIECES...             reports/block.txt from the result files
#   report-standby OUT PAPER PIECES...   reports/block-standby.txt
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require icary

namespace eval ::blk {
  variable root $::icary::root
  variable expect pass
}

proc ::blk::die {msg} { puts stderr "block_check.tcl: $msg"; exit 1 }

# write a result file: lines of "key value", then "verdict pass|fail";
# exit according to -expect
proc ::blk::finish {out lines ok} {
  variable expect
  set verdict [expr {$ok ? "pass" : "fail"}]
  lappend lines "verdict $verdict" "expect $expect"
  file mkdir [file dirname $out]
  ::icary::writefile $out.tmp [join $lines \n]\n
  file rename -force $out.tmp $out
  puts "[file tail $out]: verdict $verdict (expected $expect)"
  exit 0
}

proc ::blk::run {cmd log {envs {}}} {
  set r [::icary::tools::_run block_check $cmd $log $envs]
  return $r
}

# ---------------------------------------------------------------- layers
# The ORFS merge writes routing with the platform .lyt; with the kit's
# unreadable keys it lands on 68/0..72/0 (toolchain-facts.md 6).  Count the
# top cell's own shapes (the routing; cells are references) per layer.
proc ::blk::layers {gds top out} {
  set g [::icary::gds::read $gds]
  if {![dict exists $g cells $top]} { die "layers: no cell $top in $gds" }
  set c [dict get $g cells $top]
  set n [dict create]
  foreach key {boundaries boxes} {
    foreach e [dict get $c $key] { dict incr n [lindex $e 0]/[lindex $e 1] }
  }
  foreach e [dict get $c paths] { dict incr n [lindex $e 0]/[lindex $e 1] }
  set lines [list "gds $gds" "top $top"]
  set ok 1
  foreach {name l} {met1 68 met2 69 met3 70 met4 71 met5 72} {
    set k [expr {[dict exists $n $l/20] ? [dict get $n $l/20] : 0}]
    set k0 [expr {[dict exists $n $l/0] ? [dict get $n $l/0] : 0}]
    lappend lines "$name $l/20 $k shapes ($l/0: $k0)"
    if {$k == 0} { set ok 0 }
  }
  finish $out $lines $ok
}

# ---------------------------------------------------------------- DRC
proc ::blk::drc_klayout {gds top out} {
  set thr [expr {[info exists ::env(BLK_CORES)] ? $::env(BLK_CORES) : 2}]
  set r [::icary::tools::klayout_drc $gds $out.lyrdb $top $thr]
  set lines [list "tool klayout sky130A_mr.drc feol beol offgrid" "gds $gds" "total [dict get $r total]" \
      "ms $::icary::tools::last_ms(klayout_drc)"]
  dict for {k v} [dict get $r rules] { lappend lines "rule $k $v" }
  finish $out $lines [expr {[dict get $r total] == 0}]
}
proc ::blk::drc_magic {gds top out} {
  set r [::icary::tools::magic_drc $gds $top $out.magic]
  set lines [list "tool magic drc(full)" "gds $gds" "total [dict get $r total]" \
      "ms $::icary::tools::last_ms(magic_drc)"]
  dict for {k v} [dict get $r rules] { lappend lines "rule {$k} $v" }
  finish $out $lines [expr {[dict get $r total] == 0}]
}

# ---------------------------------------------------------------- LVS
# netgen decides nothing by exit code: the verdict is the last "Final
# result:", no "Property errors", and the JSON top cell without bad nets,
# bad elements, property errors or unmatched pins (as ::icary::tools::lvs).
# BANKREFS: the canary banks' LVS references (make bank, written from
# bank/banks.tcl) of a domain with MONITOR=banks; their .include lines (our
# cells' schematics, read here already) are dropped in a copy beside OUT.
proc ::blk::lvs {ext pwrv hsref top out args} {
  variable root
  set refs [lsort [glob -directory [file join $root cells] */sky130_icary_sc_hsr__*.spice]]
  set prefix [file rootname $out]
  file delete -force $prefix.out $prefix.json
  foreach b $args {
    if {![file isfile $b]} { die "lvs: bank reference $b is missing" }
    set c $prefix.[file tail $b]
    ::icary::writefile $c [join [lsearch -all -inline -not -regexp [split [::icary::readfile $b] \n] {^\.include\s}] \n]
    lappend refs [file normalize $c]
  }
  set r [run [list netgen -batch source [file join $root block lvs.tcl]] $prefix.log \
      [dict create ICARY_EXT [file normalize $ext] ICARY_HSREF [file normalize $hsref] \
         ICARY_CELLREFS $refs ICARY_PWRV [file normalize $pwrv] ICARY_TOP $top ICARY_OUT $prefix]]
  if {![file isfile $prefix.out]} { die "lvs: netgen wrote no $prefix.out (see $prefix.log)" }
  set text [::icary::readfile $prefix.out]
  set finals [regexp -all -inline -line {^Final result:\s*(.*)$} $text]
  if {![llength $finals]} { die "lvs: no \"Final result:\" in $prefix.out" }
  set final [string trim [lindex $finals end]]
  if {$final eq ""} {
    # netgen prints "Final result: " then the reason on the next line
    set i [string last "Final result:" $text]
    set final [string trim [lindex [split [string range $text $i end] \n] 1]]
  }
  # the top cell's device/net counts: the last pair in the report
  set dev {}; set nets {}
  foreach l [split $text \n] {
    if {[regexp {^Number of devices:\s*(\d+)[^|]*\|Number of devices:\s*(\d+)} $l -> a b]} { set dev "$a $b" }
    if {[regexp {^Number of nets:\s*(\d+)[^|]*\|Number of nets:\s*(\d+)} $l -> a b]} { set nets "$a $b" }
  }
  set ok [expr {$final eq "Circuits match uniquely."}]
  set why {}
  if {!$ok} { lappend why "final: $final" }
  if {[string first "Property errors were found." $text] >= 0} { set ok 0; lappend why "property errors" }
  if {![file isfile $prefix.json]} { set ok 0; lappend why "no json" } else {
    set j [::icary::readfile $prefix.json]
    set k [string last "\"name\":" $j]
    set topj [expr {$k >= 0 ? [string range $j $k end] : ""}]
    if {$topj eq ""} { set ok 0; lappend why "json has no top cell" }
    foreach key {badnets badelements properties} {
      if {[regexp [format {"%s":\s*\[([^\]]*)\]} $key] $topj -> body] && [string trim $body] ne ""} {
        set ok 0; lappend why "json $key not empty"
      }
    }
    if {[string first "(no matching pin)" $topj] >= 0} { set ok 0; lappend why "json pins unmatched" }
  }
  # cells compared on the way (hs cells vs themselves, ours vs hand SPICE)
  set ncells [regexp -all -line {^(Circuits|Netlists) match uniquely\.} $text]
  set lines [list "layout $ext" "reference $pwrv + $hsref + [llength $refs] ICARY hand schematics" \
      "final $final" "devices $dev" "nets $nets" "subcircuits_matched $ncells" \
      "ms [dict get $r ms]"]
  if {[llength $why]} { lappend lines "reason [join $why {; }]" }
  finish $out $lines $ok
}

# Damaged copies of the powered netlist (write_verilog -include_pwr_gnd).
#   swap  the always-on buffer at the root of the header control net
#         (u_aon_hdr, or u_aon_hdr_r of a tree) with its A and X nets swapped
#   hdr   header u_hdr_00 on a clamp's control net (that of the first clamp)
proc ::blk::mutate_netlist {kind in out} {
  set t [::icary::readfile $in]
  # one instance statement: "<master> <name> ( ... );"
  set names [lmap {- n} [regexp -all -inline {\s(u_\w+) \(} $t] {set n}]
  switch -- $kind {
    swap {
      set inst [lindex [lsort [lsearch -all -inline -regexp $names {^u_aon_hdr(_r)?$}]] 0]
    }
    hdr  {
      set inst u_hdr_00
      set iso [lindex [lsort -dictionary [lsearch -all -inline -glob $names u_iso*]] 0]
      if {$iso eq "" || ![regexp "\\s$iso \\(\[^;\]*\\.SLEEP(?:_B)?\\((\[^)\]*)\\)" $t -> ctl]} {
        die "mutate-netlist: no clamp with a SLEEP or SLEEP_B net in $in"
      }
    }
    default { die "mutate-netlist: kind $kind is not swap or hdr (the other faults: tests/lib/patch.tcl)" }
  }
  if {$inst eq ""} { die "mutate-netlist: no header driver u_aon_hdr or u_aon_hdr_r in $in" }
  set i [string first " $inst (" $t]
  if {$i < 0} { set i [string first " $inst  (" $t] }
  set e [expr {$i < 0 ? -1 : [string first ");" $t $i]}]
  if {$i < 0 || $e < 0} { die "mutate-netlist: no instance $inst in $in" }
  set r [list $i [expr {$e + 1}]]
  set s [string range $t {*}$r]
  switch -- $kind {
    swap {
      if {![regexp {\.A\(([^)]*)\)} $s -> a] || ![regexp {\.X\(([^)]*)\)} $s -> x]} { die "mutate-netlist: $inst has no .A/.X" }
      set s2 [string map [list ".A($a)" ".A($x)" ".X($x)" ".X($a)"] $s]
      set what "$inst: .A($a) .X($x) swapped"
    }
    hdr {
      if {![regexp {\.SLEEP\(([^)]*)\)} $s -> a]} { die "mutate-netlist: $inst has no .SLEEP" }
      if {$a eq $ctl} { die "mutate-netlist: $inst is already on $ctl" }
      set s2 [string map [list ".SLEEP($a)" ".SLEEP($ctl)"] $s]
      set what "$inst: .SLEEP($a) -> .SLEEP($ctl) (the control net of $iso)"
    }
  }
  if {$s2 eq $s} { die "mutate-netlist: $kind changed nothing" }
  set t [string replace $t {*}$r $s2]
  ::icary::writefile $out.tmp $t
  file rename -force $out.tmp $out
  ::icary::writefile [file rootname $out].what "$what\n"
  puts "mutate-netlist: $what"
}

# Damaged copy of the merged GDS for the DRC checkers: two met1 squares
# 0.30 x 0.30 um, 0.10 um apart (m1.2 asks 0.14), added to the top cell in
# the empty die corner; everything else is copied unchanged.
proc ::blk::mutate_gds {in top out} {
  set g [::icary::gds::read $in]
  if {![dict exists $g cells $top]} { die "mutate-gds: no cell $top in $in" }
  if {[dict get $g dbu] != 1} { die "mutate-gds: dbu [dict get $g dbu] nm, expected 1" }
  set c [dict get $g cells $top]
  set b [dict get $c boundaries]
  lappend b {68 20 {1000 1000 1300 1000 1300 1300 1000 1300}} {68 20 {1400 1000 1700 1000 1700 1300 1400 1300}}
  dict set c boundaries $b
  dict set g cells $top $c
  ::icary::gds::writedict $out.tmp $g
  file rename -force $out.tmp $out
  puts "mutate-gds: met1 squares at (1.0,1.0) and (1.4,1.0) um, 0.10 um apart"
}

# Damaged copy of a gate-level netlist for the gate-level simulation: the
# first kit nand2_1 made a nor2_1 (the same pins, another function), or the
# first nor2_1 a nand2_1.

# ---------------------------------------------------------------- kit flip-flops
# no kit sequential cell in a domain's netlist (every flip-flop must be a
# retention flip-flop of ours); the kit's sequential cells are read from
# its hs Liberty (::icary::domain::seqcells)
proc ::blk::kitflops {netlist out} {
  set hslib [file join $::env(FLOW_HOME) platforms sky130hs lib sky130_fd_sc_hs__tt_025C_1v80.lib]
  set seq [::icary::domain::seqcells [::icary::readfile $hslib]]
  set t [::icary::readfile $netlist]
  set kit {}; set ours 0
  foreach {- cell inst} [regexp -all -inline -line {^\s*(sky130_\w+)\s+(\S+)\s*\(} $t] {
    if {$cell in $seq} { lappend kit "$inst ($cell)" }
    if {[string match sky130_icary_sc_hsr__sr* $cell]} { incr ours }
  }
  # a netlist without a module or a cell is no netlist this check can judge
  if {![regexp -line {^\s*module\s} $t] || ![regexp -line {^\s*sky130_\w+\s+\S+\s*\(} $t]} {
    die "kitflops: $netlist has no module with a cell instance"
  }
  set lines [list "netlist $netlist" "retention_flops $ours" "kit_flops [llength $kit]"]
  if {[llength $kit]} { lappend lines "first [lindex $kit 0]" }
  finish $out $lines [expr {[llength $kit] == 0}]
}

# ---------------------------------------------------------------- figures
# area, fmax and leakage of a routed netlist (block/figures.tcl), to set
# beside another run of the same design; no verdict of its own
proc ::blk::figures {v sdc spef top out args} {
  variable root
  if {![llength $args]} { die "figures: no Liberty given" }
  foreach f [concat $v $sdc $spef $args] { if {![file readable $f]} { die "figures: $f is missing" } }
  set r [run [list sta -no_init -exit [file join $root block figures.tcl]] $out.log \
      [dict create ICARY_LIBS [lmap l $args { file normalize $l }] ICARY_V [file normalize $v] ICARY_TOP $top \
         ICARY_SDC [file normalize $sdc] ICARY_SPEF [file normalize $spef]]]
  set o [dict get $r out]
  if {[dict get $r rc] != 0 || ![regexp -line {^RESULT area um2=(\S+) cells=(\d+)$} $o -> a n] \
      || ![regexp -line {^RESULT timing period=(\S+) wns=(\S+)$} $o -> p wns] \
      || ![regexp -line {^RESULT leakage W=(\S+)$} $o -> leak]} {
    die "figures: OpenSTA gave no area, timing or leakage line (see $out.log)"
  }
  foreach x [list $a $p $wns $leak] { if {![string is double -strict $x]} { die "figures: \"$x\" is not a number (see $out.log)" } }
  set fmax [expr {1000.0 / ($p - $wns)}]
  finish $out [list "netlist $v" "area_um2 [format %.1f $a]" "cells $n" "period_ns $p" "wns_ns [format %.4f $wns]" \
      "fmax_MHz [format %.1f $fmax]" "leakage_W [format %.4g $leak]"] 1
}

# ---------------------------------------------------------------- stats
proc ::blk::stats {odb out} {
  variable root
  set r [run [list openroad -no_init -exit [file join $root block stats.tcl]] $out.log \
      [dict create ICARY_ODB [file normalize $odb]]]
  set lines {}
  foreach l [split [dict get $r out] \n] {
    if {[regexp {^STAT (.*)$} $l -> rest]} { lappend lines $rest }
  }
  if {[dict get $r rc] != 0 || ![llength $lines]} { die "stats: openroad failed (see $out.log)" }
  finish $out $lines 1
}

# ---------------------------------------------------------------- STA
proc ::blk::sta {v sdc spef lib top out} {
  variable root
  # lib: our Liberty, then those of the domain's canary banks (a list);
  # the corner of the first, and the kit's hs Liberty of the same corner
  foreach l $lib {
    if {![regexp {__([a-z]{2}_n?\d+C_\dv\d\d)\.lib$} $l -> c]} { die "sta: cannot read the corner of $l" }
    if {![file readable $l]} { die "sta: $l is missing" }
    if {[info exists corner] && $c ne $corner} { die "sta: $l is not at $corner like [lindex $lib 0]" }
    set corner $c
  }
  if {![info exists corner]} { die "sta: no Liberty of ours given" }
  set hslib [file join $::env(FLOW_HOME) platforms sky130hs lib sky130_fd_sc_hs__$corner.lib]
  if {![file readable $hslib]} { die "sta: the kit has no hs Liberty at $corner ($hslib)" }
  set r [run [list sta -no_init -exit [file join $root block sta.tcl]] $out.log \
      [dict create ICARY_HSLIB $hslib ICARY_LIB [lmap l $lib { file normalize $l }] ICARY_V [file normalize $v] \
         ICARY_SDC [file normalize $sdc] ICARY_SPEF [file normalize $spef] ICARY_TOP $top]]
  set o [dict get $r out]
  if {![regexp -line {^RESULT period=(\S+) wns=(\S+) tns=(\S+) whs=(\S+)$} $o -> p wns tns whs]} {
    die "sta: no RESULT line (see $out.log)"
  }
  if {![regexp -line {^RESULT_PATH (\S+) (\S+) (\S+)$} $o -> from to sl]} {
    die "sta: no RESULT_PATH line (see $out.log)"
  }
  if {![regexp -line {^RESULT_LIMITS slew=(\d+) cap=(\d+) fanout=(\d+)$} $o -> vs vc vf]} {
    die "sta: no RESULT_LIMITS line (see $out.log)"
  }
  set warn [regexp -all -line {^Warning} $o]
  set lines [list "corner $corner (hs Liberty + [join [lmap l $lib { file tail $l }] { + }])" "period_ns $p" \
      "wns_ns $wns" "tns_ns $tns" "hold_wns_ns $whs" "worst_path $from -> $to" \
      "limit_violations slew $vs cap $vc fanout $vf" "sta_warnings $warn" \
      "ms [dict get $r ms]"]
  finish $out $lines [expr {$wns >= 0 && $whs >= 0 && $vs == 0 && $vc == 0 && $vf == 0}]
}

# ---------------------------------------------------------------- standby
# ngspice on the LVS-extracted netlist of the whole block (devices with
# their drawn sizes and junction areas; no wiring R/C -- irrelevant for DC).
# The virtual VPWR net (drain side of the headers) has no pin: it is found
# as the net on the VPWR port of the header instances and renamed vpwr_virt.
# Two runs, inputs static, each a DC sweep of one source Vs whose value s
# counts steps (integers, exact in floating point):
#   on   sleep=0 sleep_b=VDD: headers on, the rail free.  s = -4..0; the
#        figures are those of s = 0.
#   off  sleep=VDD sleep_b=0: headers off.  A plain operating point with the
#        rail floating is ill-conditioned at gmin 1e-15 (ngspice falls back
#        to a pseudo-transient and returned non-physical points, e.g. a
#        negative KAPWR current, that moved with the tolerances).  So the
#        rail is driven: at s steps of the spec's standby_step_V (0 below
#        s = 0), up to the spec's standby_off_max_frac of VDD, the most the
#        rail may float to pass.  Where the rail source's current crosses
#        zero the rail is at its own floating level (header leakage in =
#        domain leakage out); meas interpolates the rail voltage and the
#        KAPWR current there.
# Retention flip-flops: each one's storage loop (qs, qbs: its hand
# schematic's names, ports of its extracted subcircuit) is held to a state
# (qs at VDD, qbs at 0) while s < 0, by a current source of up to 1 mS
# towards that level scaled by hold = -s/4, and released in four steps: at
# s = 0 every holding current is exactly 0 and the sweep goes on from the
# state the loops kept.  Without a starting state an operating point can
# sit between a loop's two stable states.  This replaces .nodeset, which
# ngspice applies by walking every node of the matrix for each nodeset at
# every iteration until the first convergence: 70 nodesets on gcd's 22 700
# equations cost 0.35 s an iteration (24 ms without); gcd's tt standby
# took 634 s in the CI record of 24d0b3a.  A release in one step (an ideal switch, ron 100 ohm) left gcd's
# "on" point in a state drawing 95 uA; the four-step release gives the
# nodeset run's 1.00084e-07 A to the last digit (measured on gcd's tt
# extraction of 2f0ff62 with copies of these decks; no test repeats it).
# Solver: ngspice's default (Sparse), one thread.  The KAPWR current is a
# sum of pA leakages read as one source's branch current, and carries the
# linear solve's rounding: with KLU (.option klu) on the same decks the node
# voltages agree within 0.7 uV and gcd's tt off current is 3.35e-10 A
# against 3.68e-10 (9 %); KLU factors the off sweep 15 times faster but
# did not converge on gcd's "on" sweep in 7 minutes (measured on gcd's tt
# extraction of 2f0ff62 with copies of these decks; no test repeats it).
# The figures keep Sparse, the solver of the earlier reports.
# (The fault case, headers that never switch off, is a copy of the
# extraction with every header's SLEEP on VGND: tests/lib/patch.tcl.)
proc ::blk::_join {text} { string map [list "\n+" " "] $text }
# a subcircuit's text in a netlist: {start end text}
proc ::blk::_body {text name} {
  set i0 [string first ".subckt $name " $text]
  set i1 [string first "\n.ends" $text $i0]
  return [list $i0 $i1 [string range $text $i0 $i1]]
}
# the storage loops of the retention flip-flops instantiated in a body:
# {net KAPWR net VGND ...} (qs held to KAPWR, qbs to VGND)
proc ::blk::_loops {body ports ext} {
  set out {}
  foreach l [split $body \n] {
    set w [regexp -all -inline {\S+} $l]
    set m [lindex $w end]
    if {![string match X* [lindex $w 0]] || ![string match sky130_icary_sc_hsr__sr* $m] || ![dict exists $ports $m]} continue
    set mp [dict get $ports $m]
    foreach {pin to} {qs KAPWR qbs VGND} {
      set k [lsearch -exact $mp $pin]
      if {$k < 0} { die "standby: $m has no port $pin in $ext (its storage loop)" }
      lappend out [lindex $w [expr {$k + 1}]] $to
    }
  }
  return $out
}
# each loop net renamed <prefix><n> and held towards its level while
# icary_hold > 0: {renames holding-sources}
proc ::blk::_holds {loops vdd prefix ren} {
  set hold {}
  set n 0
  foreach {net to} $loops {
    dict set ren $net $prefix$n
    set lv [expr {$to eq "KAPWR" ? $vdd : 0}]
    lappend hold "B${prefix}_hold$n $to $prefix$n I=v(icary_hold)*1e-3*($lv-v($prefix$n))"
    incr n
  }
  return [list $ren $hold]
}
# how often ngspice restarted a point of a deck by gmin stepping from no
# solution (its log): reported beside the figures (a restart can leave a
# retention loop on its metastable point; standby_itl2 of the spec keeps
# them away on the designs of make test); a deck with no log counts "-"
proc ::blk::_restarts {deck} {
  set log [file rootname $deck].log
  if {![file isfile $log]} { return - }
  regexp -all {Starting dynamic gmin stepping} [::icary::readfile $log]
}
# a body's lines with whole tokens renamed
proc ::blk::_rename {body ren} {
  lmap l [split $body \n] { join [lmap w [split $l " "] { expr {[dict exists $ren $w] ? [dict get $ren $w] : $w} }] " " }
}

proc ::blk::standby {ext top corner outdir out design} {
  set outdir [file normalize $outdir]
  # one thread a ngspice run: with the cores' count of threads, gcd's "off"
  # point moved in its fourth digit between a run on 2 cores and one on 8
  set ::env(OMP_NUM_THREADS) 1
  if {![regexp {^(tt|ss|ff|sf|fs)_(\d+)C_(\d)v(\d\d)$} $corner -> model t v1 v2]} {
    die "standby: corner $corner is not like tt_025C_1v80"
  }
  if {[info commands ::icary::spec::signoff] eq ""} { source [file join $::icary::root tcl icary spec.tcl] }
  set spec [dict get [::icary::spec::signoff] block]
  foreach k {standby_step_V standby_off_max_frac standby_on_min_frac standby_min_ratio standby_itl2} {
    set $k [dict get $spec $k]
  }
  set temp [scan $t %d]
  set vdd [expr {$v1 + [scan $v2 %d] / 100.0}]
  file mkdir $outdir
  set text [_join [::icary::readfile $ext]]
  # the kit's diodes (a routed domain's antenna diodes, and the hs cells'
  # own in the reference): Magic writes a diode's area and perimeter in
  # pm2 and pm (the hs diode_2: area=6.417e+11 perim=3.24e+06, its 0.64 um2
  # junction), its MOSFETs' W and L in um, which the models read under
  # .option scale=1u; in pm the diode is 1e12 times too large and its
  # leakage swamped the block's (retacc with the canary banks: 148 uA
  # headers on, through one diode on a monitor output).  Each diode's area
  # and perimeter are written in um here.
  set ndiode 0
  set lines {}
  foreach l [split $text \n] {
    if {[regexp {^X\S*\s.*\ysky130_fd_pr__diode_\S+} $l]} {
      set ok [expr {[regexp {\yarea=(\S+)} $l -> a] && [regexp {\yperim=(\S+)} $l -> p]}]
      if {!$ok || ![string is double -strict $a] || ![string is double -strict $p]} {
        die "standby: a diode of $ext without a numeric area and perim: $l"
      }
      set l [regsub {\yarea=\S+} $l "area=[format %.6g [expr {$a * 1e-12}]]"]
      set l [regsub {\yperim=\S+} $l "perim=[format %.6g [expr {$p * 1e-6}]]"]
      incr ndiode
    }
    lappend lines $l
  }
  set text [join $lines \n]
  # subckt port lists
  set ports [dict create]
  foreach {- name plist} [regexp -all -inline -line {^\.subckt\s+(\S+)\s+(.*)$} $text] {
    dict set ports $name [regexp -all -inline {\S+} $plist]
  }
  if {![dict exists $ports $top]} { die "standby: no .subckt $top in $ext" }
  # one pass over the top body's instances: the headers' VPWR nets (all
  # must be one net, the virtual VPWR) and the retention flip-flops'
  # storage-loop nets
  lassign [_body $text $top] i0 i1 body
  set vnets {}
  set nhdr 0
  foreach l [split $body \n] {
    set w [regexp -all -inline {\S+} $l]
    set m [lindex $w end]
    if {[string match sky130_icary_sc_hsr__hvthdr_* $m]} {
      set k [lsearch -exact [dict get $ports $m] VPWR]
      lappend vnets [lindex $w [expr {$k + 1}]]
      incr nhdr
    }
  }
  set loops [_loops $body $ports $ext]
  set vnets [lsort -unique $vnets]
  if {$nhdr == 0 || [llength $vnets] != 1} { die "standby: $nhdr headers, VPWR nets {$vnets} (expected one net)" }
  # a subcircuit below the top that holds retention flip-flops (a canary
  # bank of make domain MONITOR=banks: nine canaries, each a retention
  # flip-flop): its loops are held the same way inside it, through a port
  # icary_hold added to it and to each of its instances in the top
  set sub [dict create]
  set nsubloops 0
  foreach name [dict keys $ports] {
    if {$name eq $top} continue
    set sl [_loops [lindex [_body $text $name] 2] $ports $ext]
    if {![llength $sl]} continue
    if {"KAPWR" ni [dict get $ports $name] || "VGND" ni [dict get $ports $name]} {
      die "standby: subcircuit $name holds retention flip-flops but has no port KAPWR and VGND in $ext"
    }
    dict set sub $name 1
    lassign [_body $text $name] j0 j1 sbody
    lassign [_holds $sl $vdd icary_sloop {}] sren shold
    set snb [_rename $sbody $sren]
    set snb [lreplace $snb 0 0 "[lindex $snb 0] icary_hold" {*}$shold]
    set text [string replace $text $j0 $j1 [join $snb \n]]
    incr nsubloops [expr {[llength $sl] / 4}]
  }
  # (the top's body again: the text before it may have moved) renamed
  # (whole tokens): the virtual VPWR to vpwr_virt, each storage-loop net
  # to icary_loop<n>; an instance of a subcircuit with held loops gets the
  # port icary_hold
  lassign [_body $text $top] i0 i1 body
  lassign [_holds $loops $vdd icary_loop [dict create [lindex $vnets 0] vpwr_virt]] ren hold
  set n [expr {[llength $loops] / 2}]
  set nb {}
  foreach l [_rename $body $ren] {
    set w [regexp -all -inline {\S+} $l]
    if {[string match X* [lindex $w 0]] && [dict exists $sub [lindex $w end]]} {
      set l "[join [lrange $w 0 end-1] { }] icary_hold [lindex $w end]"
    }
    lappend nb $l
  }
  set tp [dict get $ports $top]
  set nb [lreplace $nb 0 0 ".subckt $top [join $tp { }] vpwr_virt icary_hold" {*}$hold]
  set net [string replace $text $i0 $i1 [join $nb \n]]
  set simnet [file join $outdir $top.sim.spice]
  ::icary::writefile $simnet $net
  # sources: every input bit of the design (design.txt of make domain), at
  # a node of a plain name (ngspice reads v(a[0]) as an index)
  set dk [kv $design]
  if {![dict exists $dk port]} { die "standby: $design has no port line" }
  set ins {}
  foreach q [dict get $dk port] {
    if {[lindex $q 0] eq "input"} { lappend ins {*}[::icary::domain::bits $q] }
  }
  foreach p $ins {
    if {$p ni $tp} { die "standby: input $p of $design is not a port of $top in $ext" }
  }
  foreach p {KAPWR VGND sleep sleep_b} {
    if {$p ni $tp} { die "standby: $p is not a port of $top in $ext" }
  }
  set node [dict create]
  foreach p $tp { dict set node $p [regsub -all {[^A-Za-z0-9_]} $p _] }
  # a domain with flip-flops: the clock held low (the retention protocol's CLK)
  set clock [expr {[dict exists $dk clock] ? [lindex [dict get $dk clock] 0] : ""}]
  # the section's MOSFET models, binned for the block's devices (the
  # extracted block holds MOSFETs only; anything else would fail loudly as
  # an unknown subcircuit): the whole library took 50 s a deck to load
  set lib [::icary::tools::models $model [list $simnet]]
  set head "* ICARY block standby: $top at $corner (scripts/block_check.tcl)\n"
  append head ".include \"$lib\"\n.include \"$simnet\"\n.temp $temp\n"
  append head ".option gmin=1e-15 noinit itl2=$standby_itl2\n"
  append head "X1 [join [lmap p $tp { dict get $node $p }] { }] vpwr_virt icary_hold $top\n"
  append head "VK KAPWR 0 $vdd\nVG VGND 0 0\n"
  # the sweep's steps; the storage loops held while s < 0, released in
  # nrel steps (s = -nrel..0; point nrel of a sweep is s = 0)
  set nrel 4
  append head "Vs icary_s 0 0\nBhold icary_hold 0 V=max(0,-v(icary_s))/$nrel\n"
  # static inputs: a fixed pattern (about 2 in 5 inputs high)
  set pattern {}
  set k 0
  foreach p [lsort -dictionary $ins] {
    set b [expr {$p eq $clock ? 0 : (($k * 7 + 3) % 5) < 2 ? 1 : 0}]
    append head "V[dict get $node $p] [dict get $node $p] 0 [expr {$b * $vdd}]\n"
    lappend pattern "$p=$b"
    incr k
  }
  # a domain with retention flip-flops: ret_b = 1 awake, 0 (retain) in standby
  set ret [expr {"ret_b" in $tp}]
  # the canary banks' write clock (make domain MONITOR=banks): held low
  set monclk [expr {"mon_clk" in $tp}]
  # on: s = -4..0, the figures at s = 0 (checked: the last point, hold 0)
  set d $head
  if {$ret} { append d "Vret ret_b 0 $vdd\n" }
  if {$monclk} { append d "Vmonclk mon_clk 0 0\n" }
  append d "Vsleep sleep 0 0\nVsleepb sleep_b 0 $vdd\n.control\ndc Vs -$nrel 0 1\n"
  append d "let n = length(v(icary_s)) - 1\nlet s_end = v(icary_s)\[n\]\nlet hold_end = v(icary_hold)\[n\]\n"
  append d "let i_on = -i(VK)\[n\]\nlet v_on = v(vpwr_virt)\[n\]\n"
  append d "echo \"RESULT i_on=\$&i_on v_on=\$&v_on s_end=\$&s_end hold_end=\$&hold_end\"\n.endc\n.end\n"
  set deck_on [file join $outdir standby_${corner}_on.spice]
  ::icary::writefile $deck_on $d
  set r [::icary::tools::ngspice $deck_on {i_on v_on s_end hold_end}]
  if {[dict get $r s_end] != 0 || [dict get $r hold_end] != 0} {
    die "standby: the \"on\" sweep of $deck_on ended at s=[dict get $r s_end], hold [dict get $r hold_end] (expected 0, 0)"
  }
  set ms $::icary::tools::last_ms(ngspice)
  set ion [dict get $r i_on]; set von [dict get $r v_on]
  # off: the rail at s steps (0 while the loops are held), zero crossing of
  # its source current
  set top_s [expr {int(round($standby_off_max_frac * $vdd / $standby_step_V))}]
  set vtop [expr {$top_s * $standby_step_V}]
  set d $head
  if {$ret} { append d "Vret ret_b 0 0\n" }
  if {$monclk} { append d "Vmonclk mon_clk 0 0\n" }
  append d "Vsleep sleep 0 $vdd\nVsleepb sleep_b 0 0\n"
  append d "Bv icary_v 0 V=max(0,v(icary_s))*$standby_step_V\nVv vpwr_virt icary_v 0\n"
  # the sweep stops at the first point past the crossing (stop when: the
  # rail source's current -i(Vv) turned positive); above it the rail is
  # never in standby, and on gcd it held 1 400 of the sweep's 1 850 Newton
  # iterations (a retention loop flips near 0.22 V at tt)
  append d ".control\nstop when i(Vv) < 0\ndc Vs -$nrel $top_s 1\n"
  append d "let ik = -i(VK)\nlet iv = -i(Vv)\nlet vr = v(vpwr_virt)\n"
  append d "meas dc v_off find vr when iv=0 from=0\nmeas dc i_off find ik when iv=0 from=0\n"
  append d "let iv0 = iv\[$nrel\]\nlet ivn = iv\[length(iv)-1\]\nlet s0 = v(icary_s)\[$nrel\]\nlet hold0 = v(icary_hold)\[$nrel\]\nlet s_end = v(icary_s)\[length(iv)-1\]\n"
  append d "echo \"RESULT iv_at_0=\$&iv0 iv_at_end=\$&ivn s0=\$&s0 hold0=\$&hold0 s_end=\$&s_end\"\n"
  append d "echo \"RESULT v_off=\$&v_off i_off=\$&i_off\"\n.endc\n.end\n"
  set deck_off [file join $outdir standby_${corner}_off.spice]
  ::icary::writefile $deck_off $d
  set r [::icary::tools::ngspice $deck_off {iv_at_0 iv_at_end s0 hold0 s_end}]
  if {[dict get $r s0] != 0 || [dict get $r hold0] != 0} {
    die "standby: the \"off\" sweep of $deck_off is at s=[dict get $r s0], hold [dict get $r hold0] at its point $nrel (expected 0, 0)"
  }
  incr ms $::icary::tools::last_ms(ngspice)
  set crossing [expr {[dict exists $r v_off] && [dict exists $r i_off]}]
  # the sweep ends at its top or, stopped, just past a crossing; anything
  # else (ngspice gave up on a point) is no result
  set s_end [dict get $r s_end]
  if {$s_end != $top_s && !($crossing && [dict get $r iv_at_end] > 0)} {
    die "standby: the \"off\" sweep of $deck_off ended at s=$s_end of $top_s with no crossing (rail source current [dict get $r iv_at_end] A there)"
  }
  set lines [list "corner $corner" "model $model" "temp_C $temp" "vdd_V $vdd" "headers $nhdr" \
      "devices [_devices $net $top]" "loops_held [expr {$n / 2}]" "loops_held_in_subcircuits $nsubloops" \
      "diodes_pm_to_um $ndiode" "gmin_stepping_on [_restarts $deck_on]" "gmin_stepping_off [_restarts $deck_off]" \
      "i_kapwr_on_A [format %.4g $ion]" "v_vpwr_on_V [format %.4f $von]"]
  if {$crossing} {
    set ioff [dict get $r i_off]; set voff [dict get $r v_off]
    set red [expr {$ion > 0 ? 100.0 * (1.0 - $ioff / $ion) : 0}]
    lappend lines "i_kapwr_off_A [format %.4g $ioff]" "v_vpwr_off_V [format %.4f $voff]" \
        "reduction_pct [format %.2f $red]"
  } else {
    lappend lines "i_kapwr_off_A none" "v_vpwr_off_V none" "reduction_pct none" \
        "off_note no floating level in 0..[format %.2f $vtop] V (rail source current [dict get $r iv_at_0] .. [dict get $r iv_at_end] A)"
  }
  lappend lines "inputs [join $pattern { }]" "ms $ms"
  # pass (limits: spec/signoff.tcl block): headers off cut the KAPWR
  # current by at least standby_min_ratio and the rail floats below
  # standby_off_max_frac of VDD; headers on: the rail above
  # standby_on_min_frac of VDD
  set ok [expr {$crossing && $ion > 0 && $ioff > 0 && $ioff * $standby_min_ratio < $ion \
      && $voff < $standby_off_max_frac * $vdd && $von > $standby_on_min_frac * $vdd}]
  finish $out $lines $ok
}
# number of devices of the flattened top cell
proc ::blk::_devices {text top} {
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
  proc ::blk::_n {cnt c} {
    if {![dict exists $cnt $c]} { return 0 }
    set n [dict get $cnt $c dev]
    foreach s [dict get $cnt $c inst] { incr n [_n $cnt $s] }
    return $n
  }
  return [_n $cnt $top]
}

# ---------------------------------------------------------------- reports
# "key value" lines of a result file (::icary::kvread: a missing file or
# a line not of that form is an error)
proc ::blk::kv {file} {
  if {[catch {::icary::kvread $file} d]} { die $d }
  return $d
}
proc ::blk::one {d k} { expr {[dict exists $d $k] ? [lindex [dict get $d $k] 0] : "?"} }

# reports/block.txt: PIECES are name=file pairs
proc ::blk::report {out args} {
  set p [dict create]
  foreach a $args { lassign [split $a =] k f; dict set p $k [kv $f] }
  set st [dict get $p stats]
  set L {}
  lappend L "# ICARY block: ISCAS-85 c432 in a header-gated domain on sky130hs rows, by make domain"
  lappend L "# written by scripts/block_check.tcl report (make block); see block/README.md"
  # a run on other views than the repo's, or with ORFS overrides, says so first
  if {[dict exists $p orfs]} {
    set o [dict get $p orfs]
    set std [list lef lef/sky130_icary_sc_hsr.lef lib lib/sky130_icary_sc_hsr__tt_025C_1v80.lib]
    foreach {k v} $std {
      if {[lindex [dict get $o $k] 0 0] ne $v} { lappend L "# NOT THE REPO VIEWS: $k [lindex [dict get $o $k] 0 0]" }
    }
    if {[lindex [dict get $o orfs_args] 0] ne "none"} { lappend L "# ORFS OVERRIDES: [lindex [dict get $o orfs_args] 0]" }
  }
  lappend L ""
  lappend L "die_um [one $st die]   core_um [one $st core]   rows [one $st rows] x [one $st sites_per_row] sites"
  if {[dict exists $p sizing]} {
    set z [dict get $p sizing]
    lappend L "" "headers sized from the design's switching current (scripts/domain.tcl size):"
    lappend L "  power [one $z sizing_power_W] W at activity [one $z sizing_activity], settling in [one $z sizing_settle_ns] ns -> [one $z sizing_current_A] A"
    lappend L "  drop target [one $z sizing_drop_target_V] V at [one $z sizing_corner]: [one $z sizing_w_needed_um] um of header pfet needed,"
    lappend L "  placed [one $z header_cells] = [one $z header_w_placed_um] um ([one $z header_r_placed_ohm] ohm, drop [one $z sizing_drop_placed_V] V)"
  }
  # cells by type
  set groups [dict create]
  set tot 0; set totn 0; set logic 0; set logicn 0
  lappend L "" "cells by type (count, total area um^2):"
  foreach m [dict get $st master] {
    lassign $m name n a
    lappend L [format "  %-36s %4d %9.2f" $name $n $a]
    incr totn $n; set tot [expr {$tot + $a}]
    if {![string match *__fill_* $name] && ![string match *__tap* $name]} { set logic [expr {$logic + $a}]; incr logicn $n }
  }
  set core [one $st core_area]
  lappend L [format "  %-36s %4d %9.2f" total $totn $tot]
  lappend L [format "cells without fill/taps: %d, %.2f um^2 = %.1f %% of the core (%.2f um^2)" $logicn $logic [expr {100.0 * $logic / $core}] $core]
  foreach n [dict get $st net] { lappend L "net $n" }
  if {[dict exists $p orfs]} {
    set o [dict get $p orfs]
    # (the wall time and the machine's core count stay in the build
    # directory's orfs-run.txt: a committed report must not change from
    # run to run)
    lappend L "" [format "ORFS run: NUM_CORES %s" [one $o cores]]
    foreach k {lef lib orfs_args} { lappend L "  $k [lindex [dict get $o $k] 0]" }
  }
  lappend L "" "timing (OpenSTA, tt_025C_1v80, SPEF from the routed block):"
  set s [dict get $p sta]
  lappend L "  period [one $s period_ns] ns  wns [one $s wns_ns] ns  tns [one $s tns_ns] ns  hold wns [one $s hold_wns_ns] ns  -> [one $s verdict]"
  lappend L "  worst path [lindex [dict get $s worst_path] 0]"
  lappend L "  SDC limit violations (max_transition, max_capacitance, max_fanout): [lindex [dict get $s limit_violations] 0]"
  lappend L "" "layers of 6_final.gds (routing in the top cell):"
  foreach k {met1 met2 met3 met4 met5} { lappend L "  $k [one [dict get $p layers] $k]" }
  lappend L "  -> [one [dict get $p layers] verdict]"
  lappend L "" "checks on the merged GDS (each with its fault case, which must fail):"
  foreach {k label} {drck "KLayout DRC sky130A_mr (feol beol offgrid)" drcm "Magic DRC drc(full)"} {
    lappend L [format "  %-44s %s items -> %s" $label [one [dict get $p $k] total] [one [dict get $p $k] verdict]]
  }
  set lv [dict get $p lvs]
  lappend L [format "  %-44s %s (devices %s, nets %s) -> %s" "netgen LVS (Magic extract vs odb netlist)" \
      [lindex [dict get $lv final] 0] [lindex [dict get $lv devices] 0] [lindex [dict get $lv nets] 0] [one $lv verdict]]
  foreach k [lsort [dict keys $p mut*]] {
    set m [dict get $p $k]
    if {[dict exists $m final]} { set det [lindex [dict get $m final] 0]
    } elseif {[dict exists $m total]} { set det "[one $m total] items"
    } elseif {[dict exists $m wns_ns]} { set det "wns [one $m wns_ns] ns"
    } elseif {[dict exists $m met1]} { set det "shapes on 68/20..72/20: [lmap l {met1 met2 met3 met4 met5} { lindex [dict get $m $l] 0 1 }]"
    } else { set det "" }
    lappend L [format "  fault %-38s %s -> %s (expected fail)" $k $det [one $m verdict]]
  }
  ::icary::writefile $out.tmp [join $L \n]\n
  file rename -force $out.tmp $out
  puts "wrote $out"
}

# reports/block-standby.txt: PIECES are corner=file pairs
proc ::blk::report_standby {out paper args} {
  set L {}
  lappend L "# ICARY block standby: KAPWR supply current with the headers on and off"
  lappend L "# ngspice on the LVS-extracted netlist of the whole routed block (kit hs cells,"
  lappend L "# ICARY cells), sky130 device models, .option gmin=1e-15, inputs static;"
  lappend L "# written by scripts/block_check.tcl report-standby (make block, make domain)"
  lappend L ""
  lappend L [format "%-14s %6s %5s %14s %14s %9s %14s %12s" corner temp_C vdd_V I_on_A I_off_A reduct_% V_vpwr_off_V verdict]
  foreach a $args {
    lassign [split $a =] c f
    set d [kv $f]
    lappend L [format "%-14s %6s %5s %14s %14s %9s %14s %12s" $c [one $d temp_C] [one $d vdd_V] \
        [one $d i_kapwr_on_A] [one $d i_kapwr_off_A] [one $d reduction_pct] [one $d v_vpwr_off_V] [one $d verdict]]
  }
  set d [kv [lindex [split [lindex $args 0] =] 1]]
  lappend L "" "static input pattern: [dict get $d inputs]"
  lappend L "devices simulated: [one $d devices]; headers: [one $d headers]"
  # the paper is cited by its title (its first non-empty line), never by file name
  if {![file readable $paper]} { die "report-standby: the leakage-monitor paper $paper is missing" }
  set t [::icary::readfile $paper]
  set title ""
  foreach l [split $t \n] { if {[string trim $l] ne ""} { set title [string trim $l]; break } }
  if {$title eq ""} { die "report-standby: no title line in $paper" }
  lappend L "" "Context only (different process, method and circuit style): \"$title\","
  lappend L "Table II, 32 nm BPTM, TT, 0.9 V, random vectors,"
  lappend L "leakage of ISCAS-85 benchmarks without and with its optimal reverse body bias:"
  # the table rows as printed in the paper, read from the file
  set i [string first "TABLE II" $t]
  set j [string first "TABLE III" $t $i]
  set rows 0
  foreach l [split [string range $t $i $j] \n] {
    if {[regexp {^(C\d+)\t(\d+)\t[^\t]*\t(.*)$} $l -> ckt ng rest]} {
      set f [split $rest \t]
      lappend L [format "  %-6s gates %-4s non-optimized uW (25/50/100 C) %s  optimized nW %s  reduction %s" \
          $ckt $ng [join [lrange $f 0 2] /] [join [lrange $f 3 5] /] [join [lmap x [lrange $f 6 8] {string trim $x}] /]]
      incr rows
    }
  }
  if {$rows == 0} { die "report-standby: Table II rows not found in $paper" }
  lappend L "" "The paper's c432 row (98.7 % at 25 C) compares body-biased against unbiased"
  lappend L "leakage; this block compares a header-gated domain off against on."
  ::icary::writefile $out.tmp [join $L \n]\n
  file rename -force $out.tmp $out
  puts "wrote $out"
}

proc ::blk::gate {args} {
  set bad {}
  foreach f $args {
    set d [kv $f]
    if {![dict exists $d verdict] || ![dict exists $d expect]} { lappend bad "[file tail $f] (no verdict)"; continue }
    if {[one $d verdict] ne [one $d expect]} { lappend bad "[file tail $f] ([one $d verdict], expected [one $d expect])" }
  }
  if {[llength $bad]} {
    puts "block checks failed: [join $bad {, }]"
    exit 1
  }
  puts "block checks: all [llength $args] verdicts as expected"
}

# ---------------------------------------------------------------- main
set args $argv
if {[lindex $args 0] eq "-expect"} {
  set ::blk::expect [lindex $args 1]
  if {$::blk::expect ni {pass fail}} { ::blk::die "-expect must be pass or fail" }
  set args [lrange $args 2 end]
}
set cmd [lindex $args 0]
set args [lrange $args 1 end]
set map {layers layers drc-klayout drc_klayout drc-magic drc_magic lvs lvs mutate-netlist mutate_netlist kitflops kitflops figures figures
         mutate-gds mutate_gds stats stats sta sta standby standby report report report-standby report_standby gate gate}
if {![dict exists $map $cmd]} { ::blk::die "unknown command \"$cmd\"; one of: [dict keys $map]" }
if {[catch {::blk::[dict get $map $cmd] {*}$args} msg opts]} {
  if {[string match "wrong # args*" $msg]} { ::blk::die "$cmd: $msg" }
  puts stderr [dict get $opts -errorinfo]
  ::blk::die "$cmd: $msg"
}
