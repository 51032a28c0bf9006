# tapfit.test -- issue 22: every row cell in a slot between our taps at the
# pitch make domain uses for a domain holding it (::icary::domain::colpitch),
# kit cells filling the rest of the slot, rows N and MX, clean in both decks
# (scripts/row.tcl ICARY_TAPFIT, Makefile TAPFIT, reports/tapfit.txt); the
# report refuses a missing or garbled DRC result and says which cell fails.
# Run: tclsh tests/tapfit.test
source [file join [file dirname [file normalize [info script]]] lib testlib.tcl]
source [file join $::t::root cells cells.tcl]
source [file join $::t::root tcl icary spec.tcl]

namespace eval ::tf {
  variable cells [lmap {n f m p} $::icary::cells {set n}]
  variable layouts [concat [lmap c $cells {string cat tapfit_ $c}] tapfit_kit]
  variable tmp [file join $::t::B tmp tapfit]
  file delete -force $tmp
  file mkdir $tmp
}
::t::need reports/tapfit.txt
namespace eval ::tf {
  variable rep [::icary::readfile [file join $::t::root reports tapfit.txt]]
  # cell -> {pitch cell_um magic klayout verdict}
  variable rows {}
  foreach l [split $rep \n] {
    if {[regexp {^(\S+)\s+(\d+)\s+(\S+)\s+(\S+)\s+(\d+)\s+(\d+)\s+(\d+)\s+(\d+)\s+(\d+)\s+(\S+)$} $l -> c p pu cu ki pw kw m k v]} {
      dict set rows $c [list $p $cu $m $k $v $pw $kw]
    }
  }
}

test tapfit-1.1 {every cell and the kit-only slot has a row, all clean in both decks, and the report says so} -body {
  set miss {}
  foreach c [concat $::tf::cells kit] { if {![dict exists $::tf::rows $c]} { lappend miss $c } }
  set bad {}
  dict for {c r} $::tf::rows { if {[lindex $r 2] != 0 || [lindex $r 3] != 0 || [lindex $r 4] ne "clean"} { lappend bad $c } }
  list $miss $bad [regexp -line {^tap fit: every cell \(\d+ rows with the kit-only slot\) clean in both decks} $::tf::rep]
} -result {{} {} 1}

test tapfit-1.2 {the pitch is make domain's: the spec's for a narrow cell, wider for each flip-flop, the widest for the kit-only slot} -body {
  set d [dict get [::icary::spec::signoff] domain]
  set p {}
  foreach c {sky130_icary_sc_hsr__iso0n_1 sky130_icary_sc_hsr__srdfxtp_1 sky130_icary_sc_hsr__srdfrtp_1 kit} { lappend p [lindex [dict get $::tf::rows $c] 0] }
  list [expr {[lindex $p 0] == [dict get $d col_pitch_sites]}] [lrange $p 1 end] \
       [::icary::domain::colpitch [list [lindex [dict get $::tf::rows sky130_icary_sc_hsr__srdfrtp_1] 1]] 0.48 0.48 [dict get $d col_pitch_sites] [dict get $d lu_um]]
} -result {1 {50 62 62} 62}

test tapfit-1.2b {every cell narrower than a slot of the widest pitch has kit cells beside it there} -body {
  set none {}
  dict for {c r} $::tf::rows {
    if {$c ne "sky130_icary_sc_hsr__srdfrtp_1" && [lindex $r 6] == 0} { lappend none $c }
  }
  list [lindex [dict get $::tf::rows kit] 5] $none
} -result {62 {}}
test tapfit-1.3 {each slot of a row is exactly the pitch: our tap, the cell, kit cells, in rows N and MX} -body {
  set place [::icary::readfile [file join $::t::B gds tapfit_sky130_icary_sc_hsr__srdfxtp_1.place]]
  set r [regexp -all -inline -line {^row (N|MX) (.*)$} $place]
  set lef [::icary::readfile [file join $::env(FLOW_HOME) platforms sky130hs lef sky130_fd_sc_hs_merged.lef]]
  set w {sky130_icary_sc_hsr__tapkapwrvgnd_1 0.48 sky130_icary_sc_hsr__srdfxtp_1 23.52}
  foreach m {sky130_fd_sc_hs__inv_1 sky130_fd_sc_hs__fill_1} {
    set i [string first "MACRO $m\n" $lef]
    regexp -start $i {\n\s+SIZE\s+(\S+)\s+BY} $lef -> x
    dict set w $m $x
  }
  set out {}
  foreach {- o cells} $r {
    # the slot: from the first tap to the second
    set k [lsearch -start 1 $cells sky130_icary_sc_hsr__tapkapwrvgnd_1]
    set s 0.0
    foreach c [lrange $cells 0 [expr {$k - 1}]] { set s [expr {$s + [dict get $w $c]}] }
    lappend out $o [format %.2f $s] [lindex $cells 1]
  }
  set out
} -result {N 24.00 sky130_icary_sc_hsr__srdfxtp_1 MX 24.00 sky130_icary_sc_hsr__srdfxtp_1}

# the report on a copy of the DRC results: one count raised, one removed
proc ::tf::report {edit} {
  variable tmp
  variable layouts
  set d [file join $tmp r]
  file delete -force $d
  file mkdir [file join $d drc]
  foreach n $layouts {
    foreach k {magic klayout} { file copy [file join $::t::B reports drc $n.$k.txt] [file join $d drc $n.$k.txt] }
  }
  uplevel 1 [list set d $d]
  uplevel 1 $edit
  set out [file join $tmp tapfit.txt]
  file delete $out
  set rc [catch {exec tclsh [file join $::t::root scripts summary.tcl] tapfit $d $out [file join $::t::B gds] {*}$layouts 2>@1} m]
  list $rc [expr {[file exists $out] ? [lindex [split [string trim [::icary::readfile $out]] \n] end] : [lindex [split $m \n] 0]}]
}
test tapfit-2.1 {one cell with one Magic error: the report names it and does not say every cell is clean} -body {
  ::tf::report { ::icary::writefile [file join $d drc tapfit_sky130_icary_sc_hsr__srdfrtp_1.magic.txt] "total 1\n" }
} -result {0 {tap fit: 1 of 23 not clean: tapfit_sky130_icary_sc_hsr__srdfrtp_1}}
test tapfit-2.2 {a DRC result removed, or garbled, is an error, never a clean row} -body {
  list [::tf::report { file delete [file join $d drc tapfit_kit.klayout.txt] }] \
       [::tf::report { ::icary::writefile [file join $d drc tapfit_kit.klayout.txt] "totl 0\n" }]
} -match glob -result {{1 {summary.tcl tapfit: */tapfit_kit.klayout.txt is missing}} {1 {summary.tcl tapfit: tapfit_kit.klayout.txt has no total}}}

::t::finish
