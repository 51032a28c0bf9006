# kitcal.tcl -- calibration against the kit's own Liberty: our extraction
# and our characteriser, run on three of the kit's hs cells, must give the
# figures of the kit's tt_025C_1v80 Liberty (issue "Calibrated against the
# kit's own Liberty").  Sourced by scripts/kitcal.tcl (make kitcal) and
# tests/kitcal.test; needs package icary.
#
#   ::icary::kitcal::kitfile gds|lib             -> path of the kit file (must exist)
#   ::icary::kitcal::kitcell text cell           -> parsed cell group (error naming a missing cell)
#   ::icary::kitcal::header text                 -> checks the kit Liberty's corner and thresholds
#   ::icary::kitcal::cellinfo cg cell            -> char info dict (name class pins) from the kit cell
#   ::icary::kitcal::kitrows cg cell             -> the kit's figures {row ...}
#   ::icary::kitcal::measure cell cg rc deck     -> our figures {row ...} (one ngspice run)
#   ::icary::kitcal::keptnet raw c               -> the supply-R-kept netlist text (context rkept)
#   ::icary::kitcal::tolerance ?signoff?         -> {delay_rel .. trans_rel .. cap_rel .. mean_rel .. mean_abs ..}
#   ::icary::kitcal::ratios kit ours             -> rows with kit, ours and ratio (ours / kit)
#   ::icary::kitcal::gate rows tol               -> verdicts and summary of a list of rows with ratios
#   ::icary::kitcal::report kit ours tol hdr     -> {text rc-gate raw-gate} (reports/kit-calibration.txt)
#   ::icary::kitcal::readreport text             -> the report read back (every line parsed)
#   ::icary::kitcal::expected                    -> the names (key) of the rows the report must hold
#
# A row is a dict {cell arc table kind slew load value}: arc "A->X" and
# table cell_rise / cell_fall / rise_transition / fall_transition (kind
# delay or trans) at a point (slew ns, load pF), or arc "A" and table
# capacitance (kind cap, slew and load "-").
#
# The method is our characteriser's (tcl/icary/char.tcl), its own procs:
# - buf_2 and inv_4: the deck of ::icary::char::plan for a logic cell, built
#   here from the same pieces (_deckhead, _edgerun, one cap run per input at
#   char/config.tcl cappoint, as plan does) because plan takes its settle
#   and load grid from char/config.tcl, which lists our cells only; read
#   back by ::icary::char::reduce.  Linear ramps, full swing in slew / 0.6,
#   delays at 50 %, transitions 20-80 %, capacitance = charge into the pin
#   over a full edge / VDD, mean of rise and fall.
# - dfxtp_1: our flip-flop runs (_ffrun for CLK->Q, _caprun for the pin
#   capacitances at config seq point), read back by ::icary::char::reduce
#   (seqreduce).  Their deck head is _deckhead's for a seq cell (PWL
#   sources, config seq reltol / trtol, KLU) less its .ic line, which
#   names our retention cells' labelled storage nodes (x1.qs, x1.qbs):
#   instead every run starts with a clock pulse that loads D = 0 (the
#   timeline's q0 is set to -1, a state no run starts from).  Our timelines
#   also drive SLEEP_B (our retention pin): the kit flip-flop has none, so
#   its source drives a node nothing else touches.  D's edge (seq point
#   slew) ends config seq quiet (0.3 ns) before the CLK edge starts: D's
#   50 % point leads CLK's by 0.42 ns at 0.04 ns CLK slew and 0.51 ns at
#   0.15 ns, three to four times the kit's own setup_rising there
#   (0.09-0.14 ns); a run with 1.0 ns instead of 0.3 ns moved no figure by
#   more than 0.03 % (run once when this was written, not by make kitcal).
# - Supplies as our decks: VPWR, VPB at VDD, VGND, VNB at 0; the models of
#   the corner's section binned for the netlist (::icary::tools::models).
# The kit's figures: its tables interpolated bilinearly at each point
# (::icary::char::lookup / interp), its pins' capacitance attribute.

namespace eval ::icary::kitcal {
  # the corner of the kit Liberty compared with (char/config.tcl corners)
  variable corner tt_025C_1v80
  # the kit's files, relative to $FLOW_HOME
  variable files {
    gds platforms/sky130hs/gds/sky130_fd_sc_hs.gds
    lib platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib
  }
  # the cells and what of each is compared: the timing arc from -> to and
  # the input pins whose capacitance is compared
  variable cells {
    sky130_fd_sc_hs__buf_2   {from A to X caps A}
    sky130_fd_sc_hs__inv_4   {from A to Y caps A}
    sky130_fd_sc_hs__dfxtp_1 {from CLK to Q caps {CLK D}}
  }
  # the points {input slew ns, load pF}
  variable points {{0.04 0.005} {0.15 0.02}}
  # the tables of each arc and their kind
  variable tables {cell_rise delay cell_fall delay rise_transition trans fall_transition trans}
  # the netlists measured: rc (the library's RC netlist, what every
  # simulation of ours reads) and raw (Magic's extresist netlist as written,
  # the recipe before: a planted case the gate must fail)
  variable nets {rc raw}
  # the netlists measured for context, reported and never gated:
  #   rkept  the RC netlist composed with no supply net shorted
  #          (::icary::pex::compose raw c {}, then canonical_caps): supply
  #          and well resistance kept inside the cell, what the library's
  #          convention (shorted, as the kit's Liberty) is weighed against
  #   conly  the C-only netlist (no resistance at all)
  variable context {rkept conly}
  # ns of settling per pF of load after each edge (char/config.tcl settle:
  # the value of our x1 cells; every run checks that its output settled,
  # so too small a value is an error, not a wrong figure)
  variable settle 40
}

# kitfile --  the kit file (gds or lib) where it lies, under $FLOW_HOME;
# an error naming it when FLOW_HOME is unset or the file is missing.
proc ::icary::kitcal::kitfile {which} {
  variable files
  if {![dict exists $files $which]} { ::icary::fail [list KITCAL FILE $which] "kitcal: no kit file \"$which\" (gds or lib)" }
  if {![info exists ::env(FLOW_HOME)] || $::env(FLOW_HOME) eq ""} {
    ::icary::fail [list KITCAL ENV FLOW_HOME] "kitcal: FLOW_HOME is not set (the kit's hs views lie under \$FLOW_HOME/[dict get $files $which])"
  }
  set p [file join $::env(FLOW_HOME) [dict get $files $which]]
  if {![file readable $p]} { ::icary::fail [list KITCAL MISSING $which] "kitcal: the kit file $p is missing or unreadable" }
  return $p
}

# kitcell --  the parsed cell group of cell in the Liberty text
proc ::icary::kitcal::kitcell {text cell} {
  if {[catch {::icary::char::cellsection $text $cell} sec]} {
    ::icary::fail [list KITCAL NOCELL $cell] "kitcal: the kit Liberty has no cell $cell"
  }
  return [::icary::char::parse $sec]
}

# header --  the kit Liberty's nominal corner and thresholds must be ours
# (char/config.tcl): the figures are compared as they are.  Returns
# {temp T vdd V delay D slew_lower L slew_upper U} as the kit states them.
proc ::icary::kitcal::header {text} {
  variable corner
  set c [::icary::char::corner $corner]
  set th [::icary::char::config thresholds]
  # the library group's own attributes (before its first cell)
  set e [string first "cell (" $text]
  set head [string range $text 0 [expr {$e < 0 ? "end" : $e}]]
  set want [list nom_temperature [dict get $c temp] nom_voltage [dict get $c vdd] \
      input_threshold_pct_rise [dict get $th delay] input_threshold_pct_fall [dict get $th delay] \
      output_threshold_pct_rise [dict get $th delay] output_threshold_pct_fall [dict get $th delay] \
      slew_lower_threshold_pct_rise [dict get $th slew_lower] slew_lower_threshold_pct_fall [dict get $th slew_lower] \
      slew_upper_threshold_pct_rise [dict get $th slew_upper] slew_upper_threshold_pct_fall [dict get $th slew_upper] \
      slew_derate_from_library 1]
  set got {}
  foreach {a v} $want {
    if {![regexp -line "^\\s*$a\\s*:\\s*(\[-+0-9.eE\]+)\\s*;" $head -> k]} {
      ::icary::fail [list KITCAL HEADER $a] "kitcal: the kit Liberty states no $a"
    }
    if {abs($k - $v) > 1e-9 * max(1.0, abs($v))} {
      ::icary::fail [list KITCAL HEADER $a] "kitcal: the kit Liberty's $a is $k, ours (char/config.tcl, corner $corner) $v: the figures would not compare"
    }
    dict set got $a $k
  }
  foreach {a v} {time_unit 1ns} {
    if {![regexp -line "^\\s*$a\\s*:\\s*\"?(\[^\";\]+)\"?\\s*;" $head -> k] || $k ne $v} {
      ::icary::fail [list KITCAL HEADER $a] "kitcal: the kit Liberty's $a is not $v"
    }
  }
  if {![regexp {capacitive_load_unit\s*\(\s*1(\.0*)?\s*,\s*"?pf"?\s*\)} $head]} {
    ::icary::fail [list KITCAL HEADER capacitive_load_unit] "kitcal: the kit Liberty's capacitive_load_unit is not 1 pf"
  }
  return [dict create temp [dict get $got nom_temperature] vdd [dict get $got nom_voltage] \
      delay [dict get $got input_threshold_pct_rise] slew_lower [dict get $got slew_lower_threshold_pct_rise] \
      slew_upper [dict get $got slew_upper_threshold_pct_rise]]
}

# _pin --  the pin group of a kit cell (error naming cell and pin)
proc ::icary::kitcal::_pin {cg cell pin} {
  set g [lindex [::icary::char::groups $cg pin $pin] 0]
  if {$g eq ""} { ::icary::fail [list KITCAL NOPIN $cell $pin] "kitcal: the kit Liberty's cell $cell has no pin $pin" }
  return $g
}

# cellinfo --  the characteriser's info dict of a kit cell: name, class (logic,
# or seq for a rising-edge D flip-flop on CLK / D), pins {pin {direction
# d ?function f?}} of the compared arc and capacitances
proc ::icary::kitcal::cellinfo {cg cell} {
  variable cells
  if {![dict exists $cells $cell]} { ::icary::fail [list KITCAL CELL $cell] "kitcal: $cell is not a calibration cell ([join [dict keys $cells] {, }])" }
  set spec [dict get $cells $cell]
  set pins {}
  foreach p [lsort -unique [concat [dict get $spec from] [dict get $spec caps]]] {
    set d [::icary::char::attr [_pin $cg $cell $p] direction]
    if {$d ne "input"} { ::icary::fail [list KITCAL PIN $cell $p] "kitcal: pin $p of $cell is \"$d\", not an input" }
    dict set pins $p [dict create direction input]
  }
  set o [dict get $spec to]
  set og [_pin $cg $cell $o]
  if {[::icary::char::attr $og direction] ne "output"} { ::icary::fail [list KITCAL PIN $cell $o] "kitcal: pin $o of $cell is not an output" }
  set ff [::icary::char::groups $cg ff]
  if {[llength $ff]} {
    set f [lindex $ff 0]
    if {[::icary::char::attr $f clocked_on] ne [dict get $spec from] || [::icary::char::attr $f next_state] ne "D" \
        || [dict keys $pins] ne [lsort {CLK D}]} {
      ::icary::fail [list KITCAL FF $cell] "kitcal: $cell is not a D flip-flop clocked on the rising edge of CLK (clocked_on \"[::icary::char::attr $f clocked_on]\", next_state \"[::icary::char::attr $f next_state]\")"
    }
    dict set pins $o [dict create direction output]
    return [dict create name $cell class seq pins $pins]
  }
  set fn [::icary::char::attr $og function]
  if {$fn eq ""} { ::icary::fail [list KITCAL FUNCTION $cell $o] "kitcal: output $o of $cell has no function" }
  dict set pins $o [dict create direction output function $fn]
  return [dict create name $cell class logic pins $pins]
}

# kitrows --  the kit's figures of a cell: every table of the arc at every
# point (bilinear interpolation of the kit's own table), every pin's
# capacitance attribute
proc ::icary::kitcal::kitrows {cg cell} {
  variable cells
  variable points
  variable tables
  set spec [dict get $cells $cell]
  set from [dict get $spec from]
  set to [dict get $spec to]
  _pin $cg $cell $from
  _pin $cg $cell $to
  set rows {}
  foreach pt $points {
    lassign $pt s l
    foreach {tab kind} $tables {
      if {[catch {::icary::char::lookup $cg $to $from $tab} t]} {
        ::icary::fail [list KITCAL NOTABLE $cell $tab] "kitcal: the kit Liberty's cell $cell has no $tab table $from -> $to"
      }
      lappend rows [dict create cell $cell arc $from->$to table $tab kind $kind slew $s load $l \
          value [::icary::char::interp $t $s $l]]
    }
  }
  foreach p [dict get $spec caps] {
    set c [::icary::char::attr [_pin $cg $cell $p] capacitance]
    if {![string is double -strict $c] || $c <= 0} {
      ::icary::fail [list KITCAL NOCAP $cell $p] "kitcal: the kit Liberty's pin $p of $cell has no capacitance"
    }
    lappend rows [dict create cell $cell arc $p table capacitance kind cap slew - load - value $c]
  }
  return $rows
}

# width --  a kit cell's width (um): its Liberty area over the row height
# (the kit's GDS has no boundary layer); scales the extraction guard
# ::icary::char::check_parasitics
proc ::icary::kitcal::width {cg} {
  set h [expr {[::icary::template::get row_height] / 1000.0}]
  return [expr {[::icary::char::attr $cg area] / $h}]
}

# _logicplan --  the plan of a logic cell (shape of ::icary::char::plan):
# every point of the arc, then one capacitance run per input at config
# cappoint, as plan does for a full characterisation
proc ::icary::kitcal::_logicplan {info corner rc net} {
  variable points
  variable settle
  set deck [::icary::char::_deckhead $info $corner $rc $net]
  set req {}
  set runs {}
  set n 0
  set arcs [::icary::char::arcs $info]
  foreach arc $arcs {
    foreach pt $points {
      lassign $pt s l
      set k r[incr n]
      lassign [::icary::char::_edgerun $k $info $corner [dict get $arc from] [dict get $arc to] \
          [dict get $arc sense] [dict get $arc side] $s $l $settle] t names
      append deck $t
      lappend req {*}$names
      lappend runs [dict create kind arc key $k arc $arc slew $s load $l]
    }
  }
  lassign [::icary::char::config cappoint] cs cl
  foreach p [::icary::char::_inputs $info] {
    set arc ""
    foreach a $arcs { if {[dict get $a from] eq $p} { set arc $a } }
    if {$arc eq ""} { ::icary::fail [list KITCAL CAP [dict get $info name] $p] "kitcal: input $p of [dict get $info name] drives no arc" }
    set k r[incr n]
    lassign [::icary::char::_edgerun $k $info $corner $p [dict get $arc to] [dict get $arc sense] \
        [dict get $arc side] $cs $cl $settle] t names
    append deck $t
    lappend req {*}$names
    lappend runs [dict create kind cap key $k pin $p slew $cs load $cl]
  }
  append deck ".endc\n.end\n"
  return [dict create deck $deck required $req runs $runs net $net]
}

# _ffplan --  the plan of the kit flip-flop: our CLK->Q runs at every point
# and our capacitance run (see the header)
proc ::icary::kitcal::_ffplan {info corner rc net} {
  variable points
  variable settle
  set cell [dict get $info name]
  set vdd [dict get [::icary::char::corner $corner] vdd]
  set head [::icary::char::_deckhead $info $corner $rc $net]
  if {[regsub -all -line {^\.ic .*\n} $head "" head] != 1} {
    ::icary::fail [list KITCAL DECK $cell] "kitcal: the seq deck head of char.tcl no longer holds exactly one .ic line; see tcl/icary/kitcal.tcl"
  }
  if {[regsub {\n\.control\n} $head "\nvin_sleep_b in_sleep_b 0 PWL(0 [::icary::char::_v $vdd])\n.control\n" head] != 1} {
    ::icary::fail [list KITCAL DECK $cell] "kitcal: the seq deck head of char.tcl has no .control line"
  }
  set th [::icary::char::config thresholds]
  set frac [expr {([dict get $th slew_upper] - [dict get $th slew_lower]) / 100.0}]
  set sq [::icary::char::config seq]
  lassign [dict get $sq point] ps pl
  # _seqctx's fields (_seqctx itself reads config settle of our cells)
  set cx [dict create cell $cell vdd $vdd frac $frac \
      vm [expr {$vdd * [dict get $th delay] / 100.0}] \
      vl [expr {$vdd * [dict get $th slew_lower] / 100.0}] \
      vh [expr {$vdd * [dict get $th slew_upper] / 100.0}] \
      ps $ps pl $pl rp [expr {$ps / $frac}] reset 0 q0 -1 \
      base [dict get $sq base $corner] quiet [dict get $sq quiet] initw [dict get $sq init] settle $settle]
  set deck $head
  set req {}
  set runs {}
  set n 0
  foreach pt $points {
    lassign $pt s l
    set k r[incr n]
    lassign [::icary::char::_ffrun $k $cx $s $l] t names
    append deck $t
    lappend req {*}$names
    lappend runs [dict create kind ffarc key $k slew $s load $l]
  }
  set ins [::icary::char::_inputs $info]
  set k r[incr n]
  lassign [::icary::char::_caprun $k $cx $ins] t names
  append deck $t
  lappend req {*}$names
  lappend runs [dict create kind seqcap key $k pins $ins]
  append deck ".endc\n.end\n"
  return [dict create deck $deck required $req runs $runs net $net]
}

# measure --  our figures of a kit cell on the netlist rc: one ngspice run
# (deck written to the path deck), the rows of kitrows' shape
proc ::icary::kitcal::measure {cell cg rc deck} {
  variable corner
  variable cells
  variable points
  variable tables
  set info [cellinfo $cg $cell]
  set net [::icary::char::subckt $rc $cell]
  ::icary::char::check_parasitics $net $info [width $cg]
  if {[dict get $info class] eq "seq"} {
    set plan [_ffplan $info $corner $rc $net]
  } else {
    set plan [_logicplan $info $corner $rc $net]
  }
  set raw [::icary::char::simulate $plan $deck]
  set meas [::icary::char::reduce $plan $raw $info $corner]
  set spec [dict get $cells $cell]
  set rows {}
  foreach pt $points {
    lassign $pt s l
    set m ""
    foreach e $meas {
      if {[dict get $e kind] eq "arc" && [dict get $e slew] == $s && [dict get $e load] == $l} { set m $e }
    }
    if {$m eq ""} { ::icary::fail [list KITCAL MEASURE $cell] "kitcal: $cell: no measurement at slew $s ns, load $l pF" }
    foreach {tab kind} $tables {
      set key [dict get {cell_rise rise cell_fall fall rise_transition rise_tran fall_transition fall_tran} $tab]
      lappend rows [dict create cell $cell arc [dict get $spec from]->[dict get $spec to] table $tab kind $kind \
          slew $s load $l value [dict get $m $key]]
    }
  }
  foreach p [dict get $spec caps] {
    set m ""
    foreach e $meas {
      if {[dict get $e kind] eq "cap" && [dict get $e pin] eq $p} { set m $e }
    }
    if {$m eq ""} { ::icary::fail [list KITCAL MEASURE $cell $p] "kitcal: $cell: no capacitance of pin $p measured" }
    lappend rows [dict create cell $cell arc $p table capacitance kind cap slew - load - \
        value [expr {([dict get $m cin_r] + [dict get $m cin_f]) / 2.0}]]
  }
  return $rows
}

# keptnet --  the text of the context netlist rkept: Magic's extresist
# netlist raw and the C-only netlist c (the paths ::icary::tools::extract
# returns) composed as the RC netlist is, but with no supply net shorted
# (::icary::pex::compose raw c {}), then ::icary::tools::canonical_caps;
# checked like the RC netlist (::icary::pex::check at pex tolerance: every
# net's and pair's capacitance the C-only netlist's), an error otherwise
proc ::icary::kitcal::keptnet {raw c} {
  set ctext [::icary::readfile $c]
  set text [::icary::tools::canonical_caps [::icary::pex::compose [::icary::readfile $raw] $ctext {}]]
  set chk [::icary::pex::check $text $ctext [::icary::pex::tolerance]]
  if {![dict get $chk ok]} {
    ::icary::fail {KITCAL KEPTNET} "kitcal: the supply-R-kept netlist from $raw does not hold the C-only extraction's capacitances:\n  [join [lrange [dict get $chk bad] 0 9] "\n  "]"
  }
  return $text
}

# ---------------------------------------------------------------- the gate

# tolerance --  spec/signoff.tcl kitcal (or that of the signoff dict given)
proc ::icary::kitcal::tolerance {{signoff ""}} {
  if {$signoff eq ""} {
    if {[info commands ::icary::spec::signoff] eq ""} { source [file join $::icary::root tcl icary spec.tcl] }
    set signoff [::icary::spec::signoff]
  }
  set t {}
  foreach k {delay_rel trans_rel cap_rel mean_rel mean_abs} {
    if {![dict exists $signoff kitcal $k]} { ::icary::fail [list KITCAL TOL $k] "kitcal: spec/signoff.tcl kitcal has no $k" }
    dict set t $k [dict get $signoff kitcal $k]
  }
  return $t
}

# key --  the name of a row: cell:arc:table(:slew/load)
proc ::icary::kitcal::key {r} {
  set k [string map {sky130_fd_sc_hs__ {}} [dict get $r cell]]:[dict get $r arc]:[dict get $r table]
  if {[dict get $r kind] ne "cap"} { append k :[dict get $r slew]/[dict get $r load] }
  return $k
}

# gate --  rows carrying a ratio (ours / kit) judged at tol: each row's
# |ratio - 1| within the tolerance of its kind (delay_rel, trans_rel,
# cap_rel); the mean ratio within 1 +- mean_rel; the mean of |ratio - 1|
# within mean_abs.  Returns dict
#   rows {row with verdict pass|fail ...} n mean mean_abs worst worst_key
#   fails {why ...} ok 0|1
proc ::icary::kitcal::gate {rows tol} {
  set lim [dict create delay [dict get $tol delay_rel] trans [dict get $tol trans_rel] cap [dict get $tol cap_rel]]
  set out {}
  set fails {}
  set sum 0.0
  set sabs 0.0
  set worst -1.0
  set wkey ""
  foreach r $rows {
    set x [dict get $r ratio]
    if {![string is double -strict $x] || $x <= 0} { ::icary::fail [list KITCAL RATIO [key $r]] "kitcal: [key $r]: ratio \"$x\" is not a positive number" }
    set kind [dict get $r kind]
    if {![dict exists $lim $kind]} { ::icary::fail [list KITCAL KIND $kind] "kitcal: [key $r]: unknown kind \"$kind\" (delay, trans or cap)" }
    set d [expr {abs($x - 1.0)}]
    set ok [expr {$d <= [dict get $lim $kind]}]
    if {!$ok} { lappend fails [format "%s ratio %.4f outside 1 +- %s (%s)" [key $r] $x [dict get $lim $kind] $kind] }
    dict set r verdict [expr {$ok ? "pass" : "fail"}]
    lappend out $r
    set sum [expr {$sum + $x}]
    set sabs [expr {$sabs + $d}]
    if {$d > $worst} { set worst $d; set wkey [key $r] }
  }
  set n [llength $rows]
  if {!$n} { ::icary::fail {KITCAL EMPTY} "kitcal: no rows to judge" }
  set mean [expr {$sum / $n}]
  set mabs [expr {$sabs / $n}]
  if {abs($mean - 1.0) > [dict get $tol mean_rel]} {
    lappend fails [format "mean ratio %.4f outside 1 +- %s (mean_rel)" $mean [dict get $tol mean_rel]]
  }
  if {$mabs > [dict get $tol mean_abs]} {
    lappend fails [format "mean |ratio - 1| %.4f above %s (mean_abs)" $mabs [dict get $tol mean_abs]]
  }
  return [dict create rows $out n $n mean $mean mean_abs $mabs worst $worst worst_key $wkey \
      fails $fails ok [expr {![llength $fails]}]]
}

# ratios --  kit rows and our rows (same cells, arcs, tables, points) ->
# rows with kit, ours and ratio; a row missing on either side is an error
proc ::icary::kitcal::ratios {kit ours} {
  set o {}
  foreach r $ours { dict set o [key $r] [dict get $r value] }
  set out {}
  foreach r $kit {
    set k [key $r]
    if {![dict exists $o $k]} { ::icary::fail [list KITCAL MISSING $k] "kitcal: no figure of ours for $k" }
    set v [dict get $o $k]
    dict unset o $k
    set kv [dict get $r value]
    if {$kv <= 0} { ::icary::fail [list KITCAL KITVALUE $k] "kitcal: the kit's $k is $kv, not positive" }
    lappend out [dict merge $r [dict create kit $kv ours $v ratio [expr {$v / double($kv)}]]]
  }
  if {[dict size $o]} { ::icary::fail {KITCAL EXTRA} "kitcal: figures of ours with no kit figure: [join [dict keys $o] {, }]" }
  return $out
}

# expected --  the keys of every row the report must hold, in order
proc ::icary::kitcal::expected {} {
  variable cells
  variable points
  variable tables
  set ks {}
  dict for {cell spec} $cells {
    foreach pt $points {
      lassign $pt s l
      foreach {tab kind} $tables {
        lappend ks [key [dict create cell $cell arc [dict get $spec from]->[dict get $spec to] table $tab kind $kind slew $s load $l]]
      }
    }
    foreach p [dict get $spec caps] { lappend ks [key [dict create cell $cell arc $p table capacitance kind cap]] }
  }
  return $ks
}

# ---------------------------------------------------------------- the report

# report --  the text of reports/kit-calibration.txt.
#   kit   the kit's rows (kitrows of every cell)
#   ours  dict net -> our rows (rc, raw and the context nets rkept, conly)
#   tol   tolerance
#   hdr   the kit Liberty's header figures (header)
# Returns {text rc-gate raw-gate}.  The context nets get one line each of
# the figures a summary has (gate's n, mean, mean_abs, worst), no verdict.
proc ::icary::kitcal::report {kit ours tol hdr} {
  variable corner
  variable files
  variable cells
  variable nets
  variable context
  set g {}
  foreach n [concat $nets $context] {
    if {![dict exists $ours $n]} { ::icary::fail [list KITCAL NONET $n] "kitcal: no figures of the $n netlist" }
    dict set g $n [gate [ratios $kit [dict get $ours $n]] $tol]
  }
  set nc [dict size $cells]
  set nn [llength [concat $nets $context]]
  set L {}
  lappend L "# Calibration against the kit's own Liberty at $corner (make kitcal: mk/kitcal.mk," \
      "# scripts/kitcal.tcl, tcl/icary/kitcal.tcl): our extraction and characteriser on kit hs cells." \
      "# run: $nc cells sky130_fd_sc_hs__<cell> read from \$FLOW_HOME/[dict get $files gds]," \
      "#   extracted by ::icary::tools::extract; one ngspice run per cell and netlist ([expr {$nn * $nc}] runs)," \
      "#   by our characteriser's method (tcl/icary/char.tcl): linear ramps, full swing in slew / 0.6;" \
      "#   delays at 50 %, transitions 20-80 %; pin capacitance = charge over a full edge / VDD, mean" \
      "#   of both edges, at char/config.tcl cappoint (logic) or seq point (flip-flop); dfxtp_1: D's" \
      "#   50 % point leads CLK's by [_dlead]." \
      "#   rc  = the library's RC netlist (each capacitance once, supply resistance shorted);" \
      "#   raw = Magic's extresist netlist as written (couplings counted twice, supply resistance" \
      "#         kept), the recipe before, planted: it must FAIL the gate." \
      "# context, reported and NOT gated (lines \"context\", after the summaries; not in the table):" \
      "#   rkept = the RC netlist with supply and well resistance kept inside the cell (composed with" \
      "#           no net shorted: ::icary::pex::compose raw c {}, canonical_caps; capacitances" \
      "#           checked as rc's); the library shorts it (rc);" \
      "#   conly = the C-only netlist (no resistance at all)." \
      "# kit: \$FLOW_HOME/[dict get $files lib]: its tables interpolated" \
      "#   bilinearly at each point (::icary::char::lookup / interp), its pins' capacitance attribute;" \
      [format "#   its header states %g C, %g V, delays at %g %%, slews %g-%g %%, as ours." [dict get $hdr temp] [dict get $hdr vdd] [dict get $hdr delay] [dict get $hdr slew_lower] [dict get $hdr slew_upper]] \
      "# not run: other corners; power, leakage, setup/hold and pulse-width figures; other table" \
      "#   points; other kit cells." \
      "# ratio = ours / kit; a row passes when |ratio - 1| is within its kind's tolerance; the gate" \
      "# when every row passes, the mean ratio is within 1 +- mean_rel and the mean |ratio - 1|" \
      "# within mean_abs (spec/signoff.tcl kitcal).  slew ns, load pF; kit, rc and raw in ns (delay," \
      "# trans) or pF (cap)." \
      ""
  lappend L [concat tolerance [join [lmap k {delay_rel trans_rel cap_rel mean_rel mean_abs} {list $k [dict get $tol $k]}]]] ""
  set fmt "%-8s %-6s %-16s %5s %6s %10s %10s %7s %-7s %10s %7s %-7s"
  lappend L [string trimright [format $fmt cell arc table slew load kit rc ratio verdict raw ratio verdict]]
  foreach a [dict get $g rc rows] b [dict get $g raw rows] {
    lappend L [string trimright [format $fmt [string map {sky130_fd_sc_hs__ {}} [dict get $a cell]] [dict get $a arc] [dict get $a table] \
        [dict get $a slew] [dict get $a load] [_num [dict get $a kit]] [_num [dict get $a ours]] \
        [format %.4f [dict get $a ratio]] [dict get $a verdict] [_num [dict get $b ours]] [format %.4f [dict get $b ratio]] [dict get $b verdict]]]
  }
  lappend L ""
  foreach n {rc raw} {
    set s [dict get $g $n]
    lappend L [format "summary %-3s n %d mean_ratio %.4f mean_abs_pct %.2f worst_pct %.2f worst %s fails %d verdict %s" \
        $n [dict get $s n] [dict get $s mean] [expr {100 * [dict get $s mean_abs]}] [expr {100 * [dict get $s worst]}] \
        [dict get $s worst_key] [llength [dict get $s fails]] [expr {[dict get $s ok] ? "pass" : "fail"}]]
  }
  foreach n $context {
    set s [dict get $g $n]
    lappend L [format "context %-5s n %d mean_ratio %.4f mean_abs_pct %.2f worst_pct %.2f worst %s" \
        $n [dict get $s n] [dict get $s mean] [expr {100 * [dict get $s mean_abs]}] [expr {100 * [dict get $s worst]}] \
        [dict get $s worst_key]]
  }
  foreach n {rc raw} {
    foreach f [dict get $g $n fails] { lappend L "fail $n $f" }
  }
  set rcok [dict get $g rc ok]
  set rawok [dict get $g raw ok]
  lappend L "gate rc [expr {$rcok ? "pass" : "fail"}] raw [expr {$rawok ? "pass" : "fail"}]: [expr {$rcok && !$rawok ? "as expected" : "NOT as expected (rc must pass, raw must fail)"}]"
  return [list "[join $L \n]\n" [dict get $g rc] [dict get $g raw]]
}

# _dlead --  how long D's 50 % point leads CLK's in the flip-flop runs at
# each point (_ffrun: D's edge at the seq point slew, config seq quiet,
# then the CLK edge), as text
proc ::icary::kitcal::_dlead {} {
  variable points
  set th [::icary::char::config thresholds]
  set frac [expr {([dict get $th slew_upper] - [dict get $th slew_lower]) / 100.0}]
  set ps [lindex [::icary::char::config seq point] 0]
  set q [::icary::char::config seq quiet]
  set t {}
  foreach pt $points {
    lappend t [format "%.2f ns at %g ns" [expr {$ps / $frac / 2.0 + $q + [lindex $pt 0] / $frac / 2.0}] [lindex $pt 0]]
  }
  return [join $t ", "]
}

proc ::icary::kitcal::_num {v} { return [format %.7f $v] }

# readreport --  the report read back: every line is a comment, blank, the
# tolerance line, the column header, a row, a summary, a context line, a
# fail or the gate line; anything else, or a part missing, is an error.  Returns dict
#   tolerance {..} rows {{cell arc table kind slew load kit rc rcratio rcverdict raw rawratio rawverdict} ..}
#   summary {rc {n .. mean_ratio .. ..} raw {..}} fails {rc {..} raw {..}} gate {rc pass|fail raw pass|fail}
#   context {rkept {n .. mean_ratio .. mean_abs_pct .. worst_pct .. worst ..} conly {..}}
proc ::icary::kitcal::readreport {text} {
  variable tables
  variable context
  set kinds [dict merge $tables {capacitance cap}]
  set d [dict create rows {} summary {} context {} fails {rc {} raw {}}]
  set ln 0
  set num {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
  foreach line [split [string trimright $text \n] \n] {
    incr ln
    if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
    set w [regexp -all -inline {\S+} $line]
    switch -- [lindex $w 0] {
      tolerance {
        if {[dict exists $d tolerance]} { ::icary::fail {KITCAL REPORT DUP} "kitcal report line $ln: a second tolerance line" }
        set t [lrange $w 1 end]
        if {[lsort [dict keys $t]] ne [lsort {delay_rel trans_rel cap_rel mean_rel mean_abs}]} {
          ::icary::fail {KITCAL REPORT LINE} "kitcal report line $ln: cannot read \"$line\""
        }
        dict for {k v} $t { if {![string is double -strict $v]} { ::icary::fail {KITCAL REPORT LINE} "kitcal report line $ln: $k \"$v\" is not a number" } }
        dict set d tolerance $t
      }
      cell {
        if {$w ne {cell arc table slew load kit rc ratio verdict raw ratio verdict}} {
          ::icary::fail {KITCAL REPORT LINE} "kitcal report line $ln: cannot read \"$line\""
        }
        dict set d header 1
      }
      summary {
        if {![regexp "^summary (rc|raw) +n (\\d+) mean_ratio ($num) mean_abs_pct ($num) worst_pct ($num) worst (\\S+) fails (\\d+) verdict (pass|fail)$" \
            $line -> n cnt m ma wp wk nf v]} {
          ::icary::fail {KITCAL REPORT LINE} "kitcal report line $ln: cannot read \"$line\""
        }
        if {[dict exists $d summary $n]} { ::icary::fail {KITCAL REPORT DUP} "kitcal report line $ln: a second summary of $n" }
        dict set d summary $n [dict create n $cnt mean_ratio $m mean_abs_pct $ma worst_pct $wp worst $wk fails $nf verdict $v]
      }
      context {
        if {![regexp "^context (\\S+) +n (\\d+) mean_ratio ($num) mean_abs_pct ($num) worst_pct ($num) worst (\\S+)$" \
            $line -> n cnt m ma wp wk] || $n ni $context} {
          ::icary::fail {KITCAL REPORT LINE} "kitcal report line $ln: cannot read \"$line\""
        }
        if {[dict exists $d context $n]} { ::icary::fail {KITCAL REPORT DUP} "kitcal report line $ln: a second context line of $n" }
        dict set d context $n [dict create n $cnt mean_ratio $m mean_abs_pct $ma worst_pct $wp worst $wk]
      }
      fail {
        if {![regexp {^fail (rc|raw) (.+)$} $line -> n why]} { ::icary::fail {KITCAL REPORT LINE} "kitcal report line $ln: cannot read \"$line\"" }
        dict set d fails $n [concat [dict get $d fails $n] [list $why]]
      }
      gate {
        if {![regexp {^gate rc (pass|fail) raw (pass|fail): (as expected|NOT as expected .*)$} $line -> a b]} {
          ::icary::fail {KITCAL REPORT LINE} "kitcal report line $ln: cannot read \"$line\""
        }
        dict set d gate [dict create rc $a raw $b]
      }
      default {
        if {[llength $w] != 12 || ![dict exists $kinds [lindex $w 2]]} {
          ::icary::fail {KITCAL REPORT LINE} "kitcal report line $ln: cannot read \"$line\""
        }
        lassign $w cell arc tab slew load kit rc rcr rcv raw rawr rawv
        set kind [dict get $kinds $tab]
        foreach v [list $kit $rc $rcr $raw $rawr] {
          if {![string is double -strict $v]} { ::icary::fail {KITCAL REPORT LINE} "kitcal report line $ln: \"$v\" is not a number" }
        }
        if {$kind eq "cap" ? ($slew ne "-" || $load ne "-") : (![string is double -strict $slew] || ![string is double -strict $load])} {
          ::icary::fail {KITCAL REPORT LINE} "kitcal report line $ln: slew/load \"$slew $load\" do not fit $tab"
        }
        if {$rcv ni {pass fail} || $rawv ni {pass fail}} { ::icary::fail {KITCAL REPORT LINE} "kitcal report line $ln: a verdict is not pass or fail" }
        dict lappend d rows [dict create cell sky130_fd_sc_hs__$cell arc $arc table $tab kind $kind slew $slew load $load \
            kit $kit rc $rc rcratio $rcr rcverdict $rcv raw $raw rawratio $rawr rawverdict $rawv]
      }
    }
  }
  foreach {k what} {tolerance "the tolerance line" header "the column header" gate "the gate line"} {
    if {![dict exists $d $k]} { ::icary::fail [list KITCAL REPORT MISSING $k] "kitcal report: $what is missing" }
  }
  foreach n {rc raw} {
    if {![dict exists $d summary $n]} { ::icary::fail [list KITCAL REPORT MISSING summary] "kitcal report: the summary of $n is missing" }
  }
  foreach n $context {
    if {![dict exists $d context $n]} { ::icary::fail [list KITCAL REPORT MISSING context] "kitcal report: the context line of $n is missing" }
  }
  set got [lmap r [dict get $d rows] {key $r}]
  set want [expected]
  if {$got ne $want} {
    set miss [lmap k $want { expr {$k in $got ? [continue] : $k} }]
    set extra [lmap k $got { expr {$k in $want ? [continue] : $k} }]
    ::icary::fail {KITCAL REPORT ROWS} "kitcal report: its rows are not those of the calibration (missing: [join $miss {, }]; extra: [join $extra {, }]; or out of order)"
  }
  dict unset d header
  return $d
}
