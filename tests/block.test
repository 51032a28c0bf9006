# block.test -- the routed ICARY block (block/, mk/block.mk): c432 in a
# header-gated domain on sky130hs rows.  Each check is shown on the block and
# on a damaged copy it must reject (written by the same checker with
# -expect fail; see scripts/block_check.tcl).
# Run: tclsh tests/block.test   (brings the block reports up to date first:
# one ORFS run, about 2 min on 2 cores, when the block is out of date)
source [file join [file dirname [file normalize [info script]]] lib testlib.tcl]

namespace eval ::bt {
  variable BB [file join $::t::B block]
  variable lib sky130_icary_sc_hsr
}
# make the block results.  Until the Makefile includes mk/block.mk, the block
# is built only on request (ICARY_BLOCK_TEST=1), so that `make test` of the
# other areas does not start an ORFS run; the tests are then skipped.
proc ::bt::make {} {
  set mf [::icary::readfile [file join $::t::root Makefile]]
  if {[regexp -line {^\s*-?include\s.*mk/block\.mk} $mf]} {
    ::t::need reports/block.txt reports/block-standby.txt
  } elseif {[info exists ::env(ICARY_BLOCK_TEST)] && $::env(ICARY_BLOCK_TEST)} {
    ::t::need -f Makefile -f mk/block.mk reports/block.txt reports/block-standby.txt
  } else {
    error "mk/block.mk is not included by the Makefile (set ICARY_BLOCK_TEST=1 to build the block anyway)"
  }
}
set ::bt::mf [::icary::readfile [file join $::t::root Makefile]]
set ::bt::wanted [expr {[regexp -line {^\s*-?include\s.*mk/block\.mk} $::bt::mf]
    || ([info exists ::env(ICARY_BLOCK_TEST)] && $::env(ICARY_BLOCK_TEST))}]
testConstraint wanted $::bt::wanted
set ::bt::made [expr {$::bt::wanted && ![catch {::bt::make} ::bt::why]}]
testConstraint made $::bt::made
if {$::bt::wanted && !$::bt::made} { puts "block.test: making the block reports failed: $::bt::why" }

# a failed build is a failure, not a skip
test block-0.0 {the block reports were made (ORFS run and every check wrote its result)} -constraints wanted -body {
  set ::bt::made
} -result 1

# every "key value" line of a result file, repeated keys kept in order
proc ::bt::kv {name} {
  variable BB
  set d [dict create]
  foreach l [split [string trimright [::icary::readfile [file join $BB $name]] \n] \n] {
    if {[regexp {^(\S+) ?(.*)$} $l -> k v]} { dict lappend d $k $v }
  }
  return $d
}
proc ::bt::get {name key} { lindex [dict get [kv $name] $key] 0 }
namespace path ::bt

# ---- the flow ran on the ICARY views and within the budget
test block-0.1 {ORFS ran to 6_final.gds within 10 minutes on 2 cores} -constraints made -body {
  set d [kv orfs-run.txt]
  list [lindex [dict get $d cores] 0] [expr {[lindex [dict get $d orfs_wall_s] 0] < 600}]
} -result {2 1}

# ---- layers: routing on met1..met5 drawing (the .lyt fix)
test block-1.1 {6_final.gds has routing shapes on 68/20..72/20} -constraints made -body {
  set d [kv layers.txt]
  list [lmap k {met1 met2 met3 met4 met5} { expr {[lindex [dict get $d $k] 0 1] > 0} }] [get layers.txt verdict]
} -result {{1 1 1 1 1} pass}
test block-1.2 {fault: merged with the kit's .lyt keys, the routing is off 68/20..72/20 and the check fails} -constraints made -body {
  set d [kv mut-layers.txt]
  list [lmap k {met1 met2 met3 met4 met5} { lindex [dict get $d $k] 0 1 }] [get mut-layers.txt verdict]
} -result {{0 0 0 0 0} fail}

# ---- DRC of the merged GDS
test block-2.1 {KLayout sky130A_mr.drc (feol, beol, offgrid): 0 items} -constraints made -body {
  list [get drc-klayout.txt total] [get drc-klayout.txt verdict]
} -result {0 pass}
test block-2.2 {Magic drc(full): 0 errors} -constraints made -body {
  list [get drc-magic.txt total] [get drc-magic.txt verdict]
} -result {0 pass}

# rule -> count of a DRC result file
proc ::bt::rules {name} {
  set r [dict create]
  set d [kv $name]
  if {[dict exists $d rule]} {
    foreach x [dict get $d rule] { dict set r [join [lrange $x 0 end-1]] [lindex $x end] }
  }
  return $r
}
# the rules whose count the fault raised, with the increase
proc ::bt::added {good bad} {
  set g [rules $good]; set b [rules $bad]; set out {}
  dict for {k n} $b {
    set n0 [expr {[dict exists $g $k] ? [dict get $g $k] : 0}]
    if {$n > $n0} { lappend out $k [expr {$n - $n0}] }
  }
  return $out
}
test block-2.3 {fault: two met1 squares 0.10 um apart -- KLayout adds one m1.2 item and nothing else} -constraints made -body {
  list [::bt::added drc-klayout.txt mut-drc-klayout.txt] [get mut-drc-klayout.txt verdict]
} -result {{m1.2 1} fail}
test block-2.4 {fault: the same -- Magic adds metal1 spacing errors only} -constraints made -body {
  set a [::bt::added drc-magic.txt mut-drc-magic.txt]
  list [expr {[llength $a] > 0}] [lsort -unique [lmap {k n} $a { regexp -inline {\(met1\.\d+\w*\)} $k }]] [get mut-drc-magic.txt verdict]
} -result {1 (met1.2) fail}

# ---- LVS: Magic extraction of the merged GDS vs the powered netlist
test block-3.1 {netgen: circuits match uniquely, equal device and net counts} -constraints made -body {
  set d [kv lvs.txt]
  lassign [lindex [dict get $d devices] 0] d1 d2
  lassign [lindex [dict get $d nets] 0] n1 n2
  list [lindex [dict get $d final] 0] [expr {$d1 == $d2 && $d1 > 100}] [expr {$n1 == $n2}] [get lvs.txt verdict]
} -result {{Circuits match uniquely.} 1 1 pass}
test block-3.2 {fault: the always-on buffer's A and X nets swapped -- LVS fails} -constraints made -body {
  list [get mut-lvs-swap.txt verdict] [string match "*swapped*" [::icary::readfile [file join $::bt::BB mut-swap.pwr.what]]]
} -result {fail 1}
test block-3.3 {fault: a header on the clamp's control net -- LVS fails} -constraints made -body {
  get mut-lvs-hdr.txt verdict
} -result fail

# ---- what the block is made of
test block-4.1 {every ICARY cell is used; no kit tap; one header per row; taps in every row} -constraints made -body {
  set d [kv stats.txt]
  set n [dict create]
  foreach m [dict get $d master] { dict set n [lindex $m 0] [lindex $m 1] }
  set rows [get stats.txt rows]
  set missing {}
  foreach c {tapkapwrvgnd_1 hvthdr_4 hvthdr_8 hvthdr_16 bufkapwr_2 bufkapwr_4 bufkapwr_8 iso0n_1 iso1p_1 tiehi_1 tielo_1} {
    if {![dict exists $n ${::bt::lib}__$c]} { lappend missing $c }
  }
  set hdr 0
  foreach c {hvthdr_4 hvthdr_8 hvthdr_16} { if {[dict exists $n ${::bt::lib}__$c]} { incr hdr [dict get $n ${::bt::lib}__$c] } }
  set taps [expr {[dict exists $n ${::bt::lib}__tapkapwrvgnd_1] ? [dict get $n ${::bt::lib}__tapkapwrvgnd_1] : 0}]
  list $missing [dict exists $n sky130_fd_sc_hs__tapvpwrvgnd_1] [expr {$hdr == $rows}] [expr {$taps >= $rows && $taps % $rows == 0}]
} -result {{} 0 1 1}
test block-4.2 {control nets are dont_touch and drive the headers} -constraints made -body {
  set d [kv stats.txt]
  set r {}
  foreach l [dict get $d net] {
    if {[lindex $l 0] eq "sleep_hdr"} { lappend r [lindex $l 1] [lindex $l 3] }
  }
  list [expr {[lindex $r 0] == [get stats.txt rows] + 1}] [lindex $r 1]
} -result {1 dont_touch=1}

# ---- timing
test block-5.1 {OpenSTA at tt with our Liberty and the hs Liberty: no setup or hold violation} -constraints made -body {
  list [expr {[get sta.txt wns_ns] >= 0}] [expr {[get sta.txt hold_wns_ns] >= 0}] [get sta.txt verdict]
} -result {1 1 pass}
test block-5.1b {the SDC's max_transition, max_capacitance and max_fanout hold on every net (spec/signoff.tcl block)} -constraints made -body {
  get sta.txt limit_violations
} -result {slew 0 cap 0 fanout 0}
test block-5.2 {fault: the same block against a 0.5 ns clock -- negative slack, check fails} -constraints made -body {
  list [expr {[get mut-sta.txt wns_ns] < 0}] [get mut-sta.txt verdict]
} -result {1 fail}

# ---- standby
foreach c {tt_025C_1v80 ss_100C_1v60} {
  test block-6.$c "standby at $c: headers off cut the KAPWR current >10x, rail floats low" -constraints made -body {
    set f standby-$c.txt
    list [expr {[get $f i_kapwr_off_A] * 10 < [get $f i_kapwr_on_A]}] \
         [expr {[get $f v_vpwr_off_V] < 0.5 * [get $f vdd_V]}] [get $f verdict]
  } -result {1 1 pass}
}
test block-6.3 {fault: headers held on in the "off" run -- no reduction, check fails} -constraints made -body {
  list [expr {abs([get mut-standby.txt reduction_pct]) < 1}] [get mut-standby.txt verdict]
} -result {1 fail}

# ---- committed reports
test block-7.1 {reports/block.txt and reports/block-standby.txt are written} -constraints made -body {
  set a [::icary::readfile [file join $::t::root reports block.txt]]
  set b [::icary::readfile [file join $::t::root reports block-standby.txt]]
  list [regexp {Circuits match uniquely} $a] [regexp {wns} $a] [regexp {C432} $b] [regexp {tt_025C_1v80} $b]
} -result {1 1 1 1}

::t::finish
