# prim.test -- the primitives' parameter checking and geometry, in plain
# tclsh (painting is off outside Magic; the draw log records every shape).
# Run: tclsh tests/prim.test
source [file join [file dirname [file normalize [info script]]] lib testlib.tcl]
package require icary::draw

proc ::t::err {script} {
  set n0 [::icary::draw::mark]
  set rc [catch {uplevel 1 $script} msg opts]
  # nothing painted by a refused call
  set painted [expr {[::icary::draw::mark] - $n0}]
  return [list $rc [lrange [dict get $opts -errorcode] 0 2] $painted $msg]
}
proc ::t::shapes {layer {from 0}} {
  lmap e [lrange $::icary::draw::log $from end] {
    if {[lindex $e 0] ne $layer} continue
    lrange $e 1 end
  }
}

test prim-1.1 {unknown key names the allowed keys} -body {
  ::t::err { ::icary::prim::nfet {w 1 wdith 2} }
} -result {1 {ICARY PARAM UNKNOWN} 0 {prim::nfet: unknown parameter "wdith"; allowed: contacts, l, name, nf, w, x, y}}

test prim-1.2 {w below the minimum names the rule and range} -body {
  ::t::err { ::icary::prim::nfet {w 0.3} }
} -result {1 {ICARY PARAM RANGE} 0 {prim::nfet: parameter w=0.3 is below the minimum 0.420 (difftap.2); allowed 0.420..100 on a 0.005 um grid}}

test prim-1.3 {off-grid value} -body {
  ::t::err { ::icary::prim::pfet {l 0.152} }
} -result {1 {ICARY PARAM GRID} 0 {prim::pfet: parameter l=0.152 is off the 0.005 um grid; allowed 0.150..20 on a 0.005 um grid}}

test prim-1.4 {nf < 1 and a non-integer nf} -body {
  list [::t::err { ::icary::prim::nfet {nf 0} }] [lindex [::t::err { ::icary::prim::nfet {nf 1.5} }] 3]
} -result {{1 {ICARY PARAM RANGE} 0 {prim::nfet: parameter nf=0 is below the minimum 1; allowed 1..64 (integer)}} {prim::nfet: parameter nf="1.5" is not an integer; allowed 1..64 (integer)}}

test prim-1.5 {missing required parameter} -body {
  ::t::err { ::icary::prim::guardring {x1 0 y1 0 x2 1} }
} -result {1 {ICARY PARAM MISSING} 0 {prim::guardring: parameter "y2" is required (inner box top (um))}}

test prim-1.6 {relaxed mode refuses a width that cannot hold two cuts, naming the smallest that can} -body {
  ::icary::rules::mode relaxed
  set r [::t::err { ::icary::prim::nfet {w 0.6} }]
  ::icary::rules::mode min
  set r
} -result {1 {ICARY PARAM RANGE} 0 {prim::nfet: parameter w=0.6 is below the minimum 0.650 for 2 cut(s) per strip in relaxed mode (licon.5a, licon.2); allowed 0.650..100 on a 0.005 um grid}}

test prim-1.7 {via stack: footprint too small, bottom above top} -body {
  list [::t::err { ::icary::prim::viastack {w 0.25 h 0.6} }] \
       [lindex [::t::err { ::icary::prim::viastack {bottom met2 top met1} }] 3]
} -result {{1 {ICARY PARAM RANGE} 0 {prim::viastack: parameter w=0.250 is below the minimum 0.260 for a via1 level in min mode (m2.1 and enclosures); allowed 0.260..100 on a 0.005 um grid}} {prim::viastack: parameter bottom=met2 must lie below top=met1}}

test prim-1.8 {tap strip too short for the mode} -body {
  ::icary::rules::mode relaxed
  set r [lindex [::t::err { ::icary::prim::tapstrip {len 0.5 met1 0} }] 3]
  ::icary::rules::mode min
  set r
} -result {prim::tapstrip: parameter len=0.5 is below the minimum 0.810 (licon.7, nsd.10b); allowed 0.810..1000 on a 0.005 um grid}

test prim-1.9 {enum and name parameters} -body {
  list [lindex [::t::err { ::icary::prim::tapstrip {type xtap} }] 3] \
       [lindex [::t::err { ::icary::prim::nfet {name 9x} }] 3]
} -result {{prim::tapstrip: parameter type="xtap" is not one of: ptap, ntap} {prim::nfet: parameter name="9x" is not a name (a letter, then letters, digits or _)}}

test prim-2.1 {fingered nfet: nf+1 strips, shared S/D, device list from the parameters} -body {
  set n0 [::icary::draw::mark]
  set i [::icary::prim::nfet {w 1.0 l 0.15 nf 3 name Q}]
  list [llength [dict get $i cuts S]] [llength [dict get $i cuts D]] [dict get $i devices] \
    [llength [::t::shapes poly $n0]] [llength [::t::shapes ndiff $n0]]
} -result {6 6 {{sky130_fd_pr__nfet_01v8 1.0 0.15 3 {D Q_D G Q_G S Q_S}}} 4 1}
test prim-2.2 {fingered nfet: cut count per strip follows w; contacts min gives the mode minimum} -body {
  set a [::icary::prim::nfet {w 1.0 nf 1}]
  set b [::icary::prim::nfet {w 1.0 nf 1 contacts min}]
  ::icary::rules::mode relaxed
  set c [::icary::prim::nfet {w 1.0 nf 1 contacts min}]
  ::icary::rules::mode min
  list [llength [dict get $a cuts S]] [llength [dict get $b cuts S]] [llength [dict get $c cuts S]]
} -result {3 1 2}

test prim-2.3 {pfet is hvt, in its own nwell enclosing the diffusion by difftap.8} -body {
  set n0 [::icary::draw::mark]
  set i [::icary::prim::pfet {w 0.65 nf 2}]
  lassign [lindex [::t::shapes nwell $n0] 0] a b c d
  lassign [dict get $i diff] p q r s
  list [lindex [dict get $i devices] 0 0] [llength [::t::shapes pfethvt $n0]] \
    [expr {$p - $a}] [expr {$q - $b}] [expr {$c - $r}] [expr {$d - $s}]
} -result {sky130_fd_pr__pfet_01v8_hvt 2 180 180 180 180}

test prim-2.4 {relaxed geometry is larger than min geometry by the margin where it matters} -body {
  set a [::icary::prim::nfet {w 1.0 nf 2}]
  ::icary::rules::mode relaxed
  set b [::icary::prim::nfet {w 1.0 nf 2}]
  ::icary::rules::mode min
  lassign [dict get $a bbox] a1 - a3
  lassign [dict get $b bbox] b1 - b3
  expr {($b3 - $b1) > ($a3 - $a1)}
} -result 1

test prim-2.5 {guard ring closes around the box at the rule gap; ntap brings nwell} -body {
  set n0 [::icary::draw::mark]
  set r [::icary::prim::guardring {x1 0 y1 0 x2 2 y2 1 type ntap}]
  lassign [dict get $r inner] a b c d
  list $a $b $c $d [llength [::t::shapes ntap $n0]] [llength [::t::shapes nwell $n0]]
} -result {-270 -270 2270 1270 4 1}

test prim-2.6 {via stack: cut arrays on every level up to top} -body {
  set v [::icary::prim::viastack {w 1.0 h 1.0 top met3}]
  lmap k {mcon via1 via2} { llength [dict get $v cuts $k] }
} -result {6 9 4}

test prim-2.7 {tap strip vertical: cuts along y, nwell at least nwell.1 wide} -body {
  set n0 [::icary::draw::mark]
  set t [::icary::prim::tapstrip {len 1.5 orient v type ntap met1 0}]
  lassign [lindex [::t::shapes nwell $n0] 0] a b c d
  lassign [lindex [dict get $t cuts B] 0] p q r s
  lassign [lindex [dict get $t cuts B] 1] p2 q2 r2 s2
  list [expr {$c - $a >= 840}] [expr {$p == $p2 && $q2 > $q}]
} -result {1 1}

::t::finish
