# checks.test -- cut counting and rule-minimum edge reports (::icary::check).
# Run: tclsh tests/checks.test.  Every checker is shown to catch a fault: a
# passing layout and the same layout with one fault (mutant) are both checked.
package require tcltest 2
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require icary

namespace eval ::checkstest {
  namespace import ::tcltest::*
  namespace path ::icary::check

  variable kitgds ""
  if {[info exists ::env(FLOW_HOME)]} {
    set kitgds [file join $::env(FLOW_HOME) platforms sky130hs gds sky130_fd_sc_hs.gds]
  }
  testConstraint kitgds [file isfile $kitgds]

  # mk name rects ?name rects ...?  -> flat dict keyed by GDS layer/datatype
  proc mk {args} {
    set flat {}
    foreach {name rects} $args {
      dict set flat [dict get $::icary::check::gdslayers $name] $rects
    }
    return $flat
  }
  # the minedges records of one rule: {exact records} {below records}
  proc edges {flat rule} {
    set r [minedges $flat]
    lmap k {exact below} {
      lmap m [dict get $r $k] { expr {[lindex $m 0] eq $rule ? $m : [continue]} }
    }
  }
  # cut records without the location: {lower upper ncuts cut}
  proc short {recs} {
    lsort [lmap r $recs { list {*}[lrange $r 0 2] [lindex $r 5] }]
  }

  # two mcons between one li and one met1 shape
  variable twocut [mk li {{0 0 600 300}} met1 {{0 0 600 300}} \
                      mcon {{50 50 220 220} {350 50 520 220}}]

  test checks-1.1 {two-cut node: one record, 2 cuts, passes mincuts 2} {
    list [cuts $twocut] [cuts $twocut 2]
  } {{{li met1 2 135 135 mcon}} {}}
  test checks-1.2 {mutant: one cut removed is reported by mincuts 2} {
    cuts [dict replace $twocut 67/44 {{350 50 520 220}}] 2
  } {{li met1 1 435 135 mcon}}
  test checks-1.3 {abutting cut rectangles count as one cut} {
    short [cuts [dict replace $twocut 67/44 {{50 50 220 220} {50 50 220 220} {220 50 300 220}}]]
  } {{li met1 1 mcon}}

  # diff with two licons under one li strip, with and without a poly gate
  variable sd [mk diff {{0 0 1000 500}} li {{50 100 950 400}} \
                  licon {{100 165 270 335} {750 165 920 335}}]
  test checks-1.4 {one diffusion region: one node with 2 licons} {
    short [cuts $sd]
  } {{diff li 2 licon}}
  test checks-1.5 {poly across the diffusion splits source and drain} {
    short [cuts [dict replace $sd 66/20 {{450 -130 600 630}}] 2]
  } {{diff li 1 licon} {diff li 1 licon}}
  test checks-1.6 {licon on poly joins poly to li} {
    cuts [mk poly {{0 0 400 400}} licon {{100 100 270 270}} li {{50 50 350 350}}]
  } {{poly li 1 185 185 licon}}
  test checks-1.7 {licon on tap joins tap to li} {
    short [cuts [mk tap {{0 0 400 400}} licon {{100 100 270 270}} li {{50 50 350 350}}]]
  } {{tap li 1 licon}}
  test checks-1.8 {licon on the gate lands on no lower conductor} {
    cuts [mk diff {{0 0 1000 500}} poly {{300 -130 700 630}} \
             licon {{400 165 570 335}} li {{50 100 950 400}}] 1
  } {{none li 0 485 250 licon}}
  test checks-1.9 {mcon with no met1 over it is reported for any mincuts} {
    cuts [dict remove $twocut 68/20] 1
  } {{li none 0 135 135 mcon} {li none 0 435 135 mcon}}
  test checks-1.10 {via and via2 stack} {
    short [cuts [mk met1 {{0 0 500 500}} via {{100 100 250 250}} met2 {{0 0 500 500}} \
                    via2 {{50 50 250 250} {260 260 460 460}} met3 {{0 0 500 500}}]]
  } {{met1 met2 1 via} {met2 met3 2 via2}}
  test checks-1.11 {two li shapes on one met1: two records} {
    short [cuts [dict replace $twocut 67/20 {{0 0 280 300} {320 0 600 300}}] 2]
  } {{li met1 1 mcon} {li met1 1 mcon}}
  test checks-1.12 {bad mincuts} -body {
    cuts $twocut -1
  } -returnCodes error -result {check::cuts: mincuts="-1" must be an integer >= 0}
  test checks-1.13 {kit tap cell: 2 licons per tap, 1 mcon per rail} kitgds {
    set g [::icary::gds::read $kitgds]
    set f [::icary::gds::flatten $g sky130_fd_sc_hs__tapvpwrvgnd_1]
    list [short [cuts $f]] [short [cuts $f 2]]
  } {{{li met1 1 mcon} {li met1 1 mcon} {tap li 2 licon} {tap li 2 licon}} {{li met1 1 mcon} {li met1 1 mcon}}}

  test checks-2.1 {met1 spacing exactly 0.14 is reported} {
    edges [mk met1 {{0 0 500 1000} {640 0 1140 1000}}] m1.2
  } {{{m1.2 met1 500 0 640 1000 140}} {}}
  test checks-2.2 {met1 spacing 0.16 is not reported} {
    edges [mk met1 {{0 0 500 1000} {660 0 1160 1000}}] m1.2
  } {{} {}}
  test checks-2.3 {mutant: met1 spacing 0.13 is listed as below} {
    edges [mk met1 {{0 0 500 1000} {630 0 1130 1000}}] m1.2
  } {{} {{m1.2 met1 500 0 630 1000 130}}}
  test checks-2.4 {vertical spacing, only where nothing lies between} {
    edges [mk met1 {{0 0 1000 500} {0 640 1000 1000} {400 500 600 640}}] m1.2
  } {{{m1.2 met1 0 500 400 640 140} {m1.2 met1 600 500 1000 640 140}} {}}
  test checks-2.5 {met1 width 0.14 reported, 0.15 not, 0.13 below} {
    list [edges [mk met1 {{0 0 140 1000}}] m1.1] [edges [mk met1 {{0 0 150 1000}}] m1.1] \
         [edges [mk met1 {{0 0 130 1000}}] m1.1]
  } {{{{m1.1 met1 0 0 140 1000 140}} {}} {{} {}} {{} {{m1.1 met1 0 0 130 1000 130}}}}
  test checks-2.6 {width of a union: two overlapping shapes are one} {
    edges [mk met1 {{0 0 100 1000} {40 0 140 1000}}] m1.1
  } {{{m1.1 met1 0 0 140 1000 140}} {}}

  # mcon in met1: 0.03 left and right, 0.06 top and bottom
  variable enc [mk li {{0 0 400 400}} mcon {{100 100 270 270}} met1 {{70 40 300 330}}]
  test checks-2.7 {met1 enclosure of mcon exactly 0.03 (all sides) and 0.06 (one direction)} {
    list [edges $enc m1.4] [edges $enc m1.5]
  } {{{{m1.4 met1/mcon 270 100 300 270 30} {m1.4 met1/mcon 70 100 100 270 30}} {}} {{{m1.5 met1/mcon 100 40 270 100 60}} {}}}
  test checks-2.8 {mutant: enclosure 0.025 on one side is below m1.4} {
    lindex [edges [dict replace $enc 68/20 {{75 40 300 330}}] m1.4] 1
  } {{m1.4 met1/mcon 75 100 100 270 25}}
  test checks-2.9 {mutant: 0.03 on all four sides is below m1.5} {
    edges [dict replace $enc 68/20 {{70 70 300 300}}] m1.5
  } {{} {{m1.5 met1/mcon 100 70 270 100 30}}}
  test checks-2.10 {enclosure measured on the union of met1} {
    edges [dict replace $enc 68/20 {{70 40 200 330} {150 40 300 330}}] m1.4
  } {{{m1.4 met1/mcon 270 100 300 270 30} {m1.4 met1/mcon 70 100 100 270 30}} {}}
  test checks-2.11 {li enclosure of mcon 0 (ct.4) is exact} {
    lindex [edges [mk li {{100 0 270 400}} mcon {{100 100 270 270}}] ct.4] 0
  } {{ct.4 li/mcon 100 100 100 270 0} {ct.4 li/mcon 270 100 270 270 0}}

  # one transistor: endcap 0.13, diff extension 0.25, licon 0.055 from gate
  variable fet [mk diff {{0 0 650 420}} poly {{250 -130 400 550}} \
                   licon {{25 125 195 295}}]
  test checks-2.12 {poly endcap exactly 0.13 (poly.8)} {
    edges $fet poly.8
  } {{{poly.8 poly/gate 250 -130 400 0 130} {poly.8 poly/gate 250 420 400 550 130}} {}}
  test checks-2.13 {mutant: endcap 0.12 is below poly.8} {
    lindex [edges [dict replace $fet 66/20 {{250 -120 400 550}}] poly.8] 1
  } {{poly.8 poly/gate 250 -120 400 0 120}}
  test checks-2.14 {diff extension past the gate exactly 0.25 (poly.7), 0.2 below} {
    list [edges $fet poly.7] [lindex [edges [dict replace $fet 65/20 {{50 0 650 420}}] poly.7] 1]
  } {{{{poly.7 diff/gate 0 0 250 420 250} {poly.7 diff/gate 400 0 650 420 250}} {}} {{poly.7 diff/gate 50 0 250 420 200}}}
  test checks-2.15 {licon to gate exactly 0.055 (licon.11)} {
    edges $fet licon.11
  } {{{licon.11 licon_diff/gate 195 125 250 295 55}} {}}
  test checks-2.16 {field poly to diff exactly 0.075 (poly.4), 0.08 not} {
    list [edges [mk poly {{0 0 150 1000}} diff {{225 0 800 1000}}] poly.4] \
         [edges [mk poly {{0 0 150 1000}} diff {{230 0 800 1000}}] poly.4]
  } {{{{poly.4 poly/diff 150 0 225 1000 75}} {}} {{} {}}}
  test checks-2.17 {diff enclosure of licon: 0.04 all sides, 0.06 one direction} {
    set f [mk diff {{0 0 290 250}} licon {{60 40 230 210}}]
    list [edges $f licon.5a] [edges $f licon.5c]
  } {{{{licon.5a diff/licon_diff 60 0 230 40 40} {licon.5a diff/licon_diff 60 210 230 250 40}} {}} {{{licon.5c diff/licon_diff 0 40 60 210 60}} {}}}
  test checks-2.18 {li area exactly 0.0561 (li.6), bigger not} {
    list [edges [mk li {{0 0 170 330}}] li.6] [edges [mk li {{0 0 170 340}}] li.6]
  } {{{{li.6 li 0 0 170 330 56100}} {}} {{} {}}}
  test checks-2.19 {a roomy layout has no minimum edges} {
    minedges [mk met1 {{0 0 2000 2000}} li {{0 0 2000 2000}}]
  } {exact {} below {}}
  test checks-2.20 {kit inv_1: no edge below a minimum, poly at exactly 0.15} kitgds {
    set g [::icary::gds::read $kitgds]
    set r [minedges [::icary::gds::flatten $g sky130_fd_sc_hs__inv_1]]
    list [dict get $r below] \
         [expr {"poly.1a" in [lmap m [dict get $r exact] { lindex $m 0 }]}]
  } {{} 1}
  test checks-2.21 {every non-size rule is measured or listed as unchecked} {
    set missing {}
    set measured [lsort -unique [lmap c $::icary::check::checks { lindex $c 1 }]]
    foreach c $::icary::check::checks {
      if {[lindex $c 0] eq "enc"} { lappend measured [lindex $c 2] }
    }
    foreach id [::icary::rules::ids] {
      set kind [dict get [::icary::rules::info $id] kind]
      if {$kind eq "size"} {
        if {$id in $measured} { lappend missing "$id is a size" }
      } elseif {$id ni $measured && ![dict exists $::icary::check::unchecked $id]} {
        lappend missing $id
      }
    }
    set missing
  } {}

  test checks-3.1 {report of minedges records} {
    report [lindex [edges [mk met1 {{0 0 500 1000} {640 0 1140 1000}}] m1.2] 0]
  } "rule  layer  location(um)             value\nm1.2  met1   0.500,0.000-0.640,1.000  0.140\n"
  test checks-3.2 {report of cut records and of nothing} {
    list [report [cuts [dict replace $twocut 67/44 {{350 50 520 220}}]]] [report {}]
  } [list "cut   lower->upper  location(um)  ncuts\nmcon  li->met1      0.435,0.135   1\n" "(none)\n"]
  test checks-3.3 {report of an area record is in um^2} {
    report [lindex [edges [mk li {{0 0 170 330}}] li.6] 0]
  } "rule  layer  location(um)             value\nli.6  li     0.000,0.000-0.170,0.330  0.0561\n"
}

set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed} { exit 1 }
