# scripts/char.tcl -- characterisation entry points (tclsh); see mk/char.mk.
#   tclsh scripts/char.tcl extract CELL GDS OUTDIR
#   tclsh scripts/char.tcl cell CELL CORNER GDS RCNETLIST OUTDIR   -> OUTDIR/CELL.CORNER.{lib,dat,sp}
#   tclsh scripts/char.tcl merge CORNER OUT FRAGMENT...            (fragments in cell-list order)
#   tclsh scripts/char.tcl libcheck REPORT CORNER:COMMITTED:REGENERATED ...
#   tclsh scripts/char.tcl resim CELL CORNER GDS RCNETLIST LIB OUT     -> OUT (.txt) + OUT.dat
#   tclsh scripts/char.tcl resim-summary REPORT MUTDIR REGENDIR RESIMFILE...
#   tclsh scripts/char.tcl kitcompare OUT LIB DATDIR
# Exit 1 on any error (message on stderr).
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require icary

namespace eval ::charmain {}

proc ::charmain::extract {cell gds outdir} {
  set r [::icary::tools::extract $gds $cell $outdir]
  puts "extract $cell: [dict get $r rc] ($::icary::tools::last_ms(extract) ms)"
}

proc ::charmain::cell {cell corner gds rc outdir} {
  file mkdir $outdir
  set t0 [clock milliseconds]
  set res [::icary::char::characterise $cell $corner $rc $gds $outdir]
  ::icary::writefile [file join $outdir $cell.$corner.dat] "$res\n"
  ::icary::writefile [file join $outdir $cell.$corner.lib] [::icary::char::fragment $res]
  puts [format "char %s %s: %.1f s" $cell $corner [expr {([clock milliseconds] - $t0) / 1000.0}]]
}

proc ::charmain::merge {corner out args} {
  set frags [lmap f $args {::icary::readfile $f}]
  ::icary::writefile $out [::icary::char::merge $corner $frags]
}

# libcheck: for each corner, OpenSTA and yosys read the committed library
# (errors, warnings listed), the committed library equals the regenerated
# one (structure exact, numbers within config compare_tolerance); then the checkers are shown to
# catch damaged copies built under the report's directory:
#   syntax  -- one closing brace removed: OpenSTA and yosys must report an error
#   number  -- one cell_rise value halved: the equality check must fail
proc ::charmain::libcheck {report args} {
  set tol [::icary::char::config compare_tolerance]
  set dir [file join [file dirname [file normalize $report]] libcheck]
  file mkdir $dir
  set t ""
  set ok 1
  foreach spec $args {
    lassign [split $spec :] corner committed regen
    set lib [file tail $committed]
    if {![file isfile $committed]} {
      append t "corner $corner committed $committed MISSING\n"
      set ok 0
      continue
    }
    set ctext [::icary::readfile $committed]
    set sta [::icary::char::sta_check $committed $dir]
    set ys [::icary::char::yosys_check $committed $dir]
    set cmp [::icary::char::compare $ctext [::icary::readfile $regen] $tol]
    set ncells [llength [::icary::char::cellnames]]
    append t "corner $corner\n"
    append t "  sta_rc [dict get $sta rc] cells [dict get $sta cells] errors [llength [dict get $sta errors]] warnings [llength [dict get $sta warnings]]\n"
    foreach w [concat [dict get $sta errors] [dict get $sta warnings]] { append t "    sta: $w\n" }
    append t "  yosys_rc [dict get $ys rc] cells [dict get $ys cells] errors [llength [dict get $ys errors]] warnings [llength [dict get $ys warnings]]\n"
    foreach w [concat [dict get $ys errors] [dict get $ys warnings]] { append t "    yosys: $w\n" }
    append t "  equal [dict get $cmp same] ([dict get $cmp why])\n"
    if {[dict get $sta rc] || [llength [dict get $sta errors]] || [dict get $sta cells] != $ncells} { set ok 0 }
    if {[dict get $ys rc] || [llength [dict get $ys errors]]} { set ok 0 }
    if {![dict get $cmp same]} { set ok 0 }
    # damaged copies
    set k [string last "\}" [string trimright $ctext]]
    set broken [string replace $ctext $k $k ""]
    set bf [file join $dir syntax_$lib]
    ::icary::writefile $bf $broken
    set sta2 [::icary::char::sta_check $bf $dir]
    set ys2 [::icary::char::yosys_check $bf $dir]
    set c1 [expr {[dict get $sta2 rc] != 0 || [llength [dict get $sta2 errors]] > 0}]
    set c2 [expr {[dict get $ys2 rc] != 0 || [llength [dict get $ys2 errors]] > 0}]
    append t "  mutant_syntax sta_caught $c1 yosys_caught $c2\n"
    set nf [file join $dir number_$lib]
    ::icary::writefile $nf [halve $ctext]
    set cmp2 [::icary::char::compare [::icary::readfile $nf] [::icary::readfile $regen] $tol]
    set c3 [expr {![dict get $cmp2 same]}]
    append t "  mutant_number equality_caught $c3 ([dict get $cmp2 why])\n"
    if {!$c1 || !$c2 || !$c3} { set ok 0 }
  }
  ::icary::writefile $report "verdict [expr {$ok ? "pass" : "FAIL"}]\ntolerance $tol\n$t"
}

# halve -- the text with the first number of the first cell_rise values
# halved (the damaged copy of the equality check).
proc ::charmain::halve {text} {
  set a [string first "cell_rise (" $text]
  set b [string first "values (\"" $text $a]
  set s [expr {$b + 9}]
  regexp -start $s -indices {\A[-0-9.eE+]+} $text m
  lassign $m x y
  set v [string range $text $x $y]
  return [string replace $text $x $y [format %.6g [expr {$v / 2.0}]]]
}

# resim: simulate every arc of CELL once more, from a fresh deck, at the
# off-grid point of config resim (geometric mean of two neighbouring slews
# and of two neighbouring loads) and compare with the bilinear interpolation
# of LIB's tables.  OUT: "key value" lines then one line per arc/table;
# OUT.dat: the simulated values (for the mutant check).
proc ::charmain::resim {cell corner gds rc lib out} {
  set cfg [::icary::char::config resim]
  lassign [dict get $cfg slew_between] s1 s2
  lassign [dict get $cfg load_between] l1 l2
  set slews [::icary::char::config slews]
  set loads [::icary::char::config loads $cell]
  set slew [expr {sqrt([lindex $slews $s1] * [lindex $slews $s2])}]
  set load [expr {sqrt([lindex $loads $l1] * [lindex $loads $l2])}]
  set info [::icary::char::cellinfo $cell]
  lassign [::icary::char::size $gds $cell] w
  set plan [::icary::char::plan $info $corner $rc $w [list [list $slew $load]]]
  set dir [file dirname [file normalize $out]]
  set raw [::icary::char::simulate $plan [file join $dir $cell.$corner.resim.sp]]
  set meas [::icary::char::reduce $plan $raw $info $corner]
  ::icary::writefile $out.dat "slew $slew load $load meas [list $meas]\n"
  ::icary::writefile $out [evaluate $cell $lib $slew $load $meas [dict get $cfg tolerance]]
}

proc ::charmain::evaluate {cell lib slew load meas tol} {
  set cg [::icary::char::cellgroup [::icary::char::parse [::icary::readfile $lib]] $cell]
  set worst 0.0
  set lines ""
  foreach m $meas {
    set arc [dict get $m arc]
    foreach {tab key} {cell_rise rise cell_fall fall rise_transition rise_tran fall_transition fall_tran} {
      set tb [::icary::char::lookup $cg [dict get $arc to] [dict get $arc from] $tab]
      set v [::icary::char::interp $tb $slew $load]
      set s [dict get $m $key]
      set e [expr {abs($v - $s) / $s}]
      set worst [expr {max($worst, $e)}]
      append lines [format "%s %s->%s %-16s sim %.5f lib %.5f err %5.2f %%\n" $cell [dict get $arc from] [dict get $arc to] $tab $s $v [expr {100 * $e}]]
    }
  }
  set verdict [expr {$worst <= $tol ? "pass" : "FAIL"}]
  return [format "verdict %s\nworst %.4f\ntolerance %g\nslew %.5f\nload %.5f\nlib %s\n%s" $verdict $worst $tol $slew $load $lib $lines]
}

# resim-summary: collect the per-cell reports; then the mutant: a copy of a
# committed library with the cell_rise value of the first resim cell that
# carries the largest interpolation weight at the resim point halved; the
# re-simulation check against it must fail.
proc ::charmain::resim-summary {report mutdir regendir args} {
  file mkdir $mutdir
  set t ""
  set ok 1
  foreach f $args {
    set d [dict create]
    foreach l [split [::icary::readfile $f] \n] {
      if {[regexp {^(verdict|worst|lib) (.*)$} $l -> k v]} { dict set d $k $v }
    }
    set name [file rootname [file tail $f]]
    append t [format "%-40s %s worst %5.2f %%\n" $name [dict get $d verdict] [expr {100 * [dict get $d worst]}]]
    if {[dict get $d verdict] ne "pass"} { set ok 0 }
  }
  # mutant on the first report's cell and library
  set f [lindex $args 0]
  lassign [split [file rootname [file tail $f]] .] cell corner
  set dat [::icary::readfile $f.dat]
  set lib ""
  foreach l [split [::icary::readfile $f] \n] { regexp {^lib (.*)$} $l -> lib }
  set text [::icary::readfile $lib]
  set slew [dict get $dat slew]
  set load [dict get $dat load]
  set meas [dict get $dat meas]
  set arc [dict get [lindex $meas 0] arc]
  set cg [::icary::char::cellgroup [::icary::char::parse $text] $cell]
  set tb [::icary::char::lookup $cg [dict get $arc to] [dict get $arc from] cell_rise]
  set best {}
  foreach w [::icary::char::weights $tb $slew $load] {
    if {$best eq "" || [lindex $w 2] > [lindex $best 2]} { set best $w }
  }
  lassign $best row col wt
  set mtext [halvecell $text $cell [dict get $arc to] [dict get $arc from] $row $col]
  set mf [file join $mutdir [file tail $lib]]
  ::icary::writefile $mf $mtext
  set tol [::icary::char::config resim tolerance]
  set r [evaluate $cell $mf $slew $load $meas $tol]
  set caught [regexp {^verdict FAIL} $r]
  if {!$caught} { set ok 0 }
  append t "mutant $cell [dict get $arc from]->[dict get $arc to] cell_rise\[$row,$col\] halved (weight [format %.2f $wt]) in $mf: resim [expr {$caught ? "FAIL (caught)" : "pass (NOT caught)"}]\n"
  # the same damaged copy against the regenerated library: must differ
  set cmp [::icary::char::compare $mtext [::icary::readfile [file join $regendir [file tail $lib]]] [::icary::char::config compare_tolerance]]
  set caught2 [expr {![dict get $cmp same]}]
  if {!$caught2} { set ok 0 }
  append t "mutant equality check: [expr {$caught2 ? "differs (caught)" : "equal (NOT caught)"}] ([dict get $cmp why])\n"
  ::icary::writefile $report "verdict [expr {$ok ? "pass" : "FAIL"}]\nmutant_caught $caught\nmutant_equality_caught $caught2\n$t"
}

# halvecell -- text with value [row,col] of the cell_rise table of
# related -> pin of cell halved.
proc ::charmain::halvecell {text cell pin related row col} {
  set sec [::icary::char::cellsection $text $cell]
  set a [string first $sec $text]
  set p [string first "pin (\"$pin\")" $text $a]
  set r [string first "related_pin : \"$related\"" $text $p]
  set c [string first "cell_rise (" $text $r]
  set v [string first "values (" $text $c]
  set e [string first ");" $text $v]
  set body [string range $text $v $e]
  set rows [regexp -all -inline {"[^"]*"} $body]
  set rt [string trim [lindex $rows $row] \"]
  set vals [split [string map {" " ""} $rt] ,]
  lset vals $col [format %.6g [expr {[lindex $vals $col] / 2.0}]]
  set newrow "\"[join $vals {, }]\""
  set ra [string first [lindex $rows $row] $text $v]
  return [string replace $text $ra [expr {$ra + [string length [lindex $rows $row]] - 1}] $newrow]
}

proc ::charmain::kitcompare {out lib datdir} {
  source [file join $::icary::root scripts kitcompare.tcl]
  ::icary::writefile $out [::kitcompare::report $lib $datdir]
}

set cmd [lindex $argv 0]
if {[info commands ::charmain::$cmd] eq "" || $cmd eq ""} {
  puts stderr "usage: tclsh scripts/char.tcl extract|cell|merge|libcheck|resim|resim-summary|kitcompare ..."
  exit 2
}
try {
  ::charmain::$cmd {*}[lrange $argv 1 end]
} on error {msg opts} {
  puts stderr "ERROR [dict get $opts -errorcode]: $msg"
  exit 1
}
