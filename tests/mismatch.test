# mismatch.test -- retention voltage under local mismatch
# (tcl/icary/mismatch.tcl): its statistics on made-up data, the seeded
# make test run against its committed report, and the order-notch check
# shown to catch a ladder out of order.
# Run: tclsh tests/mismatch.test
source [file join [file dirname [file normalize [info script]]] lib testlib.tcl]
source [file join $::t::root tcl icary retention.tcl]
source [file join $::t::root tcl icary mismatch.tcl]
source [file join $::t::root tcl icary mcreport.tcl]

file mkdir [file join $::t::B tmp mismatch]
::tcltest::temporaryDirectory [file join $::t::B tmp mismatch]

namespace eval ::t::mc {
  variable lib sky130_icary_sc_hsr
  # a made-up chunk report
  proc chunkfile {name cell corner seed h1 h0} {
    file mkdir [file join $::t::B tmp mismatch-chunks]
    set f [file join $::t::B tmp mismatch-chunks $name.txt]
    ::icary::writefile $f "cell $cell\ncorner $corner\nchunk 0\nseed $seed\nh1 $h1\nh0 $h0\n"
    return $f
  }
}

test mc-1.1 {stats: mean, sample sd, min, max} -body {
  set s [::icary::mc::stats {0.1 0.2 0.3}]
  list [format %.4f [dict get $s mean]] [format %.4f [dict get $s sd]] [dict get $s min] [dict get $s max]
} -result {0.2000 0.1000 0.1 0.3}

test mc-1.2 {notch: pairs in which the upper step does not fail above the lower one} -body {
  list [::icary::mc::notch {0.1 0.1} {0.2 0.2}] [::icary::mc::notch {0.2 0.2} {0.1 0.1}] \
       [::icary::mc::notch {0.1 0.3} {0.2 0.2}] [::icary::mc::notch {0.1} {0.1}]
} -result {0.0 1.0 0.5 1.0}

test mc-1.3 {probit: the normal quantiles (1 %, 97.5 %, 1 - 1e-9)} -body {
  list [format %.4f [::icary::mc::probit 0.99]] [format %.4f [::icary::mc::probit 0.975]] \
       [format %.3f [::icary::mc::probit [expr {1 - 1e-9}]]] [catch {::icary::mc::probit 1}]
} -result {2.3263 1.9600 5.998 1}

test mc-1.4 {a chunk's figures: each copy's lowest level from which every level above keeps the separation, after the points at vstart; a copy not held at vstart is an error naming it} -body {
  set f [file join [::tcltest::temporaryDirectory] chunk.txt]
  set pad [::icary::ret::config dc pad]
  set t "v-sweep kap s1 s2\n"
  for {set i $pad} {$i > 0} {incr i -1} { append t "[expr {1.8 + $i * 0.005}] 1.8 1.8 1.8\n" }
  foreach {v a b} {1.8 1.8 1.8  0.1 0.09 0.08  0.095 0.08 0.01  0.09 0.01 0.05  0.085 -0.08 0.08} { append t "$v $v $a $b\n" }
  ::icary::writefile $f $t
  set g [file join [::tcltest::temporaryDirectory] chunk2.txt]
  ::icary::writefile $g [string map {{1.8 1.8 1.8 1.8} {1.8 1.8 1.8 0.1}} $t]
  list [::icary::mc::figures $f 2] [catch {::icary::mc::figures $g 2} m] $m
} -cleanup {
  file delete -force [file join [::tcltest::temporaryDirectory] chunk.txt] [file join [::tcltest::temporaryDirectory] chunk2.txt]
} -match glob -result {{0.095 0.1} 1 {mc: *chunk2.txt: copy 2 does not hold its state even at 1.8 V}}

# the order-notch check catches a ladder out of order: step 1 made strong
# (it fails below the core) must show a notch rate near 1 and "meets no";
# the right order (step 1 well above) shows 0 and "yes"
test mc-2.1 {the notch check: a step-1 canary failing below the core is caught (meets no), the right order passes} -body {
  set core ${::t::mc::lib}__srdfxtp_1
  set s1 ${::t::mc::lib}__srdfxtpc1s1_1
  set good [list [::t::mc::chunkfile g0 $core tt_025C 1000 {0.07 0.08 0.075} {0.07 0.08 0.07}] \
                 [::t::mc::chunkfile g1 $s1 tt_025C 1000 {0.12 0.13 0.125} {0.07 0.08 0.07}]]
  set bad  [list [::t::mc::chunkfile b0 $core tt_025C 1000 {0.07 0.08 0.075} {0.07 0.08 0.07}] \
                 [::t::mc::chunkfile b1 $s1 tt_025C 1000 {0.05 0.06 0.055} {0.07 0.08 0.07}]]
  set re "(?n)^tt_025C +$core +hold1 +0-1 +(\\S+)%.* (yes|no)$"
  regexp $re [::icary::mc::summary $good] -> ng mg
  regexp $re [::icary::mc::summary $bad] -> nb mb
  list $ng $mg $nb $mb
} -result {0.0 yes 100.0 no}

test mc-2.2 {the block KAPWR grows with the block: N = 1 < 1000 < 1e6, from a normal fit (N = 1: 140 + 3.090 x 31.6 = 238 mV)} -body {
  set core ${::t::mc::lib}__srdfxtp_1
  set f [::t::mc::chunkfile n0 $core tt_025C 1000 {0.10 0.12 0.14 0.16 0.18} {0.10 0.11 0.12 0.13 0.14}]
  regexp -line "^tt_025C +$core +(\\d+) +(\\d+) +(\\d+) +(\\d+)$" [::icary::mc::summary [list $f]] -> mx a b c
  list $mx [expr {$a < $b && $b < $c}] $a
} -result {180 1 238}

# ---- the seeded run of make test
::t::need build/reports/mismatch-ci.txt

test mc-3.1 {the seeded Monte-Carlo of make test equals its committed report (reports/mismatch-ci.txt), order notches included} -body {
  set a [::icary::readfile [file join $::t::root reports mismatch-ci.txt]]
  set b [::icary::readfile [file join $::t::B reports mismatch-ci.txt]]
  list [expr {$a eq $b}] [regexp -all -line {^tt_025C +\S+ +hold[01] +0-1 } $b] [regexp {/work/|/home/|/tmp/} $a]
} -result {1 2 0}

test mc-3.2 {every sample of the seeded run holds at vstart and has both figures} -body {
  set bad {}
  lassign [exec [info nameofexecutable] [file join $::t::root scripts mismatch.tcl] ci] corner nch
  foreach f [glob [file join $::t::B reports mismatch $corner 0 *.txt]] {
    set r [::t::report $f]
    if {[llength [dict get $r h1]] != [::icary::mc::config per_deck] || [llength [dict get $r h0]] != [::icary::mc::config per_deck]} {
      lappend bad [file tail $f]
    }
  }
  set bad
} -result {}

::t::finish
