# block.test -- the routed domains of make domain (block/, mk/domain.mk):
# c432 (the block), addcmp32 and gcd (with our retention flip-flops) in
# header-gated domains on sky130hs rows.
# Each check is shown on each design and on a damaged copy it must reject
# (written by the same checker with -expect fail; see
# scripts/block_check.tcl).
# Run: tclsh tests/block.test   (brings the domains up to date first: two
# ORFS runs, a few minutes on 2 cores, when they are out of date)
source [file join [file dirname [file normalize [info script]]] lib testlib.tcl]
if {[info commands ::icary::spec::signoff] eq ""} { source [file join $::t::root tcl icary spec.tcl] }

namespace eval ::bt {
  variable lib sky130_icary_sc_hsr
  # the designs make test routes through make domain (mk/domain.mk)
  variable designs {}
  regexp -line {^DOMAIN_DESIGNS\s*:=\s*(.*)$} [::icary::readfile [file join $::t::root mk domain.mk]] -> designs
  variable BB [file join $::t::B domain Circuit432]
}
set ::bt::made [expr {![catch {::t::need reports/block.txt reports/block-standby.txt \
    {*}[lmap d $::bt::designs {string cat reports/domain- $d .txt}]} ::bt::why]}]
testConstraint made $::bt::made
if {!$::bt::made} { puts "block.test: making the domain reports failed: $::bt::why" }

# a failed build is a failure, not a skip
test block-0.0 {the domains were made (ORFS runs and every check wrote its result)} -body {
  set ::bt::made
} -result 1

# every "key value" line of a result file, repeated keys kept in order
# (NAME under the c432 block's folder, or DESIGN/NAME under build/domain)
proc ::bt::kv {name} {
  variable BB
  set f [expr {[string first / $name] > 0 ? [file join $::t::B domain $name] : [file join $BB $name]}]
  ::icary::kvread $f
}
proc ::bt::get {name key} { lindex [dict get [kv $name] $key] 0 }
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

namespace path ::bt

# ---- the flow ran on the ICARY views and within the budget
foreach d $::bt::designs {
  # (its wall time is a figure of the run, not a gate: nothing that gates
  # CI is limited in seconds; the CI budget is the unmet list's ci_limit)
  test block-0.1.$d "$d: ORFS ran to 6_final.gds on 2 cores and recorded its wall time" -constraints made -body {
    set r [kv $d/orfs-run.txt]
    list [lindex [dict get $r cores] 0] [string is double -strict [lindex [dict get $r orfs_wall_s] 0]]
  } -result {2 1}

  # ---- layers: routing on met1..met5 drawing (the .lyt fix)
  test block-1.1.$d "$d: 6_final.gds has routing shapes on 68/20..72/20" -constraints made -body {
    set r [kv $d/layers.txt]
    list [lmap k {met1 met2 met3 met4 met5} { expr {[lindex [dict get $r $k] 0 1] > 0} }] [get $d/layers.txt verdict]
  } -result {{1 1 1 1 1} pass}
  test block-1.2.$d "$d: fault: merged with the kit's .lyt keys, the routing is off 68/20..72/20 and the check fails" -constraints made -body {
    set r [kv $d/mut-layers.txt]
    list [lmap k {met1 met2 met3 met4 met5} { lindex [dict get $r $k] 0 1 }] [get $d/mut-layers.txt verdict]
  } -result {{0 0 0 0 0} fail}

  # ---- DRC of the merged GDS
  test block-2.1.$d "$d: KLayout sky130A_mr.drc (feol, beol, offgrid): 0 items" -constraints made -body {
    list [get $d/drc-klayout.txt total] [get $d/drc-klayout.txt verdict]
  } -result {0 pass}
  test block-2.2.$d "$d: Magic drc(full): 0 errors" -constraints made -body {
    list [get $d/drc-magic.txt total] [get $d/drc-magic.txt verdict]
  } -result {0 pass}
  test block-2.3.$d "$d: fault: two met1 squares 0.10 um apart -- KLayout adds one m1.2 item and nothing else" -constraints made -body {
    list [::bt::added $d/drc-klayout.txt $d/mut-drc-klayout.txt] [get $d/mut-drc-klayout.txt verdict]
  } -result {{m1.2 1} fail}
  test block-2.4.$d "$d: fault: the same -- Magic adds metal1 spacing errors only" -constraints made -body {
    set a [::bt::added $d/drc-magic.txt $d/mut-drc-magic.txt]
    list [expr {[llength $a] > 0}] [lsort -unique [lmap {k n} $a { regexp -inline {\(met1\.\d+\w*\)} $k }]] [get $d/mut-drc-magic.txt verdict]
  } -result {1 (met1.2) fail}

  # ---- LVS: Magic extraction of the merged GDS vs the powered netlist
  test block-3.1.$d "$d: netgen: circuits match uniquely, equal device and net counts, every routed cell a device" -constraints made -body {
    set r [kv $d/lvs.txt]
    lassign [lindex [dict get $r devices] 0] d1 d2
    lassign [lindex [dict get $r nets] 0] n1 n2
    list [lindex [dict get $r final] 0] [expr {$d1 == $d2 && $d1 == [get $d/summary.txt routed_cells]}] [expr {$n1 == $n2}] [get $d/lvs.txt verdict]
  } -result {{Circuits match uniquely.} 1 1 pass}
  test block-3.2.$d "$d: fault: the header driver's A and X nets swapped -- LVS fails" -constraints made -body {
    list [get $d/mut-lvs-swap.txt verdict] [string match "*swapped*" [::icary::readfile [file join $::t::B domain $d mut-swap.pwr.what]]]
  } -result {fail 1}
  test block-3.3.$d "$d: fault: a header on a clamp's control net -- LVS fails" -constraints made -body {
    list [get $d/mut-lvs-hdr.txt verdict] [string match "u_hdr_00: .SLEEP(*) -> .SLEEP(*) (the control net of u_iso*" [::icary::readfile [file join $::t::B domain $d mut-hdr.pwr.what]]]
  } -result {fail 1}

  # ---- what the domain is made of: the sizing's cells, all routed
  test block-4.1.$d "$d: no kit tap, the taps the plan counts (one a column a row, two a row of the banks' band), and the headers, clamps and buffers the sizing chose" -constraints made -body {
    set r [kv $d/stats.txt]
    set n [dict create]
    foreach m [dict get $r master] { dict set n [lindex $m 0] [lindex $m 1] }
    set z [kv $d/sizing.txt]
    set cnt {{pat} { upvar n n; set k 0; dict for {m v} $n { if {[string match $pat $m]} { incr k $v } }; return $k }}
    set rows [get $d/stats.txt rows]
    set taps [apply $cnt ${::bt::lib}__tap*]
    list [dict exists $n sky130_fd_sc_hs__tapvpwrvgnd_1] [expr {$taps == [lindex [dict get $z taps] 0] && $taps >= $rows}] \
        [expr {[apply $cnt ${::bt::lib}__hvthdr_*] == [lindex [dict get $z headers] 0]}] \
        [expr {[apply $cnt ${::bt::lib}__iso*] == [lindex [dict get $z isolation_cells] 0 0]}] \
        [expr {[apply $cnt ${::bt::lib}__bufkapwr_*] == [lindex [dict get $z always_on_buffers] 0]}]
  } -result {0 1 1 1 1}
  test block-4.2.$d "$d: the header control net drives every header, and no control net reaches a kit cell but an antenna diode (no kit buffer on the virtual VPWR)" -constraints made -body {
    set r [kv $d/stats.txt]
    set hdr [lindex [dict get [kv $d/sizing.txt] headers] 0]
    set ok 1; set found 0
    foreach l [dict get $r net] {
      if {[lindex $l 0] in {KAPWR VPWR VGND}} continue
      if {[lindex $l 3] ne "kit_cells=0"} { set ok 0 }
      regexp {^diodes=(\d+)$} [lindex $l 4] -> nd
      if {[lindex $l 0] eq "sleep_hdr" && [lindex $l 1] == $hdr + 1 + $nd} { set found 1 }
    }
    list $ok $found
  } -result {1 1}

  # ---- timing
  test block-5.1.$d "$d: OpenSTA at tt with our Liberty and the hs Liberty: no setup or hold violation" -constraints made -body {
    list [expr {[get $d/sta.txt wns_ns] >= 0}] [expr {[get $d/sta.txt hold_wns_ns] >= 0}] [get $d/sta.txt verdict]
  } -result {1 1 pass}
  test block-5.1b.$d "$d: the SDC's max_transition, max_capacitance and max_fanout hold on every net (spec/signoff.tcl block)" -constraints made -body {
    get $d/sta.txt limit_violations
  } -result {slew 0 cap 0 fanout 0}
  test block-5.2.$d "$d: fault: the same domain against a tenth of its period -- negative slack, check fails" -constraints made -body {
    list [expr {[get $d/mut-sta.txt wns_ns] < 0}] [expr {abs([get $d/mut-sta.txt period_ns] * 10 - [get $d/sta.txt period_ns]) < 1e-6}] [get $d/mut-sta.txt verdict]
  } -result {1 1 fail}

  # ---- standby (issue 49): the cell tables, the full run, the two compared
  foreach c {tt_025C_1v80 ss_100C_1v60} {
    test block-6.$c.$d "$d: standby at $c: headers off cut the KAPWR current >10x, rail floats low" -constraints made -body {
      set f $d/standby-$c.txt
      list [lindex [get $f method] 0] [expr {[get $f i_kapwr_off_A] * 10 < [get $f i_kapwr_on_A]}] \
           [expr {[get $f v_vpwr_off_V] < 0.5 * [get $f vdd_V]}] [get $f verdict]
    } -result {cells 1 1 pass}
    test block-6.$c.$d.full "$d: standby at $c by the full run: run, every pair held, limits met" -constraints made -body {
      set f $d/full-$c.txt
      list [lindex [get $f method] 0] [get $f run] [dict exists [kv $f] error] [expr {[get $f i_kapwr_off_A] * 10 < [get $f i_kapwr_on_A]}] [get $f verdict]
    } -result {full yes 0 1 pass}
    test block-6.$c.$d.xcheck "$d: standby at $c: the two methods agree within the spec's tolerances" -constraints made -body {
      set f $d/xcheck-$c.txt
      set s [::icary::spec::signoff]
      set x [dict get $s block standby_xcheck_i_rel]
      list [expr {max([get $f i_off_ratio], 1.0 / [get $f i_off_ratio]) <= 1 + $x}] \
           [expr {abs([get $f v_off_diff_V]) <= [dict get $s block standby_xcheck_v_abs]}] [get $f verdict]
    } -result {1 1 pass}
  }
  test block-6.3.$d "$d: fault: headers held on in the \"off\" run -- the rail never floats below half VDD, check fails" -constraints made -body {
    set f $d/mut-standby.txt
    list [get $f v_vpwr_off_V] [get $f reduction_pct] [string match "no floating level in 0.00..* V (rail current -* .. -* A)" [get $f off_note]] [get $f verdict]
  } -result {none none 1 fail}
  test block-6.4.$d "$d: fault: the largest part of the off current doubled in the tables -- the cross-check fails" -constraints made -body {
    set f $d/mut-xcheck.txt
    list [expr {[get $f i_off_ratio] > 1.0 + [dict get [::icary::spec::signoff] block standby_xcheck_i_rel]}] [get $f verdict]
  } -result {1 fail}
  if {[lsearch -exact {gcd retacc regmix} $d] >= 0} {
    test block-6.5.$d "$d: fault: a storage pair on one node -- both methods fail naming the flip-flop, no figure" -constraints made -body {
      set a [kv $d/mut-loop.txt]; set b [kv $d/mut-loop-full.txt]
      set inst [lindex [regexp -inline {^(\S+) } [::icary::readfile [file join $::t::B domain $d mut-loopshort.what]]] 1]
      list [string match "*$inst*storage pair*metastable*" [lindex [dict get $a error] 0]] \
           [string match "*$inst*storage pair*metastable*" [lindex [dict get $b error] 0]] \
           [dict exists $a i_kapwr_off_A] [lindex [dict get $b i_kapwr_on_A] 0] [lindex [dict get $a verdict] 0] [lindex [dict get $b verdict] 0]
    } -result {1 1 0 none fail fail}
  }
}

# ---- committed reports
test block-7.1 {reports/block.txt and reports/block-standby.txt are written} -constraints made -body {
  set a [::icary::readfile [file join $::t::root reports block.txt]]
  set b [::icary::readfile [file join $::t::root reports block-standby.txt]]
  list [regexp {Circuits match uniquely} $a] [regexp {wns} $a] [regexp {headers sized} $a] [regexp {C432} $b] [regexp {tt_025C_1v80} $b]
} -result {1 1 1 1 1}

# ---- each check that cannot read its input fails: a file missing or
# garbled is an error (exit 1, no result file), never a pass (issue 47)
namespace eval ::bt {
  variable gtmp [file join $::t::B tmp blockgates]
  file delete -force $gtmp
  file mkdir $gtmp
  ::icary::writefile [file join $gtmp junk.txt] "this is no netlist\n"
  proc gate {args} {
    variable gtmp
    set out [file join $gtmp out.txt]
    file delete -force $out
    set rc [catch {exec tclsh [file join $::t::root scripts block_check.tcl] {*}[string map [list @OUT@ $out] $args] 2>@1} m]
    return [list $rc [file exists $out]]
  }
}
test block-8.1 {kitflops, figures, sta: a missing input and a garbled one each exit 1 and leave no result} -body {
  set j [file join $::bt::gtmp junk.txt]; set none [file join $::bt::gtmp none.v]
  set lib [file join $::t::root lib sky130_icary_sc_hsr__tt_025C_1v80.lib]
  list [::bt::gate kitflops $none @OUT@] [::bt::gate kitflops $j @OUT@] \
       [::bt::gate figures $none $j $j top @OUT@ $lib] [::bt::gate figures $j $j $j top @OUT@ $lib] \
       [::bt::gate sta $none $j $j $lib top @OUT@] [::bt::gate sta $j $j $j $lib top @OUT@]
} -result {{1 0} {1 0} {1 0} {1 0} {1 0} {1 0}}
test block-8.2 {lvs and the standby commands: a missing input and a garbled one each exit 1 and leave no result} -body {
  set j [file join $::bt::gtmp junk.txt]; set none [file join $::bt::gtmp none.spice]
  set d [file join $::bt::gtmp design.txt]
  ::icary::writefile $d "port input a 0 0\n"
  list [::bt::gate lvs $none $j $j top @OUT@] \
       [::bt::gate standby $none top_domain tt_025C_1v80 [file join $::bt::gtmp sb] @OUT@ $d] \
       [::bt::gate standby $j top_domain tt_025C_1v80 [file join $::bt::gtmp sb] @OUT@ $d] \
       [::bt::gate standby-full $none top_domain tt_025C_1v80 [file join $::bt::gtmp sbf] @OUT@ $d] \
       [::bt::gate standby-full $j top_domain tt_025C_1v80 [file join $::bt::gtmp sbf] @OUT@ $d] \
       [::bt::gate standby-solve $none $none @OUT@] [::bt::gate standby-solve $j $j @OUT@] \
       [::bt::gate standby-xcheck $none $none @OUT@] [::bt::gate standby-xcheck $j $j @OUT@]
} -result {{1 0} {1 0} {1 0} {1 0} {1 0} {1 0} {1 0} {1 0} {1 0}}

# ---- the two standby corners of one design run at once give the figures
# of each run alone (issue 47: tt's and ss's runs had shared one deck).
# c432's extraction, the folders make gives them (one per corner,
# mk/domain.mk), each corner first alone, then both at once, two rounds.
namespace eval ::bt {
  variable sbtmp [file join $::t::B tmp standby-race]
  # start one standby run; a pipe, so both of a round run together
  proc sbstart {corner dir} {
    variable BB
    set out [file join $dir $corner.txt]
    file delete -force $out
    set ch [open |[list tclsh [file join $::t::root scripts block_check.tcl] standby \
        [file join $BB ext.spice] Circuit432_domain $corner \
        [file join [file normalize $dir] standby-$corner] $out [file join $BB design.txt] 2>@1] r]
    return [list $ch $out]
  }
  # wait for it (close waits and raises on a non-zero exit); its figures
  proc sbwait {run} {
    lassign $run ch out
    read $ch
    if {[catch {close $ch} m]} { return [list error $m] }
    set d [::icary::kvread $out]
    lmap k {i_kapwr_on_A i_kapwr_off_A v_vpwr_off_V reduction_pct verdict} { lindex [dict get $d $k] 0 }
  }
}
test block-9.1 {c432 standby: tt and ss run at once, two rounds, each equal to that corner's run alone} -constraints made -body {
  file delete -force $::bt::sbtmp
  set alone {}
  foreach c {tt_025C_1v80 ss_100C_1v60} {
    set dir [file join $::bt::sbtmp alone]; file mkdir $dir
    dict set alone $c [::bt::sbwait [::bt::sbstart $c $dir]]
  }
  set bad {}
  foreach round {1 2} {
    set dir [file join $::bt::sbtmp round$round]; file mkdir $dir
    set runs [lmap c {tt_025C_1v80 ss_100C_1v60} { ::bt::sbstart $c $dir }]
    foreach c {tt_025C_1v80 ss_100C_1v60} r $runs {
      set got [::bt::sbwait $r]
      if {$got ne [dict get $alone $c]} { lappend bad "round $round $c: $got, alone [dict get $alone $c]" }
    }
  }
  # the two corners differ (else the comparison could not see one run
  # taking the other's deck), and each passes
  list $bad [expr {[lindex [dict get $alone tt_025C_1v80] 1] ne [lindex [dict get $alone ss_100C_1v60] 1]}] \
      [lindex [dict get $alone tt_025C_1v80] end] [lindex [dict get $alone ss_100C_1v60] end]
} -result {{} 1 pass pass}

::t::finish
