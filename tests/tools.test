# tools.test -- ::icary::tools wrappers (Magic DRC, KLayout DRC, extraction,
# netgen LVS, ngspice), each shown passing and catching a planted fault.
# Kit cells are read where they lie ($PDK_ROOT/sky130A/libs.ref/...); every
# generated file goes into build/test-tools/ (cleaned at the start).
#
# Run alone:  tclsh tests/tools.test      (exit 1 on any failure)

package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require icary

set ::T [file join $::icary::root build test-tools]
file delete -force $::T
file mkdir $::T

set ::HDGDS [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd gds sky130_fd_sc_hd.gds]
set ::HDSPICE [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set ::INV sky130_fd_sc_hd__inv_1
set ::times {}

# timed name script -- run script in the caller, record the wrapper's wall time.
proc timed {name script} {
  set t0 [clock milliseconds]
  set r [uplevel 1 $script]
  lappend ::times $name [expr {[clock milliseconds] - $t0}]
  return $r
}

# Fixtures: one Magic session reads the hd library GDS where it lies and
# writes two rows (tap | inv_1 | tap):
#   row_ok  -- clean;
#   row_bad -- plus an instance of cell met1_sliver holding a 0.10 x 2.00 um
#              met1 rectangle (m1.1 width < 0.14 um) inside a SUBCELL;
# and the kit's dfxtp_1 alone (dfxtp_1.gds, the pinned-extraction test).
set ::MKGDS [file join $::T mkrows.tcl]
::icary::writefile $::MKGDS [string map [list @HDGDS@ $::HDGDS @T@ $::T] {
if {[catch {
  drc off
  gds read @HDGDS@
  snap internal
  load met1_sliver -silent
  box values 0 0 20 400
  paint met1
  foreach {name bad} {row_ok 0 row_bad 1} {
    load $name -silent
    set x 0
    foreach sub {sky130_fd_sc_hd__tapvpwrvgnd_1 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__tapvpwrvgnd_1} {
      load $sub -silent
      set fb [property FIXED_BBOX]
      load $name -silent
      box $x 0 $x 0
      getcell $sub child [lindex $fb 0] [lindex $fb 1]
      set x [expr {$x + [lindex $fb 2] - [lindex $fb 0]}]
    }
    if {$bad} { box 60 100 60 100; getcell met1_sliver child 0 0 }
    gds write @T@/$name.gds
  }
  load sky130_fd_sc_hd__dfxtp_1 -silent
  gds write @T@/dfxtp_1.gds
} m]} { puts stderr "mkrows: $m"; exit 1 }
quit -noprompt
}]
set ::fixlog ""
set r [::icary::tools::_run mkrows [list magic -dnull -noconsole -rcfile \
    [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc] $::MKGDS] \
    [file join $::T mkrows.log]]
testConstraint rows [expr {[dict get $r rc] == 0 && [file isfile $::T/row_ok.gds] && [file isfile $::T/row_bad.gds]}]

test tools-0.1 {fixture rows were written} -body {
  list [file isfile $::T/row_ok.gds] [file isfile $::T/row_bad.gds]
} -result {1 1}

# ------------------------------------------------------------ Magic DRC

test tools-1.1 {magic_drc: tap|inv_1|tap row is clean} -constraints rows -body {
  timed magic_drc/ok {::icary::tools::magic_drc $::T/row_ok.gds row_ok $::T/drc/row_ok.magic.drc}
} -result {total 0 rules {}}

test tools-1.2 {magic_drc: met1 sliver inside a subcell instance is counted (m1.1)} -constraints rows -body {
  set d [timed magic_drc/bad {::icary::tools::magic_drc $::T/row_bad.gds row_bad $::T/drc/row_bad.magic.drc}]
  set why [dict keys [dict get $d rules]]
  list [dict get $d total] [llength $why] [string match *(met1.1)* [lindex $why 0]]
} -result {1 1 1}

test tools-1.3 {magic_drc: hierarchical count equals the flattened count} -constraints rows -body {
  set h [::icary::tools::magic_drc $::T/row_bad.gds row_bad $::T/drc/row_bad.magic.drc]
  set f [timed magic_drc/flat {::icary::tools::magic_drc $::T/row_bad.gds row_bad $::T/drc/row_bad.flat.drc 1}]
  expr {$h eq $f}
} -result 1

test tools-1.4 {magic_drc: report file format} -constraints rows -body {
  ::icary::readfile $::T/drc/row_bad.magic.drc
} -match regexp -result {^total 1\n1\tMetal1 width < 0\.14um \(met1\.1\)\n$}

test tools-1.5 {magic_drc: unknown top cell is an error, no report left} -constraints rows -body {
  set rep $::T/drc/nocell.drc
  list [catch {::icary::tools::magic_drc $::T/row_ok.gds no_such_cell $rep} m] \
    [string match {*magic_drc: Magic failed*no_such_cell*not found*} $m] [file exists $rep]
} -result {1 1 0}

test tools-1.6 {magic_drc: missing GDS is an argument error} -body {
  catch {::icary::tools::magic_drc $::T/nothere.gds x $::T/drc/x.drc} m
  set m
} -match glob -result {::icary::tools::magic_drc: argument gds=* is not a readable file; expected a GDS file}

test tools-1.7 {magic_drc: malformed reports are rejected} -body {
  set bad1 $::T/drc/bad1.drc; ::icary::writefile $bad1 "totl 0\n"
  set bad2 $::T/drc/bad2.drc; ::icary::writefile $bad2 "total 2\n1\tsomething\n"
  set bad3 $::T/drc/bad3.drc; ::icary::writefile $bad3 "total 1\none\tsomething\n"
  list [catch {::icary::tools::_parse_magic_report magic_drc $bad1} m1] \
       [catch {::icary::tools::_parse_magic_report magic_drc $bad2} m2] \
       [catch {::icary::tools::_parse_magic_report magic_drc $bad3} m3] \
       [catch {::icary::tools::_parse_magic_report magic_drc $::T/drc/none.drc} m4] \
       [string match {*expected "total N"*} $m1] [string match {*sum to 1*} $m2] \
       [string match {*expected "count<TAB>why"*} $m3] [string match {*wrote no report*} $m4]
} -result {1 1 1 1 1 1 1 1}

# ------------------------------------------------------------ KLayout DRC

# (both rows in one KLayout process: klayout_drc_batch, as make's batches)
test tools-2.1 {klayout_drc: tap|inv_1|tap row is clean (a batch of two layouts)} -constraints rows -body {
  set ::klres [timed klayout_drc/batch {::icary::tools::klayout_drc_batch [list \
      [list $::T/row_ok.gds $::T/drc/row_ok.lyrdb row_ok] [list $::T/row_bad.gds $::T/drc/row_bad.lyrdb ""]]}]
  lindex $::klres 0
} -result {total 0 rules {}}

test tools-2.2 {klayout_drc: met1 sliver in a subcell reported as m1.1 (the batch's second layout)} -constraints rows -body {
  list [lindex $::klres 1] [file isfile $::T/drc/row_bad.lyrdb] [llength [glob -nocomplain $::T/drc/*.tmp*]]
} -result {{total 1 rules {m1.1 1}} 1 0}

test tools-2.3 {klayout_drc: a report with no rule categories means "checked nothing"} -body {
  set f $::T/drc/empty.lyrdb
  ::icary::writefile $f "<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<report-database>\n <categories>\n </categories>\n <cells>\n </cells>\n <items>\n </items>\n</report-database>\n"
  list [catch {::icary::tools::_parse_lyrdb klayout_drc $f x.gds ""} m] [string match {*checked nothing*} $m]
} -result {1 1}

test tools-2.4 {klayout_drc: wrong top cell is caught} -constraints rows -body {
  list [catch {::icary::tools::klayout_drc $::T/row_ok.gds $::T/drc/wrongtop.lyrdb no_such_cell} m] \
    [file exists $::T/drc/wrongtop.lyrdb]
} -result {1 0}

test tools-1.9 {tools run without the make jobserver} -body {
  set save [expr {[info exists ::env(MAKEFLAGS)] ? $::env(MAKEFLAGS) : ""}]
  set ::env(MAKEFLAGS) "r -j2 --jobserver-auth=fifo:/tmp/none"
  set r [::icary::tools::_run test [list env] ""]
  set after [info exists ::env(MAKEFLAGS)]
  if {$save eq ""} { unset ::env(MAKEFLAGS) } else { set ::env(MAKEFLAGS) $save }
  list [regexp -line {^MAKEFLAGS=} [dict get $r out]] $after
} -result {0 1}

# ------------------------------------------------------------ extraction

test tools-3.1 {extract: hd inv_1 read where it lies -> LVS, C-only, extresist and RC netlists, the RC one checked} -body {
  set ::EXT [timed extract/inv_1 {::icary::tools::extract $::HDGDS $::INV $::T/ext/$::INV}]
  set lvs [::icary::readfile [dict get $::EXT lvs]]
  set rc [::icary::readfile [dict get $::EXT rc]]
  list [regexp -all -line {^X\d+ .*sky130_fd_pr__(nfet_01v8|pfet_01v8_hvt) } $lvs] \
       [regexp -all -line {^[RC]\d+ } $lvs] \
       [expr {[regexp -all -line {^R\d+ } $rc] > 0}] [expr {[regexp -all -line {^C\d+ } $rc] > 0}] \
       [file isfile $::T/ext/$::INV/work/$::INV.ext] \
       [llength [glob -nocomplain -directory $::T *.ext]] \
       [file isfile [dict get $::EXT c]] [file isfile [dict get $::EXT raw]] [dict get $::EXT pex ok]
} -result {2 0 1 1 1 0 1 1 1}

# Magic 8.3.629 inflates capacitances 100-200x when RC extraction turns the
# options on one by one after `extract no all`: the hd inv_1 input must stay
# a few fF (kit Liberty: 2.4 fF), not the ~150 fF the broken order gave.
test tools-3.1b {extract: RC netlist capacitance on the inverter input is a few fF} -body {
  set total 0.0
  foreach line [split [::icary::readfile [dict get $::EXT rc]] \n] {
    if {[regexp {^C\d+\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b v]} {
      if {[string match A* $a] || [string match A* $b]} {
        regexp {^([0-9.eE+-]+)(f|a|p)?$} $v -> num unit
        set k [dict get {f 1e-15 a 1e-18 p 1e-12 {} 1} $unit]
        set total [expr {$total + $num * $k}]
      }
    }
  }
  list [expr {$total > 0.2e-15}] [expr {$total < 10e-15}]
} -result {1 1}

# Magic writes the C lines in a run-dependent order; canonical_caps makes
# two orders of the same set equal and keeps a changed value visible.
test tools-3.1c {extract: canonical_caps orders C lines, keeps values and the rest} -body {
  set a ".subckt x A B\nR0 A A.n1 10\nC0 B A 1f\nC1 A VGND 2f\nC2 B VGND 0\n.ends\n"
  set b ".subckt x A B\nR0 A A.n1 10\nC0 B VGND 0\nC1 A B 1f\nC2 VGND A 2f\n.ends\n"
  set c [string map {2f 3f} $b]
  set ca [::icary::tools::canonical_caps $a]
  list [expr {$ca eq [::icary::tools::canonical_caps $b]}] \
       [expr {$ca eq [::icary::tools::canonical_caps $c]}] \
       [regexp -all -line {^C\d+ } $ca] [string match "*R0 A A.n1 10\nC0 A B 1f\n*" $ca]
} -result {1 0 3 1}

# Magic also prints a value's 6th digit differently from run to run
# (1.70989f / 1.7099f for the same GDS): values are kept to 3 digits, so
# that noise vanishes and a real change (1.72f) stays visible.
test tools-3.1d {extract: canonical_caps rounds values to 3 significant digits} -body {
  set a ".subckt x A B\nC0 B A 1.70989f\nC1 A VGND -0\n.ends\n"
  set b [string map {1.70989f 1.7099f} $a]
  set c [string map {1.70989f 1.72f} $a]
  list [expr {[::icary::tools::canonical_caps $a] eq [::icary::tools::canonical_caps $b]}] \
       [expr {[::icary::tools::canonical_caps $a] eq [::icary::tools::canonical_caps $c]}] \
       [regexp -inline -line {^C0 .*$} [::icary::tools::canonical_caps $a]] [::icary::tools::_cap3 0.00362f] [::icary::tools::_cap3 x1]
} -result {1 0 {{C0 A B 1.71f}} 0.00362f x1}

# Magic's capacitor order and last digits follow its heap layout, which
# follows address randomisation, the size of its environment and the
# length of its working directory.  _magic_pinned (used by extract) fixes
# all three: two runs for directories of different depth, under
# environments 3000 bytes apart, write the same raw RC netlist byte for
# byte.  The damaged runner (setarch -R, but Magic run in the caller's
# directory and environment with absolute paths, as before) writes
# different netlists for different environments: its runs are compared
# for environments padded by 0, 3000, 10000 ... bytes until two differ
# (deterministic for one checkout; which pads differ depends on where the
# checkout lies, so several are tried): the check can fail.
proc pinrun {dir pad pinned} {
  file mkdir $dir
  set ::env(ICARY_PAD) [string repeat x $pad]
  set e [dict create ICARY_TOP sky130_fd_sc_hd__dfxtp_1 ICARY_LVS lvs.spice ICARY_C c.spice ICARY_RC rc.spice]
  try {
    if {$pinned} {
      ::icary::tools::_magic_pinned test magic_extract.tcl \
          [dict merge $e {ICARY_GDS in.gds ICARY_WORKDIR .}] $dir/log $dir [list in.gds $::T/dfxtp_1.gds]
    } else {
      ::icary::tools::_run test [list setarch [exec uname -m] -R magic -dnull -noconsole \
          -rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc] \
          [file join $::icary::root scripts magic_extract.tcl]] $dir/log \
          [dict merge $e [list ICARY_GDS $::T/dfxtp_1.gds ICARY_WORKDIR $dir ICARY_LVS $dir/lvs.spice ICARY_C $dir/c.spice ICARY_RC $dir/rc.spice]] $dir
    }
  } finally {
    unset ::env(ICARY_PAD)
  }
  return [::icary::readfile $dir/rc.spice]
}
test tools-3.1e {extract: Magic runs pinned, its raw netlist repeats in any directory and environment} -body {
  set a [pinrun $::T/pin/a 0 1]
  set b [pinrun $::T/pin/much/deeper/directory/b 3000 1]
  set ma [pinrun $::T/pin/ma 0 0]
  set differ 0
  foreach pad {3000 10000 30000 100000} {
    if {[pinrun $::T/pin/much/deeper/directory/m$pad $pad 0] ne $ma} { set differ 1; break }
  }
  list [expr {$a eq $b}] [regexp -all -line {^C} $a] [expr {!$differ}] \
       [string match NOTE* [::icary::readfile $::T/pin/a/log]] [glob -nocomplain $::T/pin/a/*.gds]
} -match glob -result {1 [1-9]* 0 0 {}}

test tools-3.2 {extract: unknown top cell is an error, no netlist left} -body {
  list [catch {::icary::tools::extract $::HDGDS no_such_cell $::T/ext/none} m] \
    [string match {*extract: Magic extraction failed*} $m] \
    [glob -nocomplain $::T/ext/none/*.spice]
} -result {1 1 {}}

# ------------------------------------------------------------ LVS

proc refcell {file map} {
  # The kit inv_1 subckt, damaged by string map, written to the temp dir.
  set t [::icary::readfile $::HDSPICE]
  if {![regexp "\n(\\.subckt $::INV .*?\n\\.ends)" $t -> sub]} { error "refcell: $::INV not in $::HDSPICE" }
  ::icary::writefile $file [string map $map $sub]\n
  return $file
}

test tools-4.1 {lvs: extracted inv_1 vs kit SPICE matches} -body {
  set r [timed lvs/match {::icary::tools::lvs [dict get $::EXT lvs] $::INV $::HDSPICE $::INV $::T/lvs/match}]
  list [dict get $r match] [dict get $r devices] [dict get $r nets] [file isfile $::T/lvs/match.json]
} -result {1 {2 2} {6 6} 1}

test tools-4.2 {lvs: reference with a different pfet w -> property mismatch caught} -body {
  set ref [refcell $::T/lvs/ref_w.spice {w=1e+06u w=900000u}]
  set r [timed lvs/property {::icary::tools::lvs [dict get $::EXT lvs] $::INV $ref $::INV $::T/lvs/prop}]
  list [dict get $r match] [string match *property* [dict get $r reason]]
} -result {0 1}

test tools-4.3 {lvs: reference with A and Y swapped -> mismatch caught} -body {
  set ref [refcell $::T/lvs/ref_swap.spice {{VGND A Y} {VGND Y A} {VPWR A Y} {VPWR Y A}}]
  set r [timed lvs/swap {::icary::tools::lvs [dict get $::EXT lvs] $::INV $ref $::INV $::T/lvs/swap}]
  list [dict get $r match] [regexp {^final result: (?!Circuits match uniquely)} [dict get $r reason]]
} -result {0 1}

test tools-4.4 {lvs: reference missing a device -> netlists do not match} -body {
  set ref [refcell $::T/lvs/ref_dev.spice [list "X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n" ""]]
  set r [::icary::tools::lvs [dict get $::EXT lvs] $::INV $ref $::INV $::T/lvs/dev]
  list [dict get $r match] [dict get $r devices] [dict get $r nets] [dict get $r reason]
} -result {0 {2 1} {6 4} {final result: Netlists do not match.; json badnets not empty; json badelements not empty}}

test tools-4.5 {lvs: unknown cell gives no verdict -> error} -body {
  list [catch {::icary::tools::lvs [dict get $::EXT lvs] no_such_cell $::HDSPICE $::INV $::T/lvs/nocell} m] \
    [string match {::icary::tools::lvs: netgen wrote no report*} $m]
} -result {1 1}

# ------------------------------------------------------------ ngspice

set ::RCDECK {* RC step: tau = R*C = 1 ns
V1 in 0 PWL(0 0 1n 0 1.001n 1)
R1 in out 1k
C1 out 0 1p
.tran 10p 10n
.control
run
meas tran t63 when v(out)=0.632 rise=1
meas tran vmax max v(out)
@MEAS@
echo "RESULT t63=$&t63 vmax=$&vmax @ECHO@"
.endc
.end
}

# the MOSFET-only model library gives the same currents as the kit's whole
# combined library: the four devices we draw, off (Vgs = 0, the leakage
# that sets retention) and on, at tt 25 C and ss 100 C; and it loads in a
# fraction of the time
proc ::t_models_deck {lib section temp file} {
  set inc [expr {[string match *sky130.lib.spice $lib] ? ".lib \"$lib\" $section" : ".include \"$lib\""}]
  set t "* models check\n$inc\n.temp $temp\n.option gmin=1e-15\nVD d 0 1.8\nVG g 0 0\n"
  set i 0
  foreach {m pol} {nfet_01v8 n nfet_01v8_lvt n pfet_01v8 p pfet_01v8_hvt p} {
    incr i
    if {$pol eq "n"} {
      append t "VS$i s$i 0 0\nX$i d g s$i 0 sky130_fd_pr__$m w=0.42 l=0.15\n"
    } else {
      append t "VS$i s$i 0 0\nX$i s$i gp d d sky130_fd_pr__$m w=0.42 l=0.15\n"
    }
  }
  # pfets: gate at VDD - v(g), source and well at VDD, drain to 0 V
  append t "EGP gp d g 0 -1\n.control\n"
  set names {}
  foreach vg {0 1.8} {
    append t "alter VG dc = $vg\nop\n"
    set these {}
    for {set k 1} {$k <= 4} {incr k} {
      set n i${k}_[string map {. p} $vg]
      append t "let $n = i(VS$k)\n"
      lappend these $n
    }
    # (each op is a new plot: its values are echoed before the next)
    append t "echo \"RESULT [join [lmap n $these {format {%s=$&%s} $n $n}] { }]\"\n"
    lappend names {*}$these
  }
  append t ".endc\n.end\n"
  ::icary::writefile $file $t
  return $names
}
test tools-5.0 {models: the MOSFET-only library gives the kit library's currents (4 devices, off and on, tt 25 C and ss 100 C), and loads faster} -body {
  set full [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
  set bad {}
  set ms {}
  foreach {sec temp} {tt 25 ss 100} {
    set r {}
    foreach {tag lib} [list full $full mini [::icary::tools::models $sec]] {
      set names [::t_models_deck $lib $sec $temp $::T/models_${tag}_$sec.sp]
      dict set r $tag [::icary::tools::ngspice $::T/models_${tag}_$sec.sp $names]
      dict set ms $tag $sec $::icary::tools::last_ms(ngspice)
    }
    foreach n $names {
      set a [dict get $r full $n]; set b [dict get $r mini $n]
      if {$a == 0 || abs($a - $b) > 1e-9 * abs($a)} { lappend bad "$sec $n: $a vs $b" }
    }
  }
  puts "models: full library [dict get $ms full tt] ms, MOSFET-only [dict get $ms mini tt] ms (tt deck)"
  list $bad [expr {[dict get $ms mini tt] * 2 < [dict get $ms full tt]}]
} -result {{} 1}

# binned models (::icary::tools::binned): a deck on the binned subset gives
# the same numbers to the last digit as on the whole models_fet (a DC sweep
# written by wrdata, compared byte for byte), keeps a bin only for the W/L
# of the netlist's devices, and a device the netlist did not declare fails
# loudly (no bin), never silently on another bin
proc ::t_binned_deck {lib file data} {
  set t "* binned check\n.include \"$lib\"\n.include \"$::T/binned_net.spice\"\n.temp 25\n.option gmin=1e-15\n"
  append t "VD d 0 1.8\nVG g 0 0\nX1 d g 0 net1\n.control\nset wr_singlescale\ndc VG 0 1.8 0.05\n"
  append t "wrdata $data i(VD)\n.endc\n.end\n"
  ::icary::writefile $file $t
}
test tools-5.0b {binned models: identical DC sweep data to the last digit, fewer bins, a device outside the netlist fails} -body {
  set net "* two devices of each polarity\n.subckt net1 d g s\nX1 d g s s sky130_fd_pr__nfet_01v8 w=0.74 l=0.15\n"
  append net "X2 d g s s sky130_fd_pr__nfet_01v8_lvt w=0.42\n+ l=0.15\nX3 s g d d sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15 nf=2\n.ends\n"
  ::icary::writefile $::T/binned_net.spice $net
  set full [::icary::tools::models tt]
  set bin [::icary::tools::models tt [list $::T/binned_net.spice]]
  set data {}
  foreach {tag lib} [list full $full bin $bin] {
    ::t_binned_deck $lib $::T/binned_$tag.sp $::T/binned_$tag.txt
    ::icary::tools::ngspice $::T/binned_$tag.sp
    dict set data $tag [::icary::readfile $::T/binned_$tag.txt]
  }
  set fet [lindex [regexp -inline {\.include "([^"]*models_fet_[0-9a-f]+\.spice)"} [::icary::readfile $bin]] 1]
  set nbins [regexp -all -line {^\.model\s+(nshort|nlowvt|phighvt|pshort)_model\.\d+} [::icary::readfile $fet]]
  # a device the netlist did not have: W 5 um, no bin kept for it
  ::icary::writefile $::T/binned_net.spice [string map {w=0.74 w=5} $net]
  ::t_binned_deck $bin $::T/binned_bad.sp $::T/binned_bad.txt
  set rc [catch {::icary::tools::ngspice $::T/binned_bad.sp} m]
  list [expr {[dict get $data full] eq [dict get $data bin] && [string length [dict get $data full]] > 1000}] \
      [expr {$nbins > 0 && $nbins < 12}] [string match */icary-cache-* $fet] \
      [expr {[string first $::icary::root $fet] != 0}] $rc
} -result {1 1 1 1 1}

test tools-5.0c {binned models: the devices of a netlist, continuation lines joined; a W that is not a number keeps every bin} -body {
  ::icary::writefile $::T/binned_dev.spice "X1 a b c d sky130_fd_pr__nfet_01v8 ad=0.1 w=0.74\n+ l=0.15\nX2 a b c d sky130_fd_pr__pfet_01v8 w={2*wp} l=0.15 nf=2\nR1 a b 1k\nXsub a b mycell\n"
  set d [::icary::tools::devices [list $::T/binned_dev.spice]]
  set all [::icary::tools::binned [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous models_fet.spice] [list $::T/binned_dev.spice]]
  set n [regexp -all -line {^\.model\s+pshort_model\.\d+} [::icary::readfile $all]]
  list $d [expr {$n >= 40}]
} -result {{sky130_fd_pr__nfet_01v8 {{0.74 0.15 1}} sky130_fd_pr__pfet_01v8 {{* 0.15 2}}} 1}

test tools-5.0d {models: a netlist with the kit's poly resistor (conb_1's, as a routed domain's extraction writes it) gets the section's resistor models, with the full library's current; one without does not} -body {
  ::icary::writefile $::T/res_net.spice "* conb_1's resistor and an nfet\n.subckt resnet a b g\nX0 a b sky130_fd_pr__res_generic_po w=0.51 l=0.045\nX1 b g 0 0 sky130_fd_pr__nfet_01v8 w=0.74 l=0.15\n.ends\n"
  set full [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
  set r {}
  foreach {tag lib} [list full ".lib \"$full\" tt" mini ".include \"[::icary::tools::models tt [list $::T/res_net.spice]]\""] {
    ::icary::writefile $::T/res_$tag.sp "* resistor check\n$lib\n.include \"$::T/res_net.spice\"\n.temp 25\nVA a 0 0.5\nVG g 0 1.8\nX1 a b g resnet\n.control\nop\nlet i = -i(VA)\nlet rr = (v(a) - v(b)) / i\necho \"RESULT i=\$&i rr=\$&rr\"\n.endc\n.end\n"
    dict set r $tag [::icary::tools::ngspice $::T/res_$tag.sp {i rr}]
  }
  set plain [::icary::tools::models tt [list $::T/binned_dev.spice]]
  set a [dict get $r full]; set b [dict get $r mini]
  list [expr {abs([dict get $a i] - [dict get $b i]) <= 1e-9 * abs([dict get $a i])}] \
       [expr {abs([dict get $a rr] - [dict get $b rr]) <= 1e-9 * abs([dict get $a rr])}] \
       [expr {[dict get $a rr] > 1 && [dict get $a rr] < 100}] \
       [regexp {models_resistors} [::icary::readfile [::icary::tools::models tt [list $::T/res_net.spice]]]] \
       [regexp {models_resistors} [::icary::readfile $plain]]
} -result {1 1 1 1 0}

test tools-5.1 {ngspice: RC deck, RESULT line parsed} -body {
  set deck $::T/sim/rc_ok.sp
  ::icary::writefile $deck [string map {@MEAS@ "" @ECHO@ ""} $::RCDECK]
  set r [timed ngspice/ok {::icary::tools::ngspice $deck {t63 vmax}}]
  # t63 is 1 ns after the 1 ns step.
  list [lsort [dict keys $r]] [expr {abs([dict get $r t63] - 2e-9) < 2e-11}] [expr {[dict get $r vmax] > 0.99}]
} -result {{t63 vmax} 1 1}

test tools-5.2 {ngspice: a meas that fails -> required RESULT missing error} -body {
  set deck $::T/sim/rc_badmeas.sp
  ::icary::writefile $deck [string map {@MEAS@ "meas tran never when v(out)=5 rise=1" @ECHO@ "never=$&never"} $::RCDECK]
  set d [::icary::tools::ngspice $deck]
  list [dict exists $d never] [catch {timed ngspice/missing {::icary::tools::ngspice $deck {t63 never}}} m] \
    [string match {*ngspice: required RESULT "never" is missing*} $m]
} -result {0 1 1}

test tools-5.2b {ngspice runs single-threaded (a .spiceinit with num_threads=1 beside the deck)} -body {
  set d [file join $::T ngthreads]
  file mkdir $d
  set f [open $d/t.sp w]
  puts $f "* thread count\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho \"RESULT i=\$&v1#branch\"\n.endc\n.end"
  close $f
  set r [::icary::tools::ngspice $d/t.sp i]
  list [dict exists $r i] [string trim [::icary::readfile $d/.spiceinit]]
} -result {1 {set num_threads=1}}

test tools-5.3 {ngspice: netlist error -> non-zero exit caught} -body {
  set deck $::T/sim/rc_err.sp
  ::icary::writefile $deck "* broken\nX1 a b no_such_subckt\n.tran 1n 10n\n.end\n"
  list [catch {::icary::tools::ngspice $deck} m] [string match {*ngspice failed on*exit*} $m]
} -result {1 1}

# ------------------------------------------------------------ summary

puts "wall time per wrapper call (ms):"
foreach {k v} $::times { puts [format "  %-20s %6d" $k $v] }

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
