# leak.test -- the standby sign-off's two methods (tcl/icary/standby.tcl,
# tcl/icary/leak.tcl, issue 49): the judges at their limits, the analysis
# of a made-up domain (tests/fixtures/standby/), the tables against an
# independent transistor-level run of single cells at three rail levels,
# and the tables of c432's kit cells the same way.
# Run: tclsh tests/leak.test
source [file join [file dirname [file normalize [info script]]] lib testlib.tcl]
foreach f {glsim.tcl spec.tcl standby.tcl leak.tcl} { source [file join $::t::root tcl icary $f] }

namespace eval ::lk {
  variable F [file join $::t::root tests fixtures standby]
  variable tmp [file join $::t::B tmp leak]
  file delete -force $tmp
  file mkdir $tmp
  variable spec [dict get [::icary::spec::signoff] block]
  # the spec with one value changed
  proc spec {args} { variable spec; set s $spec; foreach {k v} $args { dict set s $k $v }; return $s }
  proc err {script} { if {[catch {uplevel 1 $script} m]} { return $m }; return "no error" }
}

# ---- a storage pair held (spec standby_loop_min_frac of KAPWR apart)
test leak-1.1 {loopstate: apart by exactly the fraction is held, just less is not, either side} -body {
  set v 1.8; set f 0.8
  set at [expr {$f * $v}]; set in [expr {$f * $v * (1 - 1e-9)}]
  list [::icary::standby::loopstate $at 0.0 $v $f] [string match "near*" [::icary::standby::loopstate $in 0.0 $v $f]] \
       [string match "flipped*" [::icary::standby::loopstate 0.0 $at $v $f]] [string match "near*" [::icary::standby::loopstate 0.0 $in $v $f]] \
       [string match "near*" [::icary::standby::loopstate 0.785 0.785 $v $f]]
} -result {{} 1 1 1 1}
test leak-1.2 {heldall names the first pair not held and its flip-flop; a missing vector is an error} -body {
  set d [dict create v(a) {1.8 1.8} v(b) {0 0} v(c) {1.8 0.9} v(e) {0 0.9}]
  set ln [list a {X1 qs} b {X1 qbs} c {X2 qs} e {X2 qbs}]
  list [::icary::standby::heldall $d $ln 0 1.8 0.8] [string match "retention flip-flop X2: storage pair near*" [::icary::standby::heldall $d $ln 1 1.8 0.8]] \
       [string match "*no vector v(z)*X9*" [::lk::err { ::icary::standby::heldall $d [list z {X9 qs} b {X9 qbs}] 0 1.8 0.8 }]]
} -result {{} 1 1}

# ---- the first crossing of a current column, either way
test leak-2.1 {crossing: rising, falling, none, on a point; the first of two} -body {
  list [::icary::standby::crossing {-2 -1 1 2} 1] [::icary::standby::crossing {2 1 -1} -1] [::icary::standby::crossing {-2 -1} 1] \
       [::icary::standby::crossing {-1 0 1} 1] [::icary::standby::crossing {-1 1 -1 3} 1] [::icary::standby::crossing {1 2} 1]
} -result {{1 0.5} {1 0.5} {} {0 1.0} {0 0.5} {}}
test leak-2.2 {at interpolates between the two points} -body {
  list [::icary::standby::at {0 0.02 0.04} 1 0.25] [::icary::standby::at {5 1} 0 0.5]
} -result {0.025 3.0}

# ---- the cross-check: each term just inside and just past, each way
namespace eval ::lk {
  proc agree {a b} { variable spec; dict get [::icary::standby::agree $a $b $spec] ok }
  variable base {i_on 1e-7 i_off 1e-10 v_off 0.2}
}
test leak-3.1 {agree: each current within 1 + standby_xcheck_i_rel of the other passes, just past fails, in both orders} -body {
  set x [dict get $::lk::spec standby_xcheck_i_rel]
  set r {}
  foreach k {i_on i_off} {
    foreach m [list [expr {(1 + $x) * (1 - 1e-9)}] [expr {(1 + $x) * (1 + 1e-9)}]] {
      set a $::lk::base; dict set a $k [expr {[dict get $a $k] * $m}]
      lappend r [::lk::agree $a $::lk::base] [::lk::agree $::lk::base $a]
    }
  }
  set r
} -result {1 1 0 0 1 1 0 0}
test leak-3.2 {agree: the rails within standby_xcheck_v_abs pass, just past fails, either sign} -body {
  set dv [dict get $::lk::spec standby_xcheck_v_abs]
  set r {}
  foreach d [list [expr {$dv * 0.999}] [expr {$dv * 1.001}]] {
    set a $::lk::base; dict set a v_off [expr {0.2 + $d}]
    set b $::lk::base; dict set b v_off [expr {0.2 - $d}]
    lappend r [::lk::agree $a $::lk::base] [::lk::agree $b $::lk::base]
  }
  set r
} -result {1 1 0 0}
test leak-3.3 {agree: one term off while the rest agree fails and says which; a missing figure fails} -body {
  set a $::lk::base; dict set a i_on 2e-7
  set r [::icary::standby::agree $a $::lk::base $::lk::spec]
  set b $::lk::base; dict set b v_off none
  list [dict get $r ok] [llength [dict get $r why]] [string match "i_on ratio 2.0000*" [lindex [dict get $r why] 0]] [::lk::agree $b $::lk::base]
} -result {0 1 1 0}

# ---- the standby limits, each term just inside and just past
namespace eval ::lk {
  proc verdict {args} {
    variable spec
    set f [dict merge {i_on 1e-7 v_on 1.79 i_off 1e-9 v_off 0.3} $args]
    dict get [::icary::standby::verdict $f $spec 1.8 ""] ok
  }
}
test leak-4.1 {verdict: off current below on / standby_min_ratio, rail below standby_off_max_frac x VDD, on rail above standby_on_min_frac x VDD} -body {
  set s $::lk::spec
  set lim_i [expr {1e-7 / [dict get $s standby_min_ratio]}]
  set lim_off [expr {[dict get $s standby_off_max_frac] * 1.8}]
  set lim_on [expr {[dict get $s standby_on_min_frac] * 1.8}]
  list [::lk::verdict] [::lk::verdict i_off [expr {$lim_i * 0.999}]] [::lk::verdict i_off [expr {$lim_i * 1.001}]] \
       [::lk::verdict v_off [expr {$lim_off - 1e-4}]] [::lk::verdict v_off [expr {$lim_off + 1e-4}]] \
       [::lk::verdict v_on [expr {$lim_on + 1e-4}]] [::lk::verdict v_on [expr {$lim_on - 1e-4}]] \
       [::lk::verdict i_off ""] [dict get [::icary::standby::verdict {i_on 1e-7 v_on 1.79 i_off 1e-9 v_off 0.3} $s 1.8 "a pair not held"] ok]
} -result {1 1 0 1 0 1 0 0 0}
test leak-4.2 {verdict: a figure shows as none, an error as its line, no figure beside an error} -body {
  set r [::icary::standby::verdict {i_on 1e-7 v_on 1.79 i_off "" v_off ""} $::lk::spec 1.8 "x"]
  list [dict get [dict get $r lines] i_kapwr_off_A] [dict get [dict get $r lines] reduction_pct] [dict get [dict get $r lines] error] [dict get [dict get $r lines] v_vpwr_on_V]
} -result {none none x 1.7900}

# ---- the static inputs
test leak-5.1 {pattern: the reset inactive at either polarity, the clock low, the controls by mode} -body {
  set tp {KAPWR VGND clk rst a b sleep sleep_b ret_b mon_clk}
  set dk [dict create port {{input clk 0 0} {input rst 0 0} {input a 0 0} {input b 0 0}} clock clk]
  set r {}
  foreach lv {1 0} {
    dict set dk reset [list "rst $lv"]
    foreach mode {on off} {
      set p [::icary::standby::pattern $dk $tp $mode]
      lappend r [dict get $p rst] [dict get $p clk] [dict get $p sleep] [dict get $p sleep_b] [dict get $p ret_b] [dict get $p mon_clk]
    }
  }
  set r
} -result {0 0 0 1 1 0 0 0 1 0 0 0 1 0 0 1 1 0 1 0 1 0 0 0}
test leak-5.2 {pattern: an input of the design that is no port of the top is an error naming it} -body {
  ::lk::err { ::icary::standby::pattern {port {{input a 1 0}}} {KAPWR VGND a[0] sleep sleep_b} on }
} -result {standby: input a[1] of the design is not a port of the top}

# ---- the netlist: diodes in um, the rail, models
test leak-6.1 {prepare: the rail is the headers' VPWR net, a diode's pm2 and pm become um2 and um, the storage pairs found} -body {
  set p [::icary::standby::prepare [file join $::lk::F mini.spice] mini_domain 1.8]
  list [dict get $p vnet] [dict get $p headers] [dict get $p diodes] [dict get $p diode_insts] [regexp {area=0.6417 perim=3.24} [dict get $p text]] [dict get $p loops]
} -result {rail 1 1 1 1 {sf_qs KAPWR Xf sf_qbs VGND Xf}}
test leak-6.2 {prepare: headers on two nets, or none, are errors} -body {
  set t [::icary::readfile [file join $::lk::F mini.spice]]
  set f [file join $::lk::tmp two.spice]
  ::icary::writefile $f [string map {"Xi1 rail VGND" "Xh2 KAPWR other sleep VGND KAPWR sky130_icary_sc_hsr__hvthdr_4\nXi1 rail VGND"} $t]
  set g [file join $::lk::tmp none.spice]
  ::icary::writefile $g [string map {"Xh KAPWR rail sleep VGND KAPWR sky130_icary_sc_hsr__hvthdr_4" ""} $t]
  list [::lk::err { ::icary::standby::prepare $f mini_domain 1.8 }] [::lk::err { ::icary::standby::prepare $g mini_domain 1.8 }]
} -result {{standby: 2 headers, VPWR nets {other rail} (expected one net)} {standby: 0 headers, VPWR nets {} (expected one net)}}
test leak-6.3 {modelcheck: the kit's diode has its model; a device kind with none is an error naming it, before ngspice} -body {
  set f [file join $::lk::tmp dev.spice]
  ::icary::writefile $f "X1 a b sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4\n"
  set lib [::icary::tools::models tt [list $f]]
  set ok [::lk::err { ::icary::standby::modelcheck $lib [list $f] }]
  ::icary::writefile $f "X1 a b sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4\nX2 a b c d sky130_fd_pr__nokit_fet w=1 l=1\n"
  list [string match "*no error*" [list $ok]] [::lk::err { ::icary::standby::modelcheck $lib [list $f] }]
} -match glob -result {1 {standby: device sky130_fd_pr__nokit_fet (1 instances) has no model in *}}

# ---- the analysis of the made-up domain
test leak-7.1 {states: levels by net and driver, the diode's and the inverter's inputs counted to the rail, the fill left out} -body {
  set p [::icary::standby::prepare [file join $::lk::F mini.spice] mini_domain 1.8]
  set st [::icary::leak::states $p [::icary::kvread [file join $::lk::F design.txt]] [list [file join $::lk::F mini.lib]]]
  set r {}
  foreach k [lsort [dict keys [dict get $st keys]]] {
    if {![string match *:off:* $k]} continue
    set d [dict get $st keys $k]
    lappend r [list $k [dict get $d n] [dict get $d att] [dict get $d outv]]
  }
  list [dict get $st empty] $r
} -result {1 {{kbuf:off:KGKG0o 1 {} {X 0}} {kdio:off:rG 1 {DIODE/R 1} {}} {kinv:off:RGKG0o 1 {} {Y 1}} {kinv:off:RGKGro 1 {A/R 1} {Y 0}} {sky130_icary_sc_hsr__hvthdr_4:off:KR1GK 1 {} {}} {sky130_icary_sc_hsr__srmini:off:KKGK0oqb 1 {} {Q 1}}}}
test leak-7.2 {states: a cell the Liberty files do not hold, with a logic input, is an error naming the instance} -body {
  set p [::icary::standby::prepare [file join $::lk::F mini.spice] mini_domain 1.8]
  set lib [file join $::lk::tmp nobuf.lib]
  ::icary::writefile $lib [regsub {cell \(kbuf\) \{[^\}]*\}[^\}]*\}[^\}]*\}} [::icary::readfile [file join $::lk::F mini.lib]] ""]
  ::lk::err { ::icary::leak::states $p [::icary::kvread [file join $::lk::F design.txt]] [list $lib] }
} -result {leak: Xb (kbuf): no Liberty file gives its function, and its port A is on the signal net n2}

# ---- tables text: every error names what is wrong
namespace eval ::lk {
  # a tables text: a header supplying a - b V from the rail (its KAPWR
  # current the same) and n loads drawing c V, on a grid of 0.02 V
  proc synth {a b c n {on 0}} {
    set L {"corner tt_025C_1v80" "vdd 1.8" "temp 25" "options" "points 46"}
    set voff {}; set von {}
    for {set j 0} {$j <= 45} {incr j} { lappend voff [expr {0.02 * $j}]; lappend von [expr {1.8 - 0.0008 * $j}] }
    lappend L "v_off $voff" "v_on $von"
    lappend L "key 1 hdr off 1 KR1GK" "i 1 K [lmap v $voff { expr {$a - $b * $v} }]" "i 1 R [lmap v $voff { expr {-($a - $b * $v)} }]"
    lappend L "key 2 load off $n RG0o" "i 2 R [lmap v $voff { expr {$c * $v} }]"
    lappend L "key 3 hdr on 1 KR0GK" "i 3 K [lmap v $von { expr {1e-3 * (1.8 - $v)} }]" "i 3 R [lmap v $von { expr {-1e-3 * (1.8 - $v)} }]"
    lappend L "key 4 load on $n RG0o" "i 4 R [lmap v $von { expr {$c * $v} }]"
    return [join $L \n]\n
  }
}
test leak-8.1 {readtables: a garbled line, a short column, an undeclared state, a state with no KAPWR or rail table are errors naming it} -body {
  set t [::lk::synth 1e-9 1e-10 1e-9 2]
  list [::lk::err { ::icary::leak::readtables "$t\nthis line\n" }] \
       [::lk::err { ::icary::leak::readtables [regsub {(i 2 R \S+) \S+} $t {\1}] }] \
       [::lk::err { ::icary::leak::readtables "$t\ni 9 K [lrepeat 46 0]\n" }] \
       [::lk::err { ::icary::leak::readtables [regsub -line {^i 1 K .*$} $t ""] }]
} -result {{leak: tables: cannot read the line "this line"} {leak: tables: state 2 (load) R has 45 points, not 46} {leak: tables: currents of undeclared state 9} {leak: tables: no KAPWR table for cell hdr (state 1)}}

# ---- solve: the rail where the currents balance, against the algebra
test leak-9.1 {solve: off, a - bV = n c V at V = a/(b + n c), the KAPWR current a - bV there; on, the rail just under VDD} -body {
  set a 1e-9; set b 1e-10; set c 2e-9; set n 3
  set f [::icary::leak::solve [::icary::leak::readtables [::lk::synth $a $b $c $n]]]
  set v [expr {$a / ($b + $n * $c)}]
  set von [expr {1e-3 * 1.8 / (1e-3 + $n * $c)}]
  list [expr {abs([dict get $f v_off] - $v) < 1e-12}] [expr {abs([dict get $f i_off] - ($a - $b * $v)) < 1e-21}] \
       [expr {abs([dict get $f v_on] - $von) < 1e-9}] [expr {abs([dict get $f i_on] - $n * $c * $von) < 1e-15}]
} -result {1 1 1 1}
test leak-9.2 {solve: more load lowers the rail and raises the current (both orders); no crossing gives no figure and a note} -body {
  set lo [::icary::leak::solve [::icary::leak::readtables [::lk::synth 1e-9 1e-10 2e-9 3]]]
  set hi [::icary::leak::solve [::icary::leak::readtables [::lk::synth 1e-9 1e-10 2e-9 6]]]
  set none [::icary::leak::solve [::icary::leak::readtables [::lk::synth 1e-6 1e-10 1e-12 1]]]
  list [expr {[dict get $hi v_off] < [dict get $lo v_off]}] [expr {[dict get $lo v_off] > [dict get $hi v_off]}] \
       [expr {[dict get $hi i_off] > [dict get $lo i_off]}] [dict get $none v_off] [string match "no floating level in 0.00..0.90 V*" [dict get $none note]]
} -result {1 1 1 {} 1}
test leak-9.3 {shares: the larger part first, whichever cell it is (both orders)} -body {
  set t [::lk::synth 1e-9 1e-10 2e-9 3]
  set t1 [string map {"key 2 load off 3 RG0o" "key 2 load off 3 KRG0o"} $t]
  append t1 "i 2 K [lrepeat 46 1e-8]\n"
  set t2 [string map {"key 2 load off 3 RG0o" "key 2 load off 3 KRG0o"} $t]
  append t2 "i 2 K [lrepeat 46 1e-15]\n"
  list [lindex [::icary::leak::shares [::icary::leak::readtables $t1]] 0] [lindex [::icary::leak::shares [::icary::leak::readtables $t2]] 0]
} -result {load hdr}

# ---- the tables against single cells simulated apart: an operating point
# of each state at three rail levels, written here (not by leak.tcl), the
# storage pair set by .nodeset; a factor of 2 or a swapped state is caught
namespace eval ::lk {
  # the currents drawn from KAPWR, the rail and each input source of one
  # state (levels as leak.tcl writes them) at rail level v: {K i R i p:Q i}
  proc op {cells lib cell ports levels v vdd tag} {
    variable tmp
    set d "* single cell, written by tests/leak.test\n.include \"$lib\"\n.include \"$cells\"\n.temp 25\n.option gmin=1e-15 noinit\n"
    append d "VK nk 0 $vdd\nVR nr 0 $v\n"
    set nets {}; set meas {}; set ns {}
    foreach q $ports lv [split $levels ""] {
      switch -- $lv {
        K { lappend nets nk } R { lappend nets nr } G - 0 { lappend nets 0 }
        1 - r { lappend nets n_$q; append d "V_$q n_$q 0 [expr {$lv eq "1" ? $vdd : $v}]\n"; lappend meas p:$q V_$q }
        o { lappend nets o_$q }
        q { lappend nets nq; lappend ns "v(nq)=$vdd" } b { lappend nets nb; lappend ns "v(nb)=0" }
      }
    }
    append d "X1 [join $nets { }] $cell\n"
    if {[llength $ns]} { append d ".nodeset [join $ns { }]\n" }
    append d ".control\nop\nlet ik = i(VK)\nlet ir = i(VR)\n"
    set echo "RESULT K=\$&ik R=\$&ir"
    set n 0
    foreach {k s} $meas { append d "let ip$n = i($s)\n"; append echo " $k=\$&ip$n"; incr n }
    append d "echo \"$echo\"\n.endc\n.end\n"
    set deck [file join $tmp $tag.spice]
    ::icary::writefile $deck $d
    set r [::icary::tools::ngspice $deck]
    dict map {k x} $r { expr {-$x} }
  }
  # the largest relative difference between a state's table at points j
  # (rail j x 0.02 V) and the single-cell runs
  proc diff {tb id cells lib ports levels tag} {
    set kd [dict get $tb keys $id]
    set worst 0
    foreach j {5 10 20} {
      set o [op $cells $lib [dict get $kd cell] $ports $levels [expr {0.02 * $j}] [dict get $tb vdd] $tag-$j]
      dict for {w col} [dict get $kd i] {
        set a [lindex $col $j]; set b [expr {[dict exists $o $w] ? [dict get $o $w] : 0.0}]
        set e [expr {abs($a - $b) / max(abs($b), 1e-15)}]
        if {$e > $worst} { set worst $e }
      }
    }
    return $worst
  }
}
test leak-10.1 {the made-up domain's tables against single cells at 0.1, 0.2 and 0.4 V: within 2 %; doubled, or with the input's level or the stored state swapped, not} -body {
  set p [::icary::standby::prepare [file join $::lk::F mini.spice] mini_domain 1.8]
  set st [::icary::leak::states $p [::icary::kvread [file join $::lk::F design.txt]] [list [file join $::lk::F mini.lib]]]
  set dir [file join $::lk::tmp mini]
  set tb [::icary::leak::readtables [::icary::leak::run $st $p tt_025C_1v80 $::lk::spec "" $dir]]
  set cells [file join $dir cells.spice]
  set lib [::icary::tools::models tt [list $cells]]
  set ports [dict get $p ports]
  set r {}
  foreach {cell lv swap} {kinv RGKGro RGKG0o sky130_icary_sc_hsr__srmini KKGK0oqb KKGK0obq sky130_icary_sc_hsr__hvthdr_4 KR1GK KR0GK} {
    set id [lindex [lmap {i kd} [dict get $tb keys] { expr {[dict get $kd cell] eq $cell && [dict get $kd levels] eq $lv && [dict get $kd mode] eq "off" ? $i : [continue]} }] 0]
    set e [::lk::diff $tb $id $cells $lib [dict get $ports $cell] $lv $cell]
    # the same table doubled
    set tb2 $tb
    dict for {w col} [dict get $tb keys $id i] { dict set tb2 keys $id i $w [lmap x $col { expr {2 * $x} }] }
    set e2 [::lk::diff $tb2 $id $cells $lib [dict get $ports $cell] $lv $cell-x2]
    set es [::lk::diff $tb $id $cells $lib [dict get $ports $cell] $swap $cell-sw]
    lappend r [list $cell [expr {$e < 0.02}] [expr {$e2 > 0.5}] [expr {$es > 0.1}]]
  }
  set r
} -result {{kinv 1 1 1} {sky130_icary_sc_hsr__srmini 1 1 1} {sky130_icary_sc_hsr__hvthdr_4 1 1 1}}

# the same on the routed c432 block's kit cells (make domain's tables)
set ::lk::made [expr {![catch {::t::need reports/domain-Circuit432.txt} ::lk::why]}]
testConstraint made $::lk::made
test leak-10.2 {c432's tables (kit nand2_1 and inv_1, our iso0n_1) against single cells at 0.1, 0.2 and 0.4 V: within 2 %; with every input at VDD instead, not} -constraints made -body {
  set dir [file join $::t::B domain Circuit432 standby-tt_025C_1v80]
  set tb [::icary::leak::readtables [::icary::readfile [file join $dir tables-default.txt]]]
  set cells [file join $dir default cells.spice]
  set lib [::icary::tools::models tt [list $cells]]
  set text [::icary::readfile $cells]
  set r {}
  foreach cell {sky130_fd_sc_hs__nand2_1 sky130_fd_sc_hs__inv_1 sky130_icary_sc_hsr__iso0n_1} {
    set ports [regexp -all -inline {\S+} [lindex [regexp -inline -line "^\\.subckt $cell (.*)\$" $text] 1]]
    # its off state with the most instances and an input at the rail
    set best ""; set bn 0
    dict for {i kd} [dict get $tb keys] {
      if {[dict get $kd cell] eq $cell && [dict get $kd mode] eq "off" && [string first r [dict get $kd levels]] >= 0 && [dict get $kd n] > $bn} {
        set best $i; set bn [dict get $kd n]
      }
    }
    set lv [dict get $tb keys $best levels]
    set e [::lk::diff $tb $best $cells $lib $ports $lv $cell]
    # every input at VDD instead (from the rail or 0)
    set es [::lk::diff $tb $best $cells $lib $ports [string map {r 1 0 1} $lv] $cell-sw]
    lappend r [list $cell [expr {$e < 0.02}] [expr {$es > 0.1}]]
  }
  set r
} -result {{sky130_fd_sc_hs__nand2_1 1 1} {sky130_fd_sc_hs__inv_1 1 1} {sky130_icary_sc_hsr__iso0n_1 1 1}}

# the kit's antenna diode in a routed domain: c432's extraction with one
# diode_2 (its subcircuit as make domain extracts it from the kit's GDS, in
# Magic's pm units) on an input net, through both standby methods
test leak-11.1 {c432 with a kit antenna diode on in1: both methods run (its model in the decks, pm made um), count it, and give c432's figures within 1 %} -constraints made -body {
  set hs [::icary::readfile [file join $::t::B domain hs_ref.spice]]
  if {![regexp {\.subckt sky130_fd_sc_hs__diode_2 [^\n]*\n(?:[^\n]*\n)*?\.ends} $hs dio]} { error "no diode_2 in hs_ref.spice" }
  set B [file join $::t::B domain Circuit432]
  set ext [::icary::readfile [file join $B ext.spice]]
  set p [::icary::standby::prepare [file join $B ext.spice] Circuit432_domain 1.8]
  set i [string first ".subckt Circuit432_domain " $ext]
  set j [string first "\n.ends" $ext $i]
  set line "Xleak_ant in1 VGND KAPWR [dict get $p vnet] VGND sky130_fd_sc_hs__diode_2"
  set t "$dio\n\n[string range $ext 0 $j]$line[string range $ext $j end]"
  set f [file join $::lk::tmp ant.spice]
  ::icary::writefile $f $t
  set r {}
  foreach {cmd base} {standby standby-tt_025C_1v80.txt standby-full full-tt_025C_1v80.txt} {
    set out [file join $::lk::tmp ant-$cmd.txt]
    exec tclsh [file join $::t::root scripts block_check.tcl] $cmd $f Circuit432_domain tt_025C_1v80 [file join $::lk::tmp ant-$cmd] $out [file join $B design.txt]
    set a [::icary::kvread $out]
    set b [::icary::kvread [file join $B $base]]
    set d [expr {abs([lindex [dict get $a i_kapwr_off_A] 0] / [lindex [dict get $b i_kapwr_off_A] 0] - 1)}]
    lappend r [lindex [dict get $a verdict] 0] [expr {$d < 0.01}]
  }
  set a [::icary::kvread [file join $::lk::tmp ant-standby.txt]]
  list {*}$r [lindex [dict get $a antenna_diodes] 0] [lindex [dict get $a diodes_pm_to_um] 0]
} -result {pass 1 pass 1 1 1}

::t::finish
