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
#   standby EXT TOP CORNER OUTDIR OUT DESIGN  KAPWR current headers on/off, VPWR off, from
#                                    the cell tables (DESIGN: design.txt of make domain)
#   standby-solve TABLES TIGHT OUT   the same from given tables (a damaged copy)
#   standby-full EXT TOP CORNER OUTDIR OUT DESIGN  the same by ngspice on the whole domain
#   standby-xcheck CELLS FULL OUT    the two methods within the spec's tolerances
#   gate FILES...                    exit 1 unless every verdict is as expected
#   report OUT PIECES...             reports/block.txt from the result files
#   report-standby OUT PAPER PIECES...   reports/block-standby.txt
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require icary
foreach f {glsim.tcl standby.tcl leak.tcl} { source [file join $::icary::root tcl icary $f] }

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
  # cells compared on the way (hs cells vs themselves, ours vs their schematics)
  set ncells [regexp -all -line {^(Circuits|Netlists) match uniquely\.} $text]
  set lines [list "layout $ext" "reference $pwrv + $hsref + [llength $refs] ICARY LVS schematics" \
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
# Two methods (tcl/icary/standby.tcl, tcl/icary/leak.tcl): the cell tables
# (standby: the figures of make domain, at every size the spec admits) and
# the full transistor-level run (standby-full: the cross-check, on domains
# of at most the spec's standby_full_max_devices), compared by
# standby-xcheck.  A storage pair not held, a restart from no solution or
# an output against the logic values gives verdict fail with an "error"
# line naming the flip-flop or cell, never a figure.
proc ::blk::_spec {} {
  if {[info commands ::icary::spec::signoff] eq ""} { source [file join $::icary::root tcl icary spec.tcl] }
  dict get [::icary::spec::signoff] block
}
# the Liberty files whose functions give the logic values: the kit's hs,
# ours, the banks'
proc ::blk::_libs {} {
  variable root
  set kit [file join $::env(FLOW_HOME) platforms sky130hs lib sky130_fd_sc_hs__tt_025C_1v80.lib]
  concat [list $kit [file join $root lib sky130_icary_sc_hsr__tt_025C_1v80.lib]] \
      [lsort [glob -nocomplain -directory [file join $root lib] sky130_icary_sc_hsr__canarybank*__tt_025C_1v80.lib]]
}
# the result of a tables file and its tight twin
proc ::blk::_standby_result {tfile tight out head} {
  set spec [_spec]
  set tb [::icary::leak::readtables [::icary::readfile $tfile] [file tail $tfile]]
  set t2 [::icary::leak::readtables [::icary::readfile $tight] [file tail $tight]]
  if {[dict get $tb corner] ne [dict get $t2 corner] || [dict get $tb points] != [dict get $t2 points]} {
    die "standby: $tfile and $tight are not of one corner and grid"
  }
  set fig [::icary::leak::solve $tb]
  set f2 [::icary::leak::solve $t2]
  set vdd [dict get $tb vdd]
  set r [::icary::standby::verdict $fig $spec $vdd ""]
  set L [concat $head [list "corner [dict get $tb corner]" "vdd_V $vdd" "tables [file tail [file dirname $tfile]]/[file tail $tfile]" "states [dict size [dict get $tb keys]]"]]
  if {[dict exists $tb refine]} { lappend L "refined [join [dict get $tb refine] {, }]" }
  foreach {k v} [dict get $r lines] { lappend L "$k $v" }
  # the rounding: the same figures from the tables at the spec's tight
  # tolerances (standby_tight_reltol, standby_tight_abstol)
  foreach {k key scale} {i_on spread_i_on_pct rel i_off spread_i_off_pct rel v_off spread_v_off_mV mV} {
    set a [dict get $fig $k]; set b [dict get $f2 $k]
    if {$a eq "" || $b eq "" || ($scale eq "rel" && $a == 0)} {
      lappend L "$key none"
    } elseif {$scale eq "rel"} {
      lappend L "$key [format %.3f [expr {100.0 * abs($b - $a) / abs($a)}]]"
    } else {
      lappend L "$key [format %.3f [expr {1000.0 * abs($b - $a)}]]"
    }
  }
  if {[dict exists $tb ms]} { lappend L "ms [expr {[dict get $tb ms] + [dict get $t2 ms]}]" }
  finish $out $L [dict get $r ok]
}
# cells method: EXT TOP CORNER OUTDIR OUT DESIGN
proc ::blk::standby {ext top corner outdir out design} {
  set ::env(OMP_NUM_THREADS) 1
  set outdir [file normalize $outdir]
  set spec [_spec]
  lassign [::icary::standby::corner $corner] model temp vdd
  set p [::icary::standby::prepare $ext $top $vdd]
  set st [::icary::leak::states $p [kv $design] [_libs]]
  set head [list "method cells (tcl/icary/leak.tcl)" "headers [dict get $p headers]" \
      "devices [::icary::standby::devices [dict get $p text] $top]" "instances [dict get $st insts]" \
      "cell_types [llength [dict get $st cells]]" "loops_held [expr {[llength [dict get $p loops]] / 6}]" \
      "loops_held_in_subcircuits [dict get $p subloops]" "diodes_pm_to_um [dict get $p diodes]" "antenna_diodes [dict get $p diode_insts]" \
      "inputs [join [lmap {q b} [::icary::standby::pattern [kv $design] [dict get $p ports $top] off] { string cat $q = $b }] { }]"]
  set files {}
  foreach {tag opts} [list default "" tight "reltol=[dict get $spec standby_tight_reltol] abstol=[dict get $spec standby_tight_abstol]"] {
    if {[catch {::icary::leak::run $st $p $corner $spec $opts [file join $outdir $tag]} t opt]} {
      # a pair not held, a restart, an output against the logic: no figure
      if {[lindex [dict get $opt -errorcode] 0] eq "ICARY" && [lindex [dict get $opt -errorcode] 2] in {LOOP RESTART LOGIC}} {
        finish $out [concat $head [list "corner $corner" "error $t"]] 0
      }
      return -options $opt $t
    }
    set f [file join $outdir tables-$tag.txt]
    ::icary::writefile $f $t
    lappend files $f
  }
  _standby_result {*}$files $out $head
}
# a damaged tables copy through the same result: TABLES TIGHT OUT
proc ::blk::standby_solve {tfile tight out} {
  _standby_result $tfile $tight $out [list "method cells (tables as given)"]
}
# full method: EXT TOP CORNER OUTDIR OUT DESIGN
proc ::blk::standby_full {ext top corner outdir out design} {
  set ::env(OMP_NUM_THREADS) 1
  set spec [_spec]
  lassign [::icary::standby::corner $corner] model temp vdd
  set p [::icary::standby::prepare $ext $top $vdd]
  set n [::icary::standby::devices [dict get $p text] $top]
  set max [dict get $spec standby_full_max_devices]
  set head [list "method full (tcl/icary/standby.tcl)" "corner $corner" "vdd_V $vdd" "devices $n"]
  if {$n > $max} {
    finish $out [concat $head [list "run no ($n devices > $max, spec/signoff.tcl block standby_full_max_devices)"]] 1
  }
  set r [::icary::standby::full $p $corner $spec [kv $design] [file normalize $outdir]]
  set L [concat $head [list "run yes" "headers [dict get $p headers]" "loops_held [expr {[llength [dict get $p loops]] / 6}]" \
      "loops_held_in_subcircuits [dict get $p subloops]" "steps_divided_by [dict get $r factor]" \
      "restarts [dict get $r restarts]"]]
  foreach {k v} [dict get $r lines] { lappend L "$k $v" }
  lappend L "ms [dict get $r ms]"
  finish $out $L [dict get $r ok]
}
# the two methods compared: CELLS FULL OUT
proc ::blk::standby_xcheck {cells full out} {
  set a [kv $cells]; set b [kv $full]
  foreach {d f} [list $a $cells $b $full] {
    if {![dict exists $d method]} { die "standby-xcheck: $f is no standby result (no method line)" }
  }
  if {[dict exists $b run] && [string match no* [lindex [dict get $b run] 0]]} {
    finish $out [list "cells $cells" "full $full" "xcheck not run: full [lindex [dict get $b run] 0]"] 1
  }
  set fa [dict create]; set fb [dict create]
  foreach {k key} {i_on i_kapwr_on_A i_off i_kapwr_off_A v_off v_vpwr_off_V} {
    dict set fa $k [one $a $key]; dict set fb $k [one $b $key]
  }
  set r [::icary::standby::agree $fa $fb [_spec]]
  set L [list "cells $cells" "full $full"]
  foreach {k v} [dict get $r lines] { lappend L "$k $v" }
  foreach w [dict get $r why] { lappend L "reason $w" }
  finish $out $L [dict get $r ok]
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

# reports/block-standby.txt: PIECES are corner=file pairs (the cell
# tables' result; the full run's and the cross-check's beside it in the
# same folder, full-<corner>.txt and xcheck-<corner>.txt)
proc ::blk::report_standby {out paper args} {
  set L {}
  lappend L "# ICARY block standby: KAPWR supply current with the headers on and off"
  lappend L "# by the cell tables (tcl/icary/leak.tcl: each cell type's currents against the rail"
  lappend L "# voltage in the states the static inputs put it in, from the LVS extraction, summed,"
  lappend L "# the rail solved), beside ngspice on the whole extracted block (tcl/icary/standby.tcl),"
  lappend L "# sky130 device models, .option gmin=1e-15, inputs static; spread: the same figure at the"
  lappend L "# spec's tight tolerances; written by scripts/block_check.tcl report-standby (make block)"
  lappend L ""
  lappend L [format "%-22s %6s %5s %11s %11s %8s %9s %8s %11s %9s %7s" corner temp_C vdd_V I_on_A I_off_A reduct_% V_off_V spread_% full_I_off full_V_off xcheck]
  foreach a $args {
    lassign [split $a =] c f
    set d [kv $f]
    lassign [::icary::standby::corner [expr {[dict exists $d corner] ? [one $d corner] : "tt_025C_1v80"}]] - temp -
    set fu [file join [file dirname $f] full-$c.txt]
    set xc [file join [file dirname $f] xcheck-$c.txt]
    set fd [expr {[file exists $fu] ? [kv $fu] : {}}]
    set xd [expr {[file exists $xc] ? [kv $xc] : {}}]
    lappend L [format "%-22s %6s %5s %11s %11s %8s %9s %8s %11s %9s %7s" $c $temp [one $d vdd_V] \
        [one $d i_kapwr_on_A] [one $d i_kapwr_off_A] [one $d reduction_pct] [one $d v_vpwr_off_V] [one $d spread_i_off_pct] \
        [one $fd i_kapwr_off_A] [one $fd v_vpwr_off_V] [one $xd verdict]]
    lappend L "  -> [one $d verdict]"
  }
  set d [kv [lindex [split [lindex $args 0] =] 1]]
  lappend L "" "static input pattern: [dict get $d inputs]"
  lappend L "devices: [one $d devices]; instances: [one $d instances]; cell types: [one $d cell_types]; headers: [one $d headers]; antenna diodes: [one $d antenna_diodes]"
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
         mutate-gds mutate_gds stats stats sta sta standby standby standby-solve standby_solve standby-full standby_full
         standby-xcheck standby_xcheck report report report-standby report_standby gate gate}
if {![dict exists $map $cmd]} { ::blk::die "unknown command \"$cmd\"; one of: [dict keys $map]" }
if {[catch {::blk::[dict get $map $cmd] {*}$args} msg opts]} {
  if {[string match "wrong # args*" $msg]} { ::blk::die "$cmd: $msg" }
  puts stderr [dict get $opts -errorinfo]
  ::blk::die "$cmd: $msg"
}
