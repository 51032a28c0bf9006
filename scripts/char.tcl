# scripts/char.tcl -- characterisation entry points (tclsh); see mk/char.mk.
#   tclsh scripts/char.tcl extract CELL GDS OUTDIR
#   tclsh scripts/char.tcl cell CELL CORNER GDS RCNETLIST OUTDIR   -> OUTDIR/CELL.CORNER.{lib,dat,sp}
#   tclsh scripts/char.tcl merge CORNER OUT FRAGMENT...            (fragments in cell-list order)
#   tclsh scripts/char.tcl libcheck REPORT CORNER:COMMITTED:REGENERATED ...
#         (REGENERATED: the merged library, or sample=FRAGMENT,FRAGMENT,...)
#   tclsh scripts/char.tcl resim CELL CORNER GDS RCNETLIST LIB OUT     -> OUT (.txt) + OUT.dat
#   tclsh scripts/char.tcl resim-summary REPORT MUTDIR REGENDIR RESIMFILE...
#   tclsh scripts/char.tcl kitcompare OUT LIB DATDIR
#   tclsh scripts/char.tcl staseq REPORT LIB HSLIB NETLIST
#   tclsh scripts/char.tcl bisectcheck CELL CORNER GDS RCNETLIST LIB OUT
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
# one (structure exact, numbers within config compare_tolerance) -- or, for
# a corner given as sample=F,F,... (char/config.tcl ci: a corner make test
# does not characterise whole), each regenerated cell group F appears in
# the committed library byte for byte; then the checkers are shown to
# catch damaged copies built under the report's directory:
#   syntax  -- one closing brace removed: OpenSTA and yosys must report an error
#   number  -- one table value halved (the first cell_rise; at a sample
#              corner the first table of the first sample cell): the
#              equality check must fail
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
    set frags {}
    if {[string match sample=* $regen]} {
      set frags [lmap f [split [string range $regen 7 end] ,] {::icary::readfile $f}]
      set cmp [sample_compare $ctext $frags]
    } else {
      set cmp [::icary::char::compare $ctext [::icary::readfile $regen] $tol]
    }
    set ncells [llength [::icary::char::cellnames]]
    append t "corner $corner\n"
    append t "  sta_rc [dict get $sta rc] cells [dict get $sta cells] errors [llength [dict get $sta errors]] warnings [llength [dict get $sta warnings]]\n"
    foreach w [concat [dict get $sta errors] [dict get $sta warnings]] { append t "    sta: $w\n" }
    append t "  yosys_rc [dict get $ys rc] cells [dict get $ys cells] errors [llength [dict get $ys errors]] warnings [llength [dict get $ys warnings]]\n"
    foreach w [concat [dict get $ys errors] [dict get $ys warnings]] { append t "    yosys: $w\n" }
    append t "  [expr {[llength $frags] ? "sample" : "full"}] equal [dict get $cmp same] ([dict get $cmp why])\n"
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
    if {[llength $frags]} {
      ::icary::writefile $nf [halve $ctext [string first [lindex $frags 0] $ctext]]
      set cmp2 [sample_compare [::icary::readfile $nf] $frags]
    } else {
      ::icary::writefile $nf [halve $ctext]
      set cmp2 [::icary::char::compare [::icary::readfile $nf] [::icary::readfile $regen] $tol]
    }
    set c3 [expr {![dict get $cmp2 same]}]
    append t "  mutant_number equality_caught $c3 ([dict get $cmp2 why])\n"
    if {!$c1 || !$c2 || !$c3} { set ok 0 }
  }
  ::icary::writefile $report "verdict [expr {$ok ? "pass" : "FAIL"}]\ntolerance $tol\n$t"
}

# sample_compare -- each regenerated cell group (fragment) is in the
# committed text byte for byte: {same 0|1 why}
proc ::charmain::sample_compare {ctext frags} {
  foreach f $frags {
    if {![regexp {cell \("?([^")]+)"?\)} $f -> cell]} { set cell ? }
    if {[string first $f $ctext] < 0} {
      return [dict create same 0 why "the regenerated group of $cell is not in the committed library byte for byte"]
    }
  }
  return [dict create same 1 why "[llength $frags] sample cells regenerated, each group in the committed library byte for byte"]
}

# halve -- the text with the first number of the first cell_rise values
# (from `start`: the first table values) halved (the damaged copy of the
# equality check).
proc ::charmain::halve {text {start -1}} {
  if {$start >= 0} {
    set a $start
  } else {
    set a [string first "cell_rise (" $text]
  }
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
      # a clear arc (RESET_B->Q) has only the falling tables
      if {![dict exists $m $key]} continue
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

# staseq: OpenSTA times a small netlist (tests/cases/char-sta/seqpair.v: two
# of our flip-flops with a kit hs inv_1 between them) with our tt library
# and the kit hs library, and the arcs it uses must be ours: the CLK->Q
# delay of ff1 equals the bilinear interpolation of our cell_rise /
# cell_fall table at the reported slew and load (0.5 %), the setup and hold
# times at ff2/D equal our rise/fall constraints (1e-4 ns), for both D
# edges.  Yosys must import the library without -lib too (ff models).
# Damaged copies, each must be caught: the setup_rising groups removed;
# every CLK->Q cell_rise / cell_fall value of srdfxtp_1 doubled.
proc ::charmain::staseq {report lib hslib netlist} {
  set dir [file join [file dirname [file normalize $report]] staseq]
  file mkdir $dir
  set text [::icary::readfile $lib]
  set r [staseq_eval $lib $hslib $netlist $dir $text]
  set ok [dict get $r ok]
  set t "lib [file tail $lib] + hs [file tail $hslib], netlist [file tail $netlist]\n[dict get $r text]"
  set ys [::icary::char::yosys_full $lib $dir]
  append t "yosys_full rc [dict get $ys rc] cells [dict get $ys cells] errors [llength [dict get $ys errors]] warnings [llength [dict get $ys warnings]]\n"
  foreach w [concat [dict get $ys errors] [dict get $ys warnings]] { append t "  yosys: $w\n" }
  if {[dict get $ys rc] || [llength [dict get $ys errors]] || [dict get $ys cells] != [llength [::icary::char::cellnames]]} { set ok 0 }
  # damaged copies
  set m1 [dropgroups $text "timing_type : setup_rising;"]
  set f1 [file join $dir nosetup_[file tail $lib]]
  ::icary::writefile $f1 $m1
  set r1 [staseq_eval $f1 $hslib $netlist $dir $text]
  set c1 [expr {![dict get $r1 ok] && $m1 ne $text}]
  append t "mutant_nosetup caught $c1 ([lindex [dict get $r1 why] 0])\n"
  set sec [::icary::char::cellsection $text sky130_icary_sc_hsr__srdfxtp_1]
  set a [string first $sec $text]
  set msec $sec
  foreach tab {cell_rise cell_fall} {
    set p 0
    while {[set p [string first "$tab (" $msec $p]] >= 0} {
      set v [string first "values (" $msec $p]
      set e [string first ");" $msec $v]
      set body [string range $msec $v $e]
      set nb [regsub -all {[0-9.]+(?:e[-+]?[0-9]+)?} [string range $body 7 end] {[expr {2 * &}]}]
      set nb "values [subst $nb]"
      set msec [string replace $msec $v $e $nb]
      set p [expr {$v + [string length $nb]}]
    }
  }
  set m2 [string replace $text $a [expr {$a + [string length $sec] - 1}] $msec]
  set f2 [file join $dir delay_[file tail $lib]]
  ::icary::writefile $f2 $m2
  set r2 [staseq_eval $f2 $hslib $netlist $dir $text]
  set c2 [expr {![dict get $r2 ok] && $m2 ne $text}]
  append t "mutant_delay caught $c2 ([lindex [dict get $r2 why] 0])\n"
  if {!$c1 || !$c2} { set ok 0 }
  ::icary::writefile $report "verdict [expr {$ok ? "pass" : "FAIL"}]\n$t"
}

# dropgroups: text without every group "timing () { ... }" that contains
# needle (brace matched).
proc ::charmain::dropgroups {text needle} {
  while {[set n [string first $needle $text]] >= 0} {
    set a [string last "timing () \{" $text $n]
    set i [expr {[string first "\{" $text $a] + 1}]
    set depth 1
    while {$depth > 0} {
      set o [string first "\{" $text $i]
      set c [string first "\}" $text $i]
      if {$o >= 0 && $o < $c} { incr depth; set i [expr {$o + 1}] } else { incr depth -1; set i [expr {$c + 1}] }
    }
    set ls [string last "\n" $text $a]
    set text [string replace $text [expr {$ls + 1}] $i ""]
  }
  return $text
}

# staseq_eval: run OpenSTA on the netlist with lib + hslib; compare what it
# reports with the tables of ref (the committed library text).
# Result {ok 0|1 text <lines> why <list of failures>}.
proc ::charmain::staseq_eval {lib hslib netlist dir ref} {
  set slew 0.1
  set script [file join $dir [file tail $lib].sta.tcl]
  set body "read_liberty [file normalize $lib]\nread_liberty [file normalize $hslib]\n"
  append body "read_verilog [file normalize $netlist]\nlink_design seqpair\n"
  append body "create_clock -name clk -period 5 \[get_ports clk\]\nset_clock_transition $slew \[get_clocks clk\]\n"
  append body "set_input_transition $slew \[get_ports {d sleep_b rst_b}\]\n"
  append body "set_input_delay 0 -clock clk \[get_ports {d sleep_b rst_b}\]\nset_output_delay 0 -clock clk \[get_ports q\]\n"
  append body "set_load 0.01 \[get_ports q\]\n"
  foreach pd {max min} {
    foreach e {rise fall} {
      append body "puts \"PATH $pd $e\"\nreport_checks -from \[get_pins ff1/CLK\] -${e}_to \[get_pins ff2/D\] -path_delay $pd -fields {slew cap} -digits 5\n"
    }
  }
  ::icary::writefile $script $body
  set r [::icary::tools::_run char::staseq [list sta -no_init -exit $script] $script.log]
  set out [dict get $r out]
  set why {}
  set t ""
  set errs [lsearch -all -inline -regexp [split $out \n] {(?i)^\s*(error|warning)}]
  append t "sta_rc [dict get $r rc] errors+warnings [llength $errs]\n"
  foreach w $errs {
    set w [string map [list [file normalize $dir]/ ""] [string trim $w]]
    append t "  sta: $w\n"
    lappend why "sta: $w"
  }
  if {[dict get $r rc]} { lappend why "sta exit [dict get $r rc]" }
  set cg1 [::icary::char::parse [::icary::char::cellsection $ref sky130_icary_sc_hsr__srdfxtp_1]]
  set cg2 [::icary::char::parse [::icary::char::cellsection $ref sky130_icary_sc_hsr__srdfrtp_1]]
  set parts [regexp -all -inline -indices {PATH (max|min) (rise|fall)} $out]
  set n 0
  foreach {pd e} {max rise max fall min rise min fall} {
    set a [string first "PATH $pd $e" $out]
    set b [string first "PATH" $out [expr {$a + 5}]]
    set sec [string range $out $a [expr {$b < 0 ? "end" : $b - 1}]]
    if {$a < 0 || ![regexp {\n\s*([0-9.]+)\s+([0-9.]+)\s+([0-9.]+)\s+[0-9.]+\s+([\^v])\s+ff1/Q \(sky130_icary_sc_hsr__srdfxtp_1\)} $sec -> cap qslew dly edge]} {
      lappend why "$pd D $e: no ff1/Q (srdfxtp_1) CLK->Q arc in the path"
      append t "path $pd D $e: no ff1 CLK->Q arc\n"
      continue
    }
    set tab [expr {$edge eq "^" ? "cell_rise" : "cell_fall"}]
    set exp [::icary::char::interp [::icary::char::lookup $cg1 Q CLK $tab] $slew $cap]
    set err [expr {abs($dly - $exp) / $exp}]
    append t [format "path %s D %s: ff1 CLK->Q %s %.5f ns (our %s at slew %g, load %.5f pF: %.5f, %.3f %%)" $pd $e $edge $dly $tab $slew $cap $exp [expr {100 * $err}]]
    if {$err > 0.005} { lappend why "$pd D $e: CLK->Q $dly ns is not our $tab ($exp)" }
    set kind [expr {$pd eq "max" ? "setup" : "hold"}]
    set ctab [lindex [::icary::char::groups [lindex [::icary::char::groups $cg2 pin D] 0] timing] [expr {$pd eq "max" ? 0 : 1}]]
    set cexp [lindex [::icary::char::attr [lindex [::icary::char::groups $ctab ${e}_constraint] 0] values] 0]
    if {![regexp "\n\\s*(-?\[0-9.\]+)\\s+-?\[0-9.\]+\\s+library $kind time" $sec -> cval]} {
      append t ", no library $kind time\n"
      lappend why "$pd D $e: no library $kind time at ff2/D"
      continue
    }
    set cval [expr {$kind eq "setup" ? -$cval : $cval}]
    append t [format ", %s %.5f ns (our %s_constraint %s)\n" $kind $cval $e $cexp]
    if {abs($cval - $cexp) > 1e-4} { lappend why "$pd D $e: $kind $cval ns is not our $e constraint ($cexp)" }
    incr n
  }
  return [dict create ok [expr {![llength $why] && $n == 4}] text $t why $why]
}

# bisectcheck: the method check of the searches' hints (tcl/icary/char.tcl
# _bisect) on one cell: every search of CELL at CORNER run with the
# committed answer (LIB) moved by one grid step, alternately up and down:
# the two runs of each damaged hint must refuse it, the bisection then runs
# whole, and its answer must be the committed one -- so the full search
# (the method without hints) gives the committed figures, which make test's
# hinted characterisation gives too (libcheck, committed == regenerated).
proc ::charmain::bisectcheck {cell corner gds rc lib out} {
  set h [::icary::char::hints $cell $corner $lib]
  if {![dict size $h]} { return -code error "bisectcheck: $lib holds no constraint or pulse width of $cell" }
  set shift {}
  set i 0
  foreach what [lsort [dict keys $h]] { dict set shift $what [expr {$i % 2 ? -1 : 1}]; incr i }
  set dir [file dirname [file normalize $out]]
  set r [::icary::char::searches $cell $corner $rc $gds $dir [dict create hints $h hintshift $shift] bisectcheck]
  set ok 1
  set L {}
  foreach what [lsort [dict keys $h]] {
    set c [::icary::char::_n [dict get $h $what]]
    if {![dict exists $r $what]} {
      set ok 0
      lappend L [format "%-11s %10s %5s %10s %4s %s" $what $c [dict get $shift $what] - - "not searched"]
      continue
    }
    set f [::icary::char::_n [dict get $r $what value]]
    set u [dict get $r $what used]
    set good [expr {$f eq $c && !$u}]
    if {!$good} { set ok 0 }
    lappend L [format "%-11s %10s %5s %10s %4s %s" $what $c [format %+d [dict get $shift $what]] $f $u [expr {$good ? "ok" : ($u ? "damaged hint taken" : "differs from the committed figure")}]]
  }
  set t "verdict [expr {$ok ? "pass" : "fail"}]\ncell $cell\ncorner $corner\n"
  append t "# each search with the committed answer moved by one grid step (shift): the hint must be refused\n"
  append t "# (used 0), the whole bisection run, and its answer must be the committed figure (ns)\n"
  append t [format "%-11s %10s %5s %10s %4s %s\n" search committed shift found used check]
  append t "[join $L \n]\n"
  ::icary::writefile $out $t
}

proc ::charmain::kitcompare {out lib datdir} {
  source [file join $::icary::root scripts kitcompare.tcl]
  ::icary::writefile $out [::kitcompare::report $lib $datdir]
}

set cmd [lindex $argv 0]
if {[info commands ::charmain::$cmd] eq "" || $cmd eq ""} {
  puts stderr "usage: tclsh scripts/char.tcl extract|cell|merge|libcheck|resim|resim-summary|kitcompare|staseq|bisectcheck ..."
  exit 2
}
try {
  ::charmain::$cmd {*}[lrange $argv 1 end]
} on error {msg opts} {
  puts stderr "ERROR [dict get $opts -errorcode]: $msg"
  exit 1
}
