# dense.test -- the dense column generator (tcl/icary/dense.tcl): its spec
# checks name the run, the item and the rule; its placement keeps the
# rules it places by (read back from the shapes it paints, plain tclsh:
# painting is off).  The drawn cells' DRC and LVS are make test's
# (tests/checks.test, tests/views.test).
# Run: tclsh tests/dense.test
source [file join [file dirname [file normalize [info script]]] lib testlib.tcl]
package require icary::draw
namespace eval ::icary::cells {}
source [file join $::t::root cells srdfxtp layout.tcl]
::icary::rules::mode min

namespace eval ::t::dn {}
proc ::t::dn::err {script} {
  set rc [catch {uplevel 1 $script} msg]
  list $rc $msg
}
# draw and return {info log}: the painted shapes of this call only
proc ::t::dn::draw {spec} {
  set ::icary::draw::log {}
  set info [::icary::dense::draw $spec]
  list $info $::icary::draw::log
}
proc ::t::dn::R {id} { ::icary::rules::get $id }
# shapes of one layer
proc ::t::dn::of {log layer} {
  lmap e $log {expr {[lindex $e 0] eq $layer ? [lrange $e 1 end] : [continue]}}
}
# an inverter run: strip, gate, strip
set ::t::dn::inv {{kind strip n VGND p KAPWR} {kind col g A} {kind strip n Y p Y}}

test dense-1.1 {spec errors name the run, the item and what is allowed} -body {
  list [lindex [::t::dn::err {::icary::dense::draw {runs {{items {{kind col g A}}}}}}] 1] \
       [lindex [::t::dn::err {::icary::dense::draw {runs {{items {{kind strip n - p Y} {kind col g A} {kind strip n Y p Y}}}}}}] 1] \
       [lindex [::t::dn::err {::icary::dense::draw {runs {{items {{kind strip n X p Z} {kind col g A side n} {kind strip n Y p W}}}}}}] 1] \
       [lindex [::t::dn::err {::icary::dense::draw {runs {{items {{kind strip n VGND p KAPWR} {kind col g A wn 0.8} {kind strip n Y p Y}}}}}}] 1] \
       [lindex [::t::dn::err {::icary::dense::draw {runs {{items {{kind strip n VGND p KAPWR} {kind cell g A} {kind strip n Y p Y}}}}}}] 1]
} -result {{dense::draw: run 1 item 1 is a column where a strip belongs (strips and columns alternate, a strip first and last)} {dense::draw: run 1: an end strip must be contacted on both sides (n -, p Y)} {dense::draw: run 1 item 2: a one-sided column (gate A over the n diffusion only) between p nets Z and W; the p diffusion under it carries one net} {dense::draw: run 1 item 2 (col): parameter wn=0.8 is above the maximum 0.74; allowed 0..0.74 on a 0.005 um grid} {dense::draw: run 1 item 2: kind "cell"; allowed col, strip}}

test dense-1.2 {an nfet_01v8_lvt too wide under a pfet_01v8_hvt is refused with the width allowed} -body {
  lindex [::t::dn::err {::icary::dense::draw [list runs [list [list items [list {kind strip n VGND p KAPWR} {kind col g A fn lvt wn 0.74} {kind strip n Y p Y}]]]]}] 1
} -result {dense::draw: column A: an nfet_01v8_lvt of wn=0.740 below a pfet_01v8_hvt leaves 0.730 um between the gates; lvtn.9 with lvtn.4b and hvtp.3 needs 0.740 (wn at most 0.730)}

test dense-1.3 {a pad asked for above the band is refused, naming the band} -body {
  lindex [::t::dn::err {::icary::dense::draw [list runs [list [list items [list {kind strip n VGND p KAPWR} {kind col g A pady 1.5} {kind strip n Y p Y}]]]]}] 1
} -match glob -result {dense::draw: column A: pad contact at 1.500 um comes within licon.9 of the pdiff (1.840); the band holds pads from * to 1.435 um}

test dense-2.1 {an inverter: contacts keep licon.11 from the gate, the pad licon.14 from the ndiff and licon.9 from the pdiff} -body {
  lassign [::t::dn::draw [list runs [list [list items $::t::dn::inv]]]] info log
  set g [lindex [::t::dn::of $log poly] 0]
  set nd [lindex [::t::dn::of $log ndiff] 0]
  set pd [lindex [::t::dn::of $log pdiff] 0]
  set pc [lindex [::t::dn::of $log pc] 0]
  set lic [::t::dn::of $log ndc]
  set gx1 [lindex $g 0]; set gx2 [lindex $g 2]
  set gap [tcl::mathfunc::min {*}[lmap b $lic {expr {[lindex $b 0] >= $gx2 ? [lindex $b 0] - $gx2 : $gx1 - [lindex $b 2]}}]]
  list [expr {$gap >= [::t::dn::R licon.11]}] \
       [expr {[lindex $pc 1] - [lindex $nd 3] >= [::t::dn::R licon.14]}] \
       [expr {[lindex $pd 1] - [lindex $pc 3] >= [::t::dn::R licon.9]}] \
       [expr {[dict get $info width] % 480}] [dict get $info sites]
} -result {1 1 1 0 3}

test dense-2.2 {two runs keep difftap.3 between their diffusions} -body {
  lassign [::t::dn::draw [list runs [list [list items $::t::dn::inv] [list items {{kind strip n VGND p KAPWR} {kind col g B} {kind strip n Z p Z}}]]]] info log
  set xs [lsort -integer -index 0 [::t::dn::of $log ndiff]]
  set a [lindex $xs 0]; set b [lindex $xs end]
  list [expr {[lindex $b 0] - [lindex $a 2] >= [::t::dn::R difftap.3]}] [expr {[lindex $b 0] - [lindex $a 2] < [::t::dn::R difftap.3] + 100}]
} -result {1 1}

test dense-2.3 {a step in the diffusion: the wider gate keeps poly.7 of diffusion, poly.4 from the other's endcap} -body {
  lassign [::t::dn::draw [list runs [list [list items {{kind strip n VGND p KAPWR} {kind col g A wn 0.42} {kind strip n - p Y} {kind col g B wn 0.74} {kind strip n Y p KAPWR}}]]]] info log
  set polys [lsort -integer -index 0 [lmap p [::t::dn::of $log poly] {expr {[lindex $p 2] - [lindex $p 0] == 150 ? $p : [continue]}}]]
  set a [lindex $polys 0]; set b [lindex $polys 1]
  set gap [expr {[lindex $b 0] - [lindex $a 2]}]
  list [expr {$gap >= [::t::dn::R poly.7] + [::t::dn::R poly.4]}] \
       [llength [lmap d [::t::dn::of $log ndiff] {expr {[lindex $d 3] - [lindex $d 1] == 740 && [lindex $d 0] <= [lindex $b 0] - [::t::dn::R poly.7] ? 1 : [continue]}}]]
} -result {1 1}

test dense-2.4 {a pad row: every pad of the run at the highest pad any column needs} -body {
  lassign [::t::dn::draw [list runs [list [list padrow 1 items {{kind strip n VGND p KAPWR} {kind col g A wn 0.42} {kind strip n Y p Y} {kind col g B wn 0.74} {kind strip n VGND p KAPWR}}]]]] info log
  set ys [lsort -unique [lmap b [::t::dn::of $log pc] {lindex $b 1}]]
  list [llength $ys] [expr {[lindex $ys 0] - ([::icary::template::get nmos_band_bottom] + 740) >= [::t::dn::R licon.14]}]
} -result {1 1}

test dense-3.1 {tgff: 21 sites (10.08 um, 33.6 um2), the issue's 1.5x hs dfxtp_1 allows 25} -body {
  set i [::icary::cells::tgff {}]
  list [dict get $i sites] [dict get $i width]
} -result {21 10080}

test dense-3.2 {tgff: the canary's skew moves no pin or cell edge} -body {
  set a [::icary::cells::tgff {}]
  set b [::icary::cells::tgff {canary 1 step 3 wn1 0.74 wp2 0.50}]
  list [expr {[dict get $a width] == [dict get $b width]}] [dict keys [dict get $a pins]] [expr {[dict get $a pins] eq [dict get $b pins]}]
} -result {1 {CLK D SLEEP_B Q} 1}

test dense-3.3 {tgff parameters are checked: the width, the flavour, a canary without a step} -body {
  list [lindex [::t::dn::err {::icary::cells::tgff {wn1 0.80}}] 1] \
       [lindex [::t::dn::err {::icary::cells::tgff {fn1 hvt}}] 1] \
       [lindex [::t::dn::err {::icary::cells::tgff {canary 1}}] 1]
} -result {{cells::tgff: parameter wn1=0.80 is above the maximum 0.74; allowed 0.42..0.74 on a 0.005 um grid} {cells::tgff: parameter fn1="hvt" is not one of: svt, lvt} {cells::tgff: parameter step=0 with canary=1; allowed: step 0 with canary none, step 1..9 with canary 1 or 0}}

test dense-4.1 {tgff drawn by Magic: no DRC error in either deck between two of our taps (normal and flipped), LVS matches its schematic (mk/dense.mk)} -body {
  ::t::need build/reports/drc/tapped_tgff.magic.txt build/reports/drc/tapped_tgff.klayout.txt build/reports/lvs/tgff.txt
  set m [::t::report [::t::rpt drc tapped_tgff.magic]]
  set k [::t::report [::t::rpt drc tapped_tgff.klayout]]
  set l [::t::report [::t::rpt lvs tgff]]
  list [dict get $m total] [dict get $k total] [dict get $l match] [dict get $l devices]
} -result {0 0 1 {26 26}}

::t::finish
