# char.tcl -- ICARY characterisation: ngspice decks from RC-extracted
# netlists, measurement parsing, NLDM tables, Liberty writer/reader/merger,
# Liberty checks (OpenSTA, yosys, equality, re-simulation) and the kit
# comparison.  Pure Tcl 8.6; tools are run with exec (::icary::tools).
#
#   ::icary::char::config ?key ...?          settings of char/config.tcl
#   ::icary::char::cellinfo cell             definition + class + drive of a cell
#   ::icary::char::characterise cell corner rc gds -> result dict (also *.dat)
#   ::icary::char::fragment result           Liberty text of one cell
#   ::icary::char::merge corner fragments    whole library text
#   ::icary::char::parse text                Liberty group tree
#   ::icary::char::lookup tree cell pin related table -> {index_1 index_2 values}
#   ::icary::char::interp table slew load    bilinear interpolation
#   ::icary::char::compare a b tol           structure exact, numbers within tol
#   ::icary::char::sta_check lib / yosys_check lib
#
# Method (stated once, used everywhere):
# - Netlist: the cell's RC extraction (::icary::tools::extract, tcl/icary/
#   pex.tcl): Magic's resistor networks of the signal nets, each
#   capacitance of the C-only extraction counted once and spread over the
#   sub-nodes; the resistance of the supply and well nets inside the cell
#   (VPWR, VGND, VPB, VNB, KAPWR) shorted, their capacitance kept -- the
#   parasitics the kit's own Liberty holds (make kitcal,
#   reports/kit-calibration.txt: our flow on kit hs cells against the kit's
#   figures).  A header switch keeps the resistance of the nets it switches.
# - One ngspice run per (cell, corner): every table point, the input
#   capacitance runs and the leakage states are alter/tran/op steps of one
#   .control block, so the ~4 s model load is paid once.
# - Input ramps are linear, full swing in slew / 0.6 (slew is 20-80 %).
#   Delays at 50 %, transitions 20-80 % of VDD (config thresholds).
# - Supplies: KAPWR and VPB at VDD (source vkap), VPWR at VDD (its own source,
#   it touches no device of a logic cell), VGND and VNB at 0.
# - Internal energy (rise_power / fall_power, pJ): energy drawn from KAPWR
#   over the window of one input edge (edge start to the next edge) minus
#   C_load * VDD^2 / 2, on both output edges -- the kit's convention
#   (its fall_power goes negative by about C_load VDD^2 / 2 at large loads).
#   Over a rise + fall pair the two add up to the supply energy minus
#   C_load VDD^2, i.e. what the load took is left to switching power.
# - Input capacitance: charge delivered by the input source over one full
#   edge divided by VDD, rising and falling edges separately, at the config
#   cappoint (slew, load) with the other inputs at sensitising values;
#   capacitance = mean of the two.
# - Leakage: KAPWR current x VDD at DC for every input state (gmin 1e-15);
#   cell_leakage_power = mean over the states; a state below gmin x VDD^2
#   (3.2e-6 nW at 1.8 V: the solver's resolution) is written 0 (_leakres).  Headers: off state (SLEEP =
#   VDD, virtual VPWR held at 0 V, the worst case).  Tie cells: output open.

namespace eval ::icary::char {
  variable cfg {}
  variable lib sky130_icary_sc_hsr
}

# ---------------------------------------------------------------- settings

# ::icary::char::config --  the settings dict of char/config.tcl, or one
# value in it (error naming the key path if absent).
proc ::icary::char::config {args} {
  variable cfg
  if {$cfg eq ""} {
    set f [file join $::icary::root char config.tcl]
    set cfg [apply {{f} { source $f; return $config }} $f]
  }
  if {![llength $args]} { return $cfg }
  if {![dict exists $cfg {*}$args]} {
    ::icary::fail [list CHAR CONFIG {*}$args] "char::config: char/config.tcl has no value for \"[join $args { }]\""
  }
  return [dict get $cfg {*}$args]
}

proc ::icary::char::corner {name} {
  set cs [config corners]
  if {![dict exists $cs $name]} {
    ::icary::fail [list CHAR CORNER $name] "char: unknown corner \"$name\"; char/config.tcl has: [join [dict keys $cs] {, }]"
  }
  return [dict get $cs $name]
}

# ::icary::char::cells --  {name family mode params ...} from cells/cells.tcl.
proc ::icary::char::cells {} {
  if {![info exists ::icary::cells]} {
    source [file join $::icary::root cells cells.tcl]
  }
  return $::icary::cells
}

proc ::icary::char::cellnames {} {
  set n {}
  foreach {c f m p} [cells] { lappend n $c }
  return $n
}

# ::icary::char::cellinfo --  the cell's definition dict (cells/<family>/
# definition.tcl) plus keys name, family, params, and compare with {drive}
# substituted; Liberty overrides of char/config.tcl applied (key "liberty").
proc ::icary::char::cellinfo {cell} {
  foreach {c fam mode params} [cells] {
    if {$c ne $cell} continue
    set f [file join $::icary::root cells $fam definition.tcl]
    set d [apply {{f} { source $f; return $definition }} $f]
    dict set d name $cell
    dict set d family $fam
    dict set d params $params
    set drive [expr {[dict exists $params drive] ? [dict get $params drive] : ""}]
    dict set d compare [string map [list "{drive}" $drive] [dict get $d compare]]
    set lib [dict get $d liberty]
    dict for {pat ov} [config overrides] {
      if {![string match $pat $cell]} continue
      dict for {k vr} $ov { dict set lib $k [lindex $vr 0] }
    }
    dict set d liberty $lib
    return $d
  }
  ::icary::fail [list CHAR CELL $cell] "char: \"$cell\" is not in cells/cells.tcl"
}

# ---------------------------------------------------------------- functions

# _expr --  Liberty boolean function -> Tcl expr over array v.
proc ::icary::char::_expr {fn pins} {
  set e $fn
  foreach p [lsort -decreasing $pins] {
    regsub -all "\\m${p}\\M" $e "\$v($p)" e
  }
  set e [string map {& && | || + || * && ! !} $e]
  return $e
}

proc ::icary::char::_eval {fn pins values} {
  array set v $values
  return [expr [_expr $fn $pins] ? 1 : 0]
}

# ::icary::char::arcs --  combinational arcs of a cell from its pin functions:
# list of dicts {from to sense side} where side is the {pin value ...} of the
# other inputs that makes the output follow `from` (first such assignment
# in binary order).  Non-unate inputs are an error (none in this library).
proc ::icary::char::arcs {info} {
  set ins {}
  set outs {}
  dict for {p a} [dict get $info pins] {
    if {[dict get $a direction] eq "input"} { lappend ins $p }
    if {[dict get $a direction] eq "output"} { lappend outs $p }
  }
  set arcs {}
  foreach o $outs {
    set fn [dict get $info pins $o function]
    if {$fn in {0 1}} continue
    foreach p $ins {
      if {![regexp "\\m${p}\\M" $fn]} continue
      set others [lsearch -all -inline -exact -not $ins $p]
      set senses {}
      set side {}
      for {set k 0} {$k < (1 << [llength $others])} {incr k} {
        set vals {}
        set i 0
        foreach q $others { lappend vals $q [expr {($k >> $i) & 1}]; incr i }
        set f0 [_eval $fn $ins [list {*}$vals $p 0]]
        set f1 [_eval $fn $ins [list {*}$vals $p 1]]
        if {$f0 == $f1} continue
        lappend senses [expr {$f1 ? "positive_unate" : "negative_unate"}]
        if {$side eq ""} { set side $vals }
      }
      set senses [lsort -unique $senses]
      if {[llength $senses] != 1} {
        ::icary::fail [list CHAR FUNCTION [dict get $info name]] "char::arcs: [dict get $info name] $p -> $o is [expr {[llength $senses] ? "non-unate" : "never sensitised"}] in \"$fn\"; only unate arcs are characterised"
      }
      lappend arcs [dict create from $p to $o sense [lindex $senses 0] side $side]
    }
  }
  return $arcs
}

# ---------------------------------------------------------------- layout facts

# ::icary::char::size --  {width height} in um of the prBoundary (235/4) of
# cell in gds.
proc ::icary::char::size {gds cell} {
  set g [::icary::gds::read $gds]
  set shapes [::icary::gds::flatten $g $cell]
  if {![dict exists $shapes 235/4]} {
    ::icary::fail [list CHAR SIZE $cell] "char::size: $gds cell $cell has no prBoundary (235/4)"
  }
  lassign [::icary::geom::bbox [dict get $shapes 235/4]] x1 y1 x2 y2
  return [list [expr {($x2 - $x1) / 1000.0}] [expr {($y2 - $y1) / 1000.0}]]
}

# ::icary::char::subckt --  {ports devices caps} of cell in a SPICE file:
# ports in order; devices {model w ...}; caps {node1 node2 farads ...}.
proc ::icary::char::subckt {file cell} {
  set text [string map [list "\n+" " "] [::icary::readfile $file]]
  set in 0
  set ports {}
  set devs {}
  set caps {}
  foreach line [split $text \n] {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> n p]} {
      if {$n eq $cell} { set in 1; set ports [regexp -all -inline {\S+} $p] }
      continue
    }
    if {!$in} continue
    if {[regexp -nocase {^\.ends} $line]} break
    if {[regexp {^[Xx]\S*\s.*?(sky130_fd_pr__\S+).*\mw=([0-9.eE+-]+)} $line -> m w]} {
      lappend devs $m $w
    } elseif {[regexp {^[Cc]\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b v]} {
      lappend caps $a $b [_spicenum $v]
    }
  }
  if {!$in} {
    ::icary::fail [list CHAR NETLIST $cell] "char::subckt: no .subckt $cell in $file"
  }
  return [dict create ports $ports devices $devs caps $caps]
}

proc ::icary::char::_spicenum {v} {
  set mult {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
  if {[regexp -nocase {^([-+0-9.eE]+?)(meg|[tgkmunpfa])?[a-z]*$} $v -> num s]} {
    if {$s eq ""} { return [expr {double($num)}] }
    return [expr {$num * [dict get $mult [string tolower $s]]}]
  }
  ::icary::fail [list CHAR NUMBER $v] "char: \"$v\" is not a SPICE number"
}

# ::icary::char::wirecap --  extracted capacitance (F) attached to the node
# family of a pin (the pin node and its resistor-split pieces PIN.*),
# excluding capacitance between two pieces of the same family.
proc ::icary::char::wirecap {net pin} {
  set sum 0.0
  foreach {a b v} [dict get $net caps] {
    set ia [expr {$a eq $pin || [string match $pin.* $a]}]
    set ib [expr {$b eq $pin || [string match $pin.* $b]}]
    if {$ia != $ib} { set sum [expr {$sum + $v}] }
  }
  return $sum
}

# ::icary::char::check_parasitics --  guard against an implausible extraction:
# the wiring capacitance of every signal pin must stay below config
# parasitic_limit (pF per um of cell width: a pin's wires span at most the
# cell) times the cell width (um).  Measured with a correct extraction:
# 0.4-0.5 fF/um at most (bufkapwr_8 X, hvthdr_16 SLEEP).  (A Magic run with
# `extract no all` followed by `extract do capacitance ...` was measured here
# to give ~100x too much: hd inv_1 pin A 14.6 fF instead of 0.13 fF.)
proc ::icary::char::check_parasitics {net info width} {
  set lim [expr {[config parasitic_limit] * $width}]
  foreach p [dict keys [dict get $info pins]] {
    set c [expr {[wirecap $net $p] * 1e12}]
    if {$c > $lim} {
      ::icary::fail [list CHAR PARASITICS [dict get $info name] $p] [format \
        "char: extracted wiring capacitance of %s pin %s is %.2f fF (limit %.2f fF = config parasitic_limit x cell width): implausible for a cell-internal wire; check the RC extraction (scripts/magic_extract.tcl)" \
        [dict get $info name] $p [expr {$c * 1000}] [expr {$lim * 1000}]]
    }
  }
}

# ---------------------------------------------------------------- deck

proc ::icary::char::_s {ns} { return [format %.6g [expr {$ns * 1e-9}]] }
proc ::icary::char::_v {v} { return [format %.6g $v] }

# _deckhead --  common deck text: models, temperature, options, the
# netlist, supplies and the cell instance.  Inputs are PULSE sources
# vin_<pin> (node in_<pin>), outputs node out_<pin> with load c_<pin>.
proc ::icary::char::_deckhead {info corner rc net} {
  set c [corner $corner]
  # sequential cells: PWL sources (every run rewrites them whole with
  # alter) and the tighter integration tolerances of config seq
  set seq [expr {[dict get $info class] eq "seq"}]
  set vdd [dict get $c vdd]
  set models [::icary::tools::models [dict get $c section] [list $rc]]
  set cell [dict get $info name]
  set t "* $cell at $corner -- generated by ::icary::char (tcl/icary/char.tcl)\n"
  append t ".include \"$models\"\n"
  append t ".temp [dict get $c temp]\n"
  append t ".option gmin=[config gmin]\n"
  # (KLU: same results to 5 digits as the default Sparse 1.3 on these RC
  # netlists, ~40 % less analysis time)
  if {$seq} { append t ".option reltol=[config seq reltol] trtol=[config seq trtol] klu\n" }
  append t ".include \"$rc\"\n"
  append t "vkap kap 0 $vdd\n"
  if {$seq} {
    append t "vvpwr vpwr 0 PWL(0 $vdd)\n"
  } else {
    append t "vvpwr vpwr 0 PULSE($vdd $vdd 0 1e-12 1e-12 1e-9 2e-9)\n"
  }
  set map {}
  foreach p [dict get $net ports] {
    switch -- $p {
      KAPWR - VPB { lappend map kap }
      VPWR { lappend map vpwr }
      VGND - VNB { lappend map 0 }
      default {
        if {![dict exists $info pins $p]} {
          ::icary::fail [list CHAR PORT $cell $p] "char: port $p of the extracted $cell is neither a supply nor a pin of its definition"
        }
        set dir [dict get $info pins $p direction]
        if {$dir eq "input"} {
          set n in_[string tolower $p]
          lappend map $n
          if {$seq} {
            append t "vin_[string tolower $p] $n 0 PWL(0 0)\n"
          } else {
            append t "vin_[string tolower $p] $n 0 PULSE(0 0 0 1e-12 1e-12 1e-9 2e-9)\n"
          }
        } else {
          set n out_[string tolower $p]
          lappend map $n
          append t "c_[string tolower $p] $n 0 1e-15\n"
        }
      }
    }
  }
  foreach p [dict keys [dict get $info pins]] {
    if {$p ni [dict get $net ports]} {
      ::icary::fail [list CHAR PORT $cell $p] "char: pin $p of $cell is not a port of the extracted netlist $rc"
    }
  }
  append t "x1 [join $map { }] $cell\n"
  # seq: the DC point of the (closed) slave latch is chosen by .ic on its
  # labelled storage nodes (held there while ngspice finds the operating
  # point each run starts from; no uic): Q = 1 with RESET_B (the CLK->Q runs
  # start by clearing it), else Q = 0.  Runs that need another state set it
  # with a clock pulse first.  (.nodeset, a hint only, let srlfdfxtp_1 at
  # ff_n40C_1v95 start with Q = 1.)
  if {$seq} {
    set q0 [expr {[dict exists $info pins RESET_B] ? $vdd : 0}]
    append t ".ic v(x1.qs)=[_v $q0] v(x1.qbs)=[_v [expr {$vdd - $q0}]]\n"
  }
  append t ".control\nset noaskquit\n"
  return $t
}

# _const --  alter line holding input p at a constant level.
proc ::icary::char::_const {p v} {
  set v [_v $v]
  return "alter @vin_[string tolower $p]\[pulse\] = \[ $v $v 0 1e-12 1e-12 1e-9 2e-9 \]\n"
}

# _edgerun --  one transient: input p rises then falls (slew ns, 20-80 %)
# with every other input at its side value and the output loaded by load
# pF.  Measures (prefix k): dr df (50 % delays on the rising / falling input
# edge), tr tf (output 20-80 %), e1 e2 (integral of i(vkap) over each edge
# window), q1 q2 (integral of the input source current), v1 v2 (output at
# the end of each window).  Returns {text names tmid tend}.
proc ::icary::char::_edgerun {k info corner p o sense side slew load settle} {
  set vdd [dict get [corner $corner] vdd]
  set th [config thresholds]
  set frac [expr {([dict get $th slew_upper] - [dict get $th slew_lower]) / 100.0}]
  set vm [_v [expr {$vdd * [dict get $th delay] / 100.0}]]
  set vl [_v [expr {$vdd * [dict get $th slew_lower] / 100.0}]]
  set vh [_v [expr {$vdd * [dict get $th slew_upper] / 100.0}]]
  set ramp [expr {$slew / $frac}]
  set td 0.05
  set hold [expr {$ramp + 0.5 + $settle * $load}]
  set tmid [expr {$td + $ramp + $hold}]
  set tend [expr {$tmid + $ramp + $hold}]
  set t ""
  foreach {q v} $side { append t [_const $q [expr {$v ? $vdd : 0}]] }
  set pl [string tolower $p]
  set ol [string tolower $o]
  append t "alter @vin_$pl\[pulse\] = \[ 0 [_v $vdd] [_s $td] [_s $ramp] [_s $ramp] [_s $hold] [_s [expr {2 * $tend}]] \]\n"
  append t "alter c_$ol = [format %.6g [expr {$load * 1e-12}]]\n"
  # max step: config tstep, relaxed for slow (heavily loaded) outputs
  # whose 20-80 % time is ~0.3 * settle * load; at most config tstep_max
  set step [expr {max([config tstep], min([config tstep_max], 0.3 * $settle * $load / 100.0))}]
  append t "tran [_s $step] [_s [expr {$tend + 0.01}]]\n"
  # output edge that follows the rising input edge
  lassign [expr {$sense eq "positive_unate" ? {rise fall} : {fall rise}}] o1 o2
  append t "meas tran ${k}_d1 trig v(in_$pl) val=$vm rise=1 targ v(out_$ol) val=$vm $o1=1\n"
  append t "meas tran ${k}_d2 trig v(in_$pl) val=$vm fall=1 targ v(out_$ol) val=$vm $o2=1\n"
  append t "meas tran ${k}_tr trig v(out_$ol) val=$vl rise=1 targ v(out_$ol) val=$vh rise=1\n"
  append t "meas tran ${k}_tf trig v(out_$ol) val=$vh fall=1 targ v(out_$ol) val=$vl fall=1\n"
  append t "meas tran ${k}_e1 integ i(vkap) from=0 to=[_s $tmid]\n"
  append t "meas tran ${k}_e2 integ i(vkap) from=[_s $tmid] to=[_s $tend]\n"
  append t "meas tran ${k}_q1 integ i(vin_$pl) from=0 to=[_s $tmid]\n"
  append t "meas tran ${k}_q2 integ i(vin_$pl) from=[_s $tmid] to=[_s $tend]\n"
  append t "meas tran ${k}_v1 find v(out_$ol) at=[_s $tmid]\n"
  append t "meas tran ${k}_v2 find v(out_$ol) at=[_s $tend]\n"
  set names {}
  foreach m {d1 d2 tr tf e1 e2 q1 q2 v1 v2} {
    append t "echo \"RESULT ${k}_$m=\$&${k}_$m\"\n"
    lappend names ${k}_$m
  }
  append t "destroy all\n"
  return [list $t $names]
}

# _oprun --  DC operating point with inputs at values {pin v ...} (0/1) and
# vpwr at vpwr volts; results k_ik (i(vkap)) and k_ip (i(vvpwr)).
proc ::icary::char::_oprun {k corner values {vpwr ""}} {
  set vdd [dict get [corner $corner] vdd]
  if {$vpwr eq ""} { set vpwr $vdd }
  set t ""
  foreach {q v} $values { append t [_const $q [expr {$v ? $vdd : 0}]] }
  set vp [_v $vpwr]
  append t "alter @vvpwr\[pulse\] = \[ $vp $vp 0 1e-12 1e-12 1e-9 2e-9 \]\n"
  append t "op\nlet ${k}_ik = i(vkap)\nlet ${k}_ip = i(vvpwr)\n"
  append t "echo \"RESULT ${k}_ik=\$&${k}_ik\"\necho \"RESULT ${k}_ip=\$&${k}_ip\"\n"
  append t "destroy all\n"
  return [list $t [list ${k}_ik ${k}_ip]]
}

proc ::icary::char::_inputs {info} {
  set ins {}
  dict for {p a} [dict get $info pins] {
    if {[dict get $a direction] eq "input"} { lappend ins $p }
  }
  return $ins
}

proc ::icary::char::_outputs {info} {
  set outs {}
  dict for {p a} [dict get $info pins] {
    if {[dict get $a direction] eq "output"} { lappend outs $p }
  }
  return $outs
}

# _when --  Liberty when-string of an input state.
proc ::icary::char::_when {values} {
  set t {}
  foreach {q v} $values { lappend t [expr {$v ? $q : "!$q"}] }
  return [join $t &]
}

# ::icary::char::plan --  the runs of a (cell, corner): a dict
#   deck <text>  required <names>  runs <list of run dicts>
# width (um) scales the extraction guard (check_parasitics).
# Each run dict has kind (arc|cap|leak|hdrcap|hdrop) and what is needed to
# turn its RESULT values into numbers.  points overrides the table grid
# (list of {slew load}) for the re-simulation check; with points given only
# arc runs are planned.  opts: seqplan's options (seq cells).
proc ::icary::char::plan {info corner rc width {points {}} {opts {}}} {
  set cell [dict get $info name]
  set class [dict get $info class]
  set net [subckt $rc $cell]
  check_parasitics $net $info $width
  set vdd [dict get [corner $corner] vdd]
  set deck [_deckhead $info $corner $rc $net]
  set req {}
  set runs {}
  set n 0
  switch -- $class {
    logic {
      set arcs [arcs $info]
      set settle [config settle $cell]
      if {![llength $points]} {
        foreach s [config slews] { foreach l [config loads $cell] { lappend points [list $s $l] } }
        set full 1
      } else {
        set full 0
      }
      foreach arc $arcs {
        foreach pt $points {
          lassign $pt s l
          set k r[incr n]
          lassign [_edgerun $k $info $corner [dict get $arc from] [dict get $arc to] \
              [dict get $arc sense] [dict get $arc side] $s $l $settle] t names
          append deck $t
          lappend req {*}$names
          lappend runs [dict create kind arc key $k arc $arc slew $s load $l]
        }
      }
      if {$full} {
        lassign [config cappoint] cs cl
        foreach p [_inputs $info] {
          set arc ""
          foreach a $arcs { if {[dict get $a from] eq $p} { set arc $a } }
          if {$arc eq ""} {
            ::icary::fail [list CHAR CAP $cell $p] "char: input $p of $cell drives no arc; its capacitance run needs one"
          }
          set k r[incr n]
          lassign [_edgerun $k $info $corner $p [dict get $arc to] [dict get $arc sense] \
              [dict get $arc side] $cs $cl $settle] t names
          append deck $t
          lappend req {*}$names
          lappend runs [dict create kind cap key $k pin $p slew $cs load $cl]
        }
        set ins [_inputs $info]
        for {set s 0} {$s < (1 << [llength $ins])} {incr s} {
          set vals {}
          set i 0
          foreach q $ins { lappend vals $q [expr {($s >> $i) & 1}]; incr i }
          set k r[incr n]
          lassign [_oprun $k $corner $vals] t names
          append deck $t
          lappend req {*}$names
          lappend runs [dict create kind leak key $k state $vals]
        }
      }
    }
    switch {
      set p [lindex [_inputs $info] 0]
      lassign [config cappoint] cs
      set th [config thresholds]
      set ramp [expr {$cs / (([dict get $th slew_upper] - [dict get $th slew_lower]) / 100.0)}]
      set td 0.05
      set hold [expr {$ramp + 0.5}]
      set tmid [expr {$td + $ramp + $hold}]
      set tend [expr {$tmid + $ramp + $hold}]
      set pl [string tolower $p]
      foreach {cond vp} [list on $vdd off 0] {
        set k r[incr n]
        set v [_v $vp]
        append deck "alter @vvpwr\[pulse\] = \[ $v $v 0 1e-12 1e-12 1e-9 2e-9 \]\n"
        append deck "alter @vin_$pl\[pulse\] = \[ 0 [_v $vdd] [_s $td] [_s $ramp] [_s $ramp] [_s $hold] [_s [expr {2 * $tend}]] \]\n"
        append deck "tran [_s [config tstep]] [_s [expr {$tend + 0.01}]]\n"
        append deck "meas tran ${k}_q1 integ i(vin_$pl) from=0 to=[_s $tmid]\n"
        append deck "meas tran ${k}_q2 integ i(vin_$pl) from=[_s $tmid] to=[_s $tend]\n"
        foreach m {q1 q2} { append deck "echo \"RESULT ${k}_$m=\$&${k}_$m\"\n"; lappend req ${k}_$m }
        append deck "destroy all\n"
        lappend runs [dict create kind hdrcap key $k pin $p cond $cond]
      }
      # off (leakage, Ioff), on at Vds = 50 mV (Ron), on at Vds = VDD (Ion)
      foreach {what sl vp} [list off 1 0 ron 0 [expr {$vdd - 0.05}] ion 0 0] {
        set k r[incr n]
        lassign [_oprun $k $corner [list $p $sl] $vp] t names
        append deck $t
        lappend req {*}$names
        lappend runs [dict create kind hdrop key $k what $what vpwr $vp]
      }
    }
    tie {
      set k r[incr n]
      lassign [_oprun $k $corner {}] t names
      append deck $t
      lappend req {*}$names
      lappend runs [dict create kind leak key $k state {}]
    }
    seq {
      lassign [seqplan $info $corner $points $opts] t names sruns
      append deck $t
      lappend req {*}$names
      lappend runs {*}$sruns
    }
    default {
      ::icary::fail [list CHAR CLASS $cell $class] "char::plan: class $class of $cell has nothing to simulate"
    }
  }
  append deck ".endc\n.end\n"
  return [dict create deck $deck required $req runs $runs net $net]
}

# ::icary::char::simulate --  write the plan's deck to path, run ngspice
# (all RESULT names required), return the raw results dict.
proc ::icary::char::simulate {plan path} {
  ::icary::writefile $path [dict get $plan deck]
  return [::icary::tools::ngspice $path [dict get $plan required]]
}

# ::icary::char::reduce --  raw RESULT values -> measured numbers per run
# (ns, pF, pJ, nW), with the settling and sign checks.
#   arc runs:  {arc slew load rise fall rise_tran fall_tran rise_energy fall_energy cin_r cin_f}
proc ::icary::char::reduce {plan raw info corner} {
  set vdd [dict get [corner $corner] vdd]
  set cell [dict get $info name]
  set out {}
  foreach run [dict get $plan runs] {
    set k [dict get $run key]
    switch -- [dict get $run kind] {
      arc - cap {
        foreach m {d1 d2 tr tf e1 e2 q1 q2 v1 v2} { set $m [dict get $raw ${k}_$m] }
        # settle: the output ends each window within 1 % of a rail and the
        # two windows end at opposite rails
        set ok1 [expr {min(abs($v1), abs($v1 - $vdd)) < 0.01 * $vdd}]
        set ok2 [expr {min(abs($v2), abs($v2 - $vdd)) < 0.01 * $vdd}]
        if {!$ok1 || !$ok2 || abs($v1 - $v2) < 0.5 * $vdd} {
          ::icary::fail [list CHAR SETTLE $cell] [format "char: %s %s run %s (slew %g ns, load %g pF): output did not settle (%.4f V, %.4f V at the window ends); raise config settle" $cell $corner $k [dict get $run slew] [dict get $run load] $v1 $v2]
        }
        if {[dict get $run kind] eq "arc"} { set sense [dict get $run arc sense] } else { set sense [expr {$v1 > $v2 ? "positive_unate" : "negative_unate"}] }
        # window 1 = rising input; which output edge it carries
        if {$sense eq "positive_unate"} {
          lassign [list $d1 $d2 $e1 $e2] rise fall er ef
        } else {
          lassign [list $d2 $d1 $e2 $e1] rise fall er ef
        }
        set cl [dict get $run load]
        set half [expr {$cl * $vdd * $vdd / 2.0}]
        set r [dict create slew [dict get $run slew] load $cl \
            rise [expr {$rise * 1e9}] fall [expr {$fall * 1e9}] \
            rise_tran [expr {$tr * 1e9}] fall_tran [expr {$tf * 1e9}] \
            rise_energy [expr {-$er * $vdd * 1e12 - $half}] \
            fall_energy [expr {-$ef * $vdd * 1e12 - $half}] \
            cin_r [expr {-$q1 / $vdd * 1e12}] cin_f [expr {$q2 / $vdd * 1e12}]]
        # transitions must be positive.  A delay may be negative: with a
        # slow input edge a fast gate's output crosses 50 % before its
        # input does (the kit's hd ff_n40C_1v95 Liberty has thousands of
        # negative delays; ours: iso1p_1 at ff_n40C_1v95, 1.5 ns slew,
        # 0.5 fF, -1.4 ps), but never by more than half the input's full
        # ramp: the output cannot move before the input starts
        set th [config thresholds]
        set half_ramp [expr {[dict get $run slew] / (([dict get $th slew_upper] - [dict get $th slew_lower]) / 100.0) / 2.0}]
        foreach m {rise fall} {
          if {[dict get $r $m] <= -$half_ramp} {
            ::icary::fail [list CHAR SIGN $cell] "char: $cell $corner run $k: $m = [dict get $r $m] ns is earlier than the input's own start (half its ramp, -[_n $half_ramp] ns)"
          }
        }
        foreach m {rise_tran fall_tran} {
          if {[dict get $r $m] <= 0} {
            ::icary::fail [list CHAR SIGN $cell] "char: $cell $corner run $k: $m = [dict get $r $m] ns is not positive"
          }
        }
        if {[dict get $run kind] eq "arc"} {
          dict set r arc [dict get $run arc]
          lappend out [dict create kind arc {*}$r]
        } else {
          lappend out [dict create kind cap pin [dict get $run pin] {*}$r]
        }
      }
      leak {
        lappend out [dict create kind leak state [dict get $run state] \
            power [expr {-[dict get $raw ${k}_ik] * $vdd * 1e9}] \
            vpwr_power [expr {-[dict get $raw ${k}_ip] * $vdd * 1e9}]]
      }
      hdrcap {
        set q1 [dict get $raw ${k}_q1]
        set q2 [dict get $raw ${k}_q2]
        lappend out [dict create kind hdrcap pin [dict get $run pin] cond [dict get $run cond] \
            cin_r [expr {-$q1 / $vdd * 1e12}] cin_f [expr {$q2 / $vdd * 1e12}]]
      }
      ffarc - seqcap - bisect - sleak {
        lappend out {*}[seqreduce $run $raw $info $corner]
      }
      hdrop {
        lappend out [dict create kind hdrop what [dict get $run what] vpwr [dict get $run vpwr] \
            ikapwr [expr {-[dict get $raw ${k}_ik]}]]
      }
    }
  }
  return $out
}

# ::icary::char::characterise --  extract-side facts + simulation -> the
# result dict of one (cell, corner):
#   cell corner class area width height
#   pins    {pin {cap c rise_cap r fall_cap f} ...}      (inputs)
#   arcs    {{from to sense tables {cell_rise {rows} ...}} ...}
#   leakage {{when w value nW} ...}  cell_leakage
#   header  {ron ohm ion A ioff A wtotal um}             (switch cells)
# deckdir receives <cell>.<corner>.sp and its log.
proc ::icary::char::characterise {cell corner rc gds deckdir} {
  set info [cellinfo $cell]
  lassign [size $gds $cell] w h
  set res [dict create cell $cell corner $corner class [dict get $info class] \
      width $w height $h area [expr {$w * $h}] pins {} arcs {} leakage {} cell_leakage 0.0]
  if {[dict get $info class] eq "tap"} { return $res }
  set plan [plan $info $corner $rc $w]
  set raw [simulate $plan [file join $deckdir $cell.$corner.sp]]
  set meas [reduce $plan $raw $info $corner]
  if {[dict get $info class] eq "seq"} { return [seqresult $res $info $meas] }
  set slews [config slews]
  # tables
  set arcs {}
  if {[dict get $info class] eq "logic"} {
    set loads [config loads $cell]
    foreach arc [arcs $info] {
      set tabs {}
      foreach {tab key} {cell_rise rise cell_fall fall rise_transition rise_tran fall_transition fall_tran rise_power rise_energy fall_power fall_energy} {
        set rows {}
        foreach s $slews {
          set row {}
          foreach l $loads {
            set v ""
            foreach m $meas {
              if {[dict get $m kind] eq "arc" && [dict get $m arc] eq $arc && [dict get $m slew] == $s && [dict get $m load] == $l} {
                set v [dict get $m $key]
              }
            }
            lappend row $v
          }
          lappend rows $row
        }
        dict set tabs $tab $rows
      }
      lappend arcs [dict merge $arc [dict create tables $tabs index_1 $slews index_2 $loads]]
    }
  }
  dict set res arcs $arcs
  # pins
  set pins {}
  foreach m $meas {
    if {[dict get $m kind] in {cap}} {
      set r [dict get $m cin_r]
      set f [dict get $m cin_f]
      dict set pins [dict get $m pin] [dict create cap [expr {($r + $f) / 2.0}] rise_cap $r fall_cap $f]
    }
  }
  if {[dict get $info class] eq "switch"} {
    set best {}
    foreach m $meas {
      if {[dict get $m kind] ne "hdrcap"} continue
      set c [expr {([dict get $m cin_r] + [dict get $m cin_f]) / 2.0}]
      if {$best eq "" || $c > [dict get $best cap]} {
        set best [dict create pin [dict get $m pin] cap $c rise_cap [dict get $m cin_r] fall_cap [dict get $m cin_f] cond [dict get $m cond]]
      }
    }
    dict set pins [dict get $best pin] [dict remove $best pin]
    set vdd [dict get [corner $corner] vdd]
    set hdr {}
    foreach m $meas {
      if {[dict get $m kind] ne "hdrop"} continue
      dict set hdr [dict get $m what] [dict get $m ikapwr]
    }
    set wt 0.0
    foreach {mod wd} [dict get $plan net devices] { if {[string match *pfet* $mod]} { set wt [expr {$wt + $wd}] } }
    dict set res header [dict create ron [expr {0.05 / [dict get $hdr ron]}] \
        ion [dict get $hdr ion] ioff [dict get $hdr off] wtotal $wt]
    dict set res leakage [list [dict create when [lindex [_inputs $info] 0] value [expr {[dict get $hdr off] * $vdd * 1e9}]]]
    dict set res cell_leakage [expr {[dict get $hdr off] * $vdd * 1e9}]
  }
  dict set res pins $pins
  # leakage
  if {[dict get $info class] in {logic tie}} {
    set vdd [dict get [corner $corner] vdd]
    set lk {}
    set sum 0.0
    foreach m $meas {
      if {[dict get $m kind] ne "leak"} continue
      set pw [_leakres [dict get $m power] $vdd]
      lappend lk [dict create when [_when [dict get $m state]] value $pw]
      set sum [expr {$sum + $pw}]
    }
    dict set res leakage $lk
    dict set res cell_leakage [expr {$sum / [llength $lk]}]
  }
  return $res
}

# _leakres --  a leakage state's power (nW) as written: a value whose size
#   is below the DC solution's resolution, gmin x VDD^2 (the power one gmin
#   conductance takes at VDD), is written 0 -- its sign and size there are
#   the solver's, not the cell's (the tie cells, where both devices conduct
#   and nothing is off between the supplies, read +-1e-8 nW and changed sign
#   between two extractions of the same layout).
proc ::icary::char::_leakres {p vdd} {
  if {abs($p) < [config gmin] * $vdd * $vdd * 1e9} { return 0.0 }
  return $p
}

# ::icary::char::searches --  the constraint and pulse-width searches of a
#   seq cell alone (its reference run first), with seqplan opts (hints,
#   hintshift): dict what -> {value ns used 0|1} (used: the hint's two
#   runs gave the answer and the bisection loop was skipped); the deck is
#   deckdir/<cell>.<corner>.<tag>.sp.
proc ::icary::char::searches {cell corner rc gds deckdir opts tag} {
  set info [cellinfo $cell]
  if {[dict get $info class] ne "seq"} {
    ::icary::fail [list CHAR CLASS $cell] "char::searches: $cell is of class [dict get $info class]; only seq cells have searches"
  }
  lassign [size $gds $cell] w
  set plan [plan $info $corner $rc $w {} [dict merge $opts {searches 1}]]
  set raw [simulate $plan [file join $deckdir $cell.$corner.$tag.sp]]
  set out {}
  foreach run [dict get $plan runs] {
    if {[dict get $run kind] ne "bisect"} continue
    set m [lindex [seqreduce $run $raw $info $corner] 0]
    set k [dict get $run key]
    set used [expr {[dict get $raw ${k}_npass] + [dict get $raw ${k}_nfail] == 2}]
    dict set out [dict get $run what] [dict create value [dict get $m value] used $used]
  }
  return $out
}

# ---------------------------------------------------------------- sequential cells
#
# Retention flip-flops (class seq), one ngspice session per (cell, corner)
# like every other class.  Inputs are PWL sources rewritten whole by alter
# for each run; a run is built on a timeline (ns) of input edges.  Every
# run starts from CLK = 0, SLEEP_B = 1, RESET_B = 1.  The DC point of the
# closed slave latch is ambiguous: .ic on its storage nodes (qs, qbs)
# picks Q = 0 (Q = 1 with RESET_B), the state every CLK->Q run starts from
# and checks; a run that needs the other state sets it first with a clock
# pulse (D at the value).
# All numbers and criteria come from config seq (char/config.tcl):
# - CLK->Q tables: one run per (CLK slew, Q load), see _ffrun: CLK rises
#   with Q rising (cell_rise, rise_transition) and with Q falling; with
#   RESET_B, first RESET_B falls at the same slew (RESET_B->Q clear arc).
#   Energy of a table point: KAPWR + VPWR energy from the start of the
#   edge that moves Q until Q has settled, minus C_load VDD^2 / 2 (the
#   convention of the logic cells).
# - Setup, hold, recovery, removal and the minimum pulse widths: bisection
#   inside one .control loop per quantity (config seq steps halvings of the
#   bracket), CLK / D / RESET_B edges and Q load at the seq point.  Pass
#   criterion (config seq pushout / rail): the expected Q edge crosses 50 %
#   VDD no later than (1 + pushout) x the reference delay after its trigger
#   crosses 50 %, and Q ends within rail x VDD of the right rail; removal:
#   Q never rises above glitch x VDD and ends at 0.  The reference delays
#   come from a CLK->Q run at the seq point with D changed long before the
#   clock.  Each quantity is reported as the smallest passing value found
#   (the upper end of the last bracket: conservative by at most one
#   resolution step); a bisection that saw no pass or no fail is an error,
#   except a pulse width whose every width passed down to the narrowest
#   full-swing pulse (just above the ramp; seen at ff, -40 C): the
#   smallest passing width is then an upper bound of the true minimum and
#   is given (safe for timing).
# - Leakage: one transient per state that sets the state, then holds it to
#   config seq leak_hold seconds with Gear integration (the stacked
#   internal nodes take milliseconds to settle; a DC point cannot be told
#   which state a latch holds); power = (I(KAPWR) + I(VPWR)) x VDD at the
#   end.  Normal states: every CLK, D (RESET_B) with SLEEP_B = 1 and both
#   stored values (IQ; only IQ = 0 while RESET_B = 0).  Retention states:
#   SLEEP_B falls with CLK low, D / CLK / RESET_B go to 0 and VPWR ramps to
#   0 (config seq vpwr_ramp); power = I(KAPWR) x VDD, and the stored node
#   qs must still hold the state at the end.

# _tl --  new timeline: levels {pin 0|1 ...} at t = 0 (VPWR is a pin too).
proc ::icary::char::_tl {levels} {
  set pins {}
  dict for {p v} $levels { dict set pins $p [list 0 $v] }
  return [dict create t 0.0 pins $pins last {} level $levels vars {}]
}

proc ::icary::char::_tl_wait {tlv dt} {
  upvar 1 $tlv tl
  dict set tl t [expr {[dict get $tl t] + $dt}]
  return [dict get $tl t]
}

# _tl_edge --  pin moves to level `to` over ramp ns starting now (or at
# `at`); returns the 50 % time.  An edge that would start before the pin's
# last point is an error (PWL times must increase).
proc ::icary::char::_tl_edge {tlv pin to ramp {at ""}} {
  upvar 1 $tlv tl
  if {$at eq ""} { set at [dict get $tl t] }
  set pts [dict get $tl pins $pin]
  set lastt [expr {[dict exists $tl last $pin] ? [dict get $tl last $pin] : [lindex $pts end-1]}]
  if {$at <= $lastt + 1e-6} {
    ::icary::fail [list CHAR SEQ TIMELINE $pin] "char: seq timeline: edge of $pin at $at ns does not follow its previous point at $lastt ns"
  }
  set old [dict get $tl level $pin]
  lappend pts $at $old [expr {$at + $ramp}] $to
  dict set tl pins $pin $pts
  dict set tl level $pin $to
  dict set tl last $pin [expr {$at + $ramp}]
  return [expr {$at + $ramp / 2.0}]
}

# _tl_var --  the variable edge of a bisection: pin moves to `to` over ramp
# starting at c0 + sgn * x ns, x the bisection variable (ngspice vector
# `mid`, in s), for x in [lo, hi].  Both extremes must follow the pin's
# last point; later edges of the pin must follow the latest end.
proc ::icary::char::_tl_var {tlv pin to ramp c0 sgn lo hi} {
  upvar 1 $tlv tl
  set a [expr {$c0 + $sgn * $lo}]
  set b [expr {$c0 + $sgn * $hi}]
  set pts [dict get $tl pins $pin]
  set lastt [expr {[dict exists $tl last $pin] ? [dict get $tl last $pin] : [lindex $pts end-1]}]
  if {min($a, $b) <= $lastt + 1e-6} {
    ::icary::fail [list CHAR SEQ TIMELINE $pin] "char: seq timeline: the variable edge of $pin (from $a to $b ns) does not follow its previous point at $lastt ns; narrow config seq bracket"
  }
  set old [dict get $tl level $pin]
  lappend pts @va $old @vb $to
  dict set tl pins $pin $pts
  dict set tl level $pin $to
  dict set tl last $pin [expr {max($a, $b) + $ramp}]
  dict set tl vars [list $c0 $sgn $ramp]
}

# _tl_alters --  alter lines (every source, VPWR included); with a variable
# edge, the lets that place it first (vectors va vb from mid).
proc ::icary::char::_tl_alters {tl vdd} {
  set t ""
  if {[dict get $tl vars] ne ""} {
    lassign [dict get $tl vars] c0 sgn ramp
    append t "let va = [_s $c0] + ($sgn) * mid\nlet vb = va + [_s $ramp]\n"
  }
  dict for {p pts} [dict get $tl pins] {
    set l {}
    foreach {x v} $pts {
      lappend l [expr {$x eq "@va" ? "\$&va" : $x eq "@vb" ? "\$&vb" : [_s $x]}] [_v [expr {$v * $vdd}]]
    }
    set src [expr {$p eq "VPWR" ? "vvpwr" : "vin_[string tolower $p]"}]
    append t "alter @$src\[pwl\] = \[ [join $l { }] \]\n"
  }
  return $t
}

# _seqctx --  constants of the seq runs of a (cell, corner).
proc ::icary::char::_seqctx {info corner} {
  set cell [dict get $info name]
  set vdd [dict get [corner $corner] vdd]
  set th [config thresholds]
  set frac [expr {([dict get $th slew_upper] - [dict get $th slew_lower]) / 100.0}]
  set sq [config seq]
  lassign [dict get $sq point] ps pl
  set reset [dict exists $info pins RESET_B]
  return [dict create cell $cell vdd $vdd frac $frac \
      vm [expr {$vdd * [dict get $th delay] / 100.0}] \
      vl [expr {$vdd * [dict get $th slew_lower] / 100.0}] \
      vh [expr {$vdd * [dict get $th slew_upper] / 100.0}] \
      ps $ps pl $pl rp [expr {$ps / $frac}] reset $reset q0 $reset \
      base [dict get $sq base $corner] quiet [dict get $sq quiet] initw [dict get $sq init] \
      settle [config settle $cell]]
}

# _seqstart --  timeline at rest (CLK 0, D d, SLEEP_B 1, RESET_B r, VPWR 1)
# after the initialising clock pulse: the stored value is d (or 0 while
# RESET_B = 0: then no pulse is needed, the state is set by the reset).
# load: Q load (pF), for the settling time of Q after the pulse.  No pulse
# either when d is the deck's initial state (q0, set by .ic): the DC point at rest with
# D = q0 is the one every CLK->Q run starts from and checks.
proc ::icary::char::_seqstart {cx d {r 1} {load 0}} {
  set init [expr {$d != [dict get $cx q0]}]
  set lv [dict create CLK 0 D $d SLEEP_B 1 VPWR 1]
  if {[dict get $cx reset]} { dict set lv RESET_B $r }
  set tl [_tl $lv]
  _tl_wait tl 0.05
  if {$r && $init} {
    set rp [dict get $cx rp]
    _tl_edge tl CLK 1 $rp
    _tl_wait tl [expr {$rp + [dict get $cx initw] + [dict get $cx settle] * $load}]
    _tl_edge tl CLK 0 $rp
    _tl_wait tl [expr {$rp + [dict get $cx quiet]}]
  }
  return $tl
}

# _seqstep --  tran step limit (ns) for a Q load: config seq tstep_per_pf x
# load (the Q transition is ~10 ns/pF: some 20 steps per output edge),
# within [seq tstep, seq tstep_max].
proc ::icary::char::_seqstep {cx load} {
  return [expr {max([config seq tstep], min([config seq tstep_max], [config seq tstep_per_pf] * $load))}]
}

proc ::icary::char::_tran {step tend} {
  return "tran [_s $step] [_s $tend] 0 [_s $step]\n"
}

proc ::icary::char::_echo {names} {
  set t ""
  foreach n $names { append t "echo \"RESULT $n=\$&$n\"\n" }
  return $t
}

# _ffrun --  CLK->Q (and RESET_B->Q) run at CLK (RESET_B) slew s, Q load
# l: the measured edges at slew s, the others at the seq point slew.
#   without RESET_B: Q = 0; D rises; CLK rises (Q rises); CLK falls; D
#   falls; CLK rises (Q falls).
#   with RESET_B: Q = 1; RESET_B falls (Q falls) and rises; then as above.
# Energy windows: from the start of the measured input edge to the
# settling check of Q (before the next edge).  post: control text run
# before the plot is destroyed.  Returns {text names}.
proc ::icary::char::_ffrun {k cx s l {post ""}} {
  set vdd [dict get $cx vdd]
  set fr [dict get $cx frac]
  set r [expr {$s / $fr}]
  set rp [dict get $cx rp]
  set q [dict get $cx quiet]
  set w [expr {[dict get $cx base] + [dict get $cx settle] * $l}]
  if {[dict get $cx reset]} {
    set tl [_seqstart $cx 1 1 $l]
    set tR [dict get $tl t]
    _tl_edge tl RESET_B 0 $r
    set tQR [_tl_wait tl [expr {$r + $w}]]
    set tR2 $tQR
    _tl_edge tl RESET_B 1 $rp
    _tl_wait tl [expr {$rp + $q}]
  } else {
    set tl [_seqstart $cx 0 1 $l]
    _tl_edge tl D 1 $rp
    _tl_wait tl [expr {$rp + $q}]
  }
  set tA [dict get $tl t]
  _tl_edge tl CLK 1 $r
  set tQ1 [_tl_wait tl [expr {$r + $w}]]
  set tB $tQ1
  _tl_edge tl CLK 0 $rp
  _tl_wait tl [expr {$rp + $q}]
  _tl_edge tl D 0 $rp
  set tC [_tl_wait tl [expr {$rp + $q}]]
  _tl_edge tl CLK 1 $r
  set tQ2 [_tl_wait tl [expr {$r + $w}]]
  set tE $tQ2
  set vm [_v [dict get $cx vm]]
  set vl [_v [dict get $cx vl]]
  set vh [_v [dict get $cx vh]]
  set t [_tl_alters $tl $vdd]
  append t "alter c_q = [format %.6g [expr {$l * 1e-12}]]\n"
  append t [_tran [_seqstep $cx $l] [expr {$tE + 0.01}]]
  set a [_s $tA]
  set c [_s $tC]
  append t "meas tran ${k}_d1 trig v(in_clk) val=$vm rise=1 td=$a targ v(out_q) val=$vm rise=1 td=$a\n"
  append t "meas tran ${k}_tr trig v(out_q) val=$vl rise=1 td=$a targ v(out_q) val=$vh rise=1 td=$a\n"
  append t "meas tran ${k}_d2 trig v(in_clk) val=$vm rise=1 td=$c targ v(out_q) val=$vm fall=1 td=$c\n"
  append t "meas tran ${k}_tf trig v(out_q) val=$vh fall=1 td=$c targ v(out_q) val=$vl fall=1 td=$c\n"
  set names {}
  foreach {m from to} [list e1 $tA $tB e2 $tC $tE] {
    append t "meas tran ${k}_${m}k integ i(vkap) from=[_s $from] to=[_s $to]\n"
    append t "meas tran ${k}_${m}p integ i(vvpwr) from=[_s $from] to=[_s $to]\n"
    lappend names ${k}_${m}k ${k}_${m}p
  }
  foreach {m at} [list v0 $tA v1 $tQ1 v2 $tQ2] {
    append t "meas tran ${k}_$m find v(out_q) at=[_s $at]\n"
    lappend names ${k}_$m
  }
  lappend names ${k}_d1 ${k}_tr ${k}_d2 ${k}_tf
  if {[dict get $cx reset]} {
    set b [_s $tR]
    append t "meas tran ${k}_vs0 find v(out_q) at=$b\n"
    lappend names ${k}_vs0
    append t "meas tran ${k}_dr trig v(in_reset_b) val=$vm fall=1 td=$b targ v(out_q) val=$vm fall=1 td=$b\n"
    append t "meas tran ${k}_trf trig v(out_q) val=$vh fall=1 td=$b targ v(out_q) val=$vl fall=1 td=$b\n"
    append t "meas tran ${k}_erk integ i(vkap) from=$b to=[_s $tR2]\n"
    append t "meas tran ${k}_erp integ i(vvpwr) from=$b to=[_s $tR2]\n"
    append t "meas tran ${k}_vr find v(out_q) at=[_s $tQR]\n"
    lappend names ${k}_dr ${k}_trf ${k}_erk ${k}_erp ${k}_vr
  }
  append t [_echo $names]
  append t $post
  append t "destroy all\n"
  return [list $t $names]
}

# _caprun --  input capacitance of every input pin: each toggles away from
# its rest level and back (seq point slew and load), the others at rest
# (CLK 0, D 0, SLEEP_B 1, RESET_B 1, Q 0).
proc ::icary::char::_caprun {k cx ins} {
  set vdd [dict get $cx vdd]
  set rp [dict get $cx rp]
  set wait [expr {$rp + [dict get $cx base]}]
  set tl [_seqstart $cx 0]
  set rest {CLK 0 D 0 SLEEP_B 1 RESET_B 1}
  set t ""
  set names {}
  set win {}
  foreach p $ins {
    set v [dict get $rest $p]
    set t0 [dict get $tl t]
    _tl_edge tl $p [expr {!$v}] $rp
    set t1 [_tl_wait tl $wait]
    _tl_edge tl $p $v $rp
    set t2 [_tl_wait tl $wait]
    lappend win $p $t0 $t1 $t2
  }
  append t [_tl_alters $tl $vdd]
  append t "alter c_q = [format %.6g [expr {[dict get $cx pl] * 1e-12}]]\n"
  append t [_tran [config seq search_tstep] [expr {[dict get $tl t] + 0.01}]]
  foreach {p t0 t1 t2} $win {
    set pl [string tolower $p]
    append t "meas tran ${k}_${pl}_qa integ i(vin_$pl) from=[_s $t0] to=[_s $t1]\n"
    append t "meas tran ${k}_${pl}_qb integ i(vin_$pl) from=[_s $t1] to=[_s $t2]\n"
    lappend names ${k}_${pl}_qa ${k}_${pl}_qb
  }
  append t "meas tran ${k}_vq find v(out_q) at=[_s [dict get $tl t]]\n"
  lappend names ${k}_vq
  append t [_echo $names]
  append t "destroy all\n"
  return [list $t $names]
}

# ::icary::char::hints --  the constraint and pulse-width searches' answers
#   of CELL at CORNER in the committed library (lib/<lib>__<corner>.lib):
#   dict what -> ns, empty when the file, the cell or an entry is not there
#   or ICARY_CHAR_HINTS is 0.  _bisect tries them first (see there): they
#   make the search faster, never its answer.
proc ::icary::char::hints {cell corner {f ""}} {
  variable lib
  if {[info exists ::env(ICARY_CHAR_HINTS)] && $::env(ICARY_CHAR_HINTS) eq "0"} { return {} }
  if {$f eq ""} { set f [file join $::icary::root lib ${lib}__$corner.lib] }
  if {![file isfile $f]} { return {} }
  if {[catch {set cg [parse [cellsection [::icary::readfile $f] $cell]]}] || [dict get $cg type] ne "cell"} { return {} }
  set h {}
  set attrs {CLK {min_pulse_width_high mpw_high min_pulse_width_low mpw_low} RESET_B {min_pulse_width_low mpw_reset}}
  set tabs {setup_rising {rise_constraint setup_rise fall_constraint setup_fall}
    hold_rising {rise_constraint hold_rise fall_constraint hold_fall}
    recovery_rising {rise_constraint recovery} removal_rising {rise_constraint removal}}
  foreach p [groups $cg pin] {
    set pn [lindex [dict get $p args] 0]
    if {[dict exists $attrs $pn]} {
      foreach {a what} [dict get $attrs $pn] {
        set v [attr $p $a]
        if {[string is double -strict $v]} { dict set h $what $v }
      }
    }
    foreach tg [groups $p timing] {
      set type [attr $tg timing_type]
      if {![dict exists $tabs $type]} continue
      foreach {tab what} [dict get $tabs $type] {
        foreach g [groups $tg $tab] {
          set v [string trim [lindex [attr $g values] 0]]
          if {[string is double -strict $v]} { dict set h $what $v }
        }
      }
    }
  }
  return $h
}

# _hintpath --  the bisection of _bisect that ends at the hinted answer:
#   {A B} the floats its last passing (hi) and failing (lo) points have,
#   computed by the same operations as its .control loop ((lo + hi) / 2 in
#   double precision from the same decimal bounds), or {} when the hint is
#   not a point of the search's grid strictly inside the bracket (the
#   search then runs whole).  lo, hi: the bounds as written in the deck (s).
#   shift: grid steps added to the hint's point (the method check's
#   damaged hints, scripts/char.tcl bisectcheck; no print check then).
proc ::icary::char::_hintpath {lo hi steps hint_ns {shift 0}} {
  set L [expr {double($lo)}]
  set H [expr {double($hi)}]
  set n [expr {1 << $steps}]
  set step [expr {($H - $L) / $n}]
  set h [expr {$hint_ns * 1e-9}]
  set k [expr {int(round(($h - $L) / $step))}]
  if {abs($h - ($L + $k * $step)) > 1e-3 * $step} { return {} }
  incr k $shift
  if {$k < 2 || $k > $n - 1} { return {} }
  set ilo 0; set ihi $n
  for {set i 0} {$i < $steps} {incr i} {
    set mid [expr {($L + $H) / 2}]
    set im [expr {($ilo + $ihi) / 2}]
    if {$im >= $k} { set H $mid; set ihi $im } else { set L $mid; set ilo $im }
  }
  # the answer must print as the hint does (the Liberty writes ns, %.6g)
  if {$shift == 0 && [_n [expr {$H * 1e9}]] ne [_n $hint_ns]} { return {} }
  return [list [format %.17g $H] [format %.17g $L]]
}

# _bisect --  one constraint / pulse-width search.  what: setup_rise
# setup_fall hold_rise hold_fall mpw_high mpw_low mpw_reset recovery
# removal.  Needs the const vectors dref_r dref_f (dref_rst) of the
# reference run.  Results: k_val (ns... in s), k_npass, k_nfail.
proc ::icary::char::_bisect {k cx what} {
  set vdd [dict get $cx vdd]
  set rp [dict get $cx rp]
  set q [dict get $cx quiet]
  set B [dict get $cx base]
  set W [expr {$B + [dict get $cx settle] * [dict get $cx pl]}]
  set sq [config seq]
  lassign [dict get $sq bracket] lo hi
  lassign [dict get $sq bracket_width] wlo whi
  # minimum pulse widths: from just above the ramp (no overlapping edges)
  set wlo [expr {max($wlo, $rp + 0.002)}]
  set lead [expr {max(abs($lo), abs($hi)) + 0.3}]
  switch -- $what {
    setup_rise - setup_fall {
      set d [expr {$what eq "setup_rise" ? 0 : 1}]
      set tl [_seqstart $cx $d]
      _tl_wait tl $lead
      set tc50 [_tl_edge tl CLK 1 $rp]
      _tl_var tl D [expr {!$d}] $rp [expr {$tc50 - $rp / 2.0}] -1 $lo $hi
      set exp [expr {$d ? "fall" : "rise"}]
      set ref $tc50
      set tend [expr {$tc50 + max($hi, -$lo) + $rp + $W}]
    }
    hold_rise - hold_fall {
      # D at the captured value before the clock, then changes hold after it
      set d [expr {$what eq "hold_rise" ? 0 : 1}]
      set tl [_seqstart $cx [expr {!$d}]]
      _tl_edge tl D $d $rp
      _tl_wait tl [expr {$rp + $lead}]
      set tc50 [_tl_edge tl CLK 1 $rp]
      _tl_var tl D [expr {!$d}] $rp [expr {$tc50 - $rp / 2.0}] 1 $lo $hi
      set exp [expr {$d ? "rise" : "fall"}]
      set ref $tc50
      set tend [expr {$tc50 + max($hi, -$lo) + $rp + $W}]
    }
    mpw_high {
      set lo $wlo; set hi $whi
      set tl [_seqstart $cx 0]
      _tl_edge tl D 1 $rp
      _tl_wait tl [expr {$rp + $q}]
      set tc50 [_tl_edge tl CLK 1 $rp]
      _tl_var tl CLK 0 $rp [expr {$tc50 - $rp / 2.0}] 1 $lo $hi
      set exp rise
      set ref $tc50
      set tend [expr {$tc50 + $hi + $rp + $W}]
    }
    mpw_low {
      set lo $wlo; set hi $whi
      set tl [_seqstart $cx 0]
      _tl_edge tl D 1 $rp
      _tl_wait tl [expr {$rp + $q}]
      _tl_edge tl CLK 1 $rp
      _tl_wait tl [expr {$rp + $W}]
      _tl_edge tl D 0 $rp
      _tl_wait tl [expr {$rp + $q + $hi + $rp}]
      set t2 [dict get $tl t]
      _tl_var tl CLK 0 $rp [expr {$t2 + $rp / 2.0 - $rp / 2.0}] -1 $lo $hi
      set tc50 [_tl_edge tl CLK 1 $rp $t2]
      set exp fall
      set ref $tc50
      set tend [expr {$tc50 + max($hi, -$lo) + $rp + $W}]
    }
    mpw_reset {
      set lo $wlo; set hi $whi
      set tl [_seqstart $cx 1]
      set tr50 [_tl_edge tl RESET_B 0 $rp]
      _tl_var tl RESET_B 1 $rp [expr {$tr50 - $rp / 2.0}] 1 $lo $hi
      set exp fall
      set ref $tr50
      set tend [expr {$tr50 + $hi + $rp + $W}]
    }
    recovery - removal {
      # held in reset (Q = 0) with D = 1; RESET_B rises around the clock edge
      set tl [_seqstart $cx 1 0]
      _tl_wait tl $lead
      set tc50 [_tl_edge tl CLK 1 $rp]
      _tl_var tl RESET_B 1 $rp [expr {$tc50 - $rp / 2.0}] [expr {$what eq "recovery" ? -1 : 1}] $lo $hi
      set exp [expr {$what eq "recovery" ? "rise" : "stay0"}]
      set ref $tc50
      set tend [expr {$tc50 + max($hi, -$lo) + $rp + $W}]
    }
    default { ::icary::fail [list CHAR SEQ BISECT $what] "char: unknown seq search \"$what\"" }
  }
  set dref [dict get {rise dref_r fall dref_f stay0 dref_r} $exp]
  if {$what eq "mpw_reset"} { set dref dref_rst }
  set vm [_v [dict get $cx vm]]
  set rail [dict get $sq rail]
  set steps [dict get $sq steps]
  set t "* $k: $what, bisection over \[$lo, $hi\] ns\n"
  append t "let lo = [_s $lo]\nlet hi = [_s $hi]\nlet n = 0\nlet npass = 0\nlet nfail = 0\n"
  append t "let tqa = [_s $ref] + [expr {1 + [dict get $sq pushout]}] * $dref\n"
  # one run at mid: the timeline, the load, the transient, okv 1 = pass
  set body [_tl_alters $tl $vdd]
  append body "alter c_q = [format %.6g [expr {[dict get $cx pl] * 1e-12}]]\n"
  append body [_tran [config seq search_tstep] [expr {$tend + 0.01}]]
  append body "meas tran qe find v(out_q) at=[_s $tend]\n"
  switch -- $exp {
    rise {
      append body "meas tran qa find v(out_q) at=\$&tqa\n"
      append body "let ok = (qa gt $vm) and (qe gt [_v [expr {(1 - $rail) * $vdd}]])\n"
    }
    fall {
      append body "meas tran qa find v(out_q) at=\$&tqa\n"
      append body "let ok = (qa lt $vm) and (qe lt [_v [expr {$rail * $vdd}]])\n"
    }
    stay0 {
      append body "meas tran qa max v(out_q) from=[_s $ref] to=[_s $tend]\n"
      append body "let ok = (qa lt [_v [expr {[dict get $sq glitch] * $vdd}]]) and (qe lt [_v [expr {$rail * $vdd}]])\n"
    }
  }
  append body "set okv = \"\$&ok\"\ndestroy all\n"
  # the committed answer first (hints): the search's own last passing
  # point A and last failing point B, run as the loop would run them; A
  # passing and B failing is the loop's answer wherever the pass / fail
  # boundary is single (it is the only grid point that passes with its
  # lower neighbour failing), and the loop is skipped.  Otherwise the loop
  # runs whole, as without a hint (the runs before it change nothing: each
  # transient starts from its own operating point).
  set shift [expr {[dict exists $cx hintshift $what] ? [dict get $cx hintshift $what] : 0}]
  set path [expr {[dict exists $cx hints $what] ? [_hintpath [_s $lo] [_s $hi] $steps [dict get $cx hints $what] $shift] : {}}]
  if {[llength $path]} {
    lassign $path A B
    append t "* the committed answer [dict get $cx hints $what] ns[expr {$shift ? " shifted by $shift grid steps" : ""}]: its last passing and failing points\n"
    append t "let mid = $A\n$body" "set oka = \$okv\n"
    append t "let mid = $B\n$body"
    append t "if \$oka\nif \$okv\nelse\nlet hi = $A\nlet lo = $B\nlet npass = 1\nlet nfail = 1\nlet n = $steps\nend\nend\n"
  }
  append t "while n < $steps\n"
  append t "let mid = (lo + hi) / 2\n"
  append t $body
  append t "if \$okv\nlet hi = mid\nlet npass = npass + 1\nelse\nlet lo = mid\nlet nfail = nfail + 1\nend\n"
  append t "let n = n + 1\nend\n"
  append t "let ${k}_val = hi\nlet ${k}_npass = npass\nlet ${k}_nfail = nfail\n"
  set names [list ${k}_val ${k}_npass ${k}_nfail]
  append t [_echo $names]
  return [list $t $names]
}

# _leakrun --  leakage of a state: normal {CLK c D d RESET_B r IQ q} with
# SLEEP_B = 1, or retention (ret 1) {IQ q}.
proc ::icary::char::_leakrun {k cx state ret} {
  set vdd [dict get $cx vdd]
  set rp [dict get $cx rp]
  set q [dict get $cx quiet]
  set W [expr {[dict get $cx base] + [dict get $cx settle] * [dict get $cx pl]}]
  set iq [dict get $state IQ]
  set tl [_seqstart $cx $iq]
  if {$ret} {
    _tl_edge tl SLEEP_B 0 $rp
    _tl_wait tl [expr {$rp + $q}]
    foreach p {D RESET_B} {
      if {[dict exists $tl level $p] && [dict get $tl level $p]} { _tl_edge tl $p 0 $rp }
    }
    _tl_wait tl [expr {$rp + $q}]
    set ramp [config seq vpwr_ramp]
    _tl_edge tl VPWR 0 $ramp
    _tl_wait tl [expr {$ramp + $q}]
  } else {
    if {[dict get $state CLK]} {
      _tl_edge tl CLK 1 $rp
      _tl_wait tl [expr {$rp + $W}]
    }
    if {[dict get $state D] != $iq} {
      _tl_edge tl D [dict get $state D] $rp
      _tl_wait tl [expr {$rp + $q}]
    }
    if {[dict exists $state RESET_B] && ![dict get $state RESET_B]} {
      _tl_edge tl RESET_B 0 $rp
      _tl_wait tl [expr {$rp + $W}]
    }
  }
  set hold [config seq leak_hold]
  set t [_tl_alters $tl $vdd]
  append t "alter c_q = [format %.6g [expr {[dict get $cx pl] * 1e-12}]]\n"
  append t "tran [_s [config seq tstep]] [format %.6g $hold] 0 [format %.6g [expr {$hold / 20.0}]]\n"
  append t "meas tran ${k}_ik find i(vkap) at=[format %.6g $hold]\n"
  append t "meas tran ${k}_ip find i(vvpwr) at=[format %.6g $hold]\n"
  append t "meas tran ${k}_vs find v(x1.qs) at=[format %.6g $hold]\n"
  set names [list ${k}_ik ${k}_ip ${k}_vs]
  append t [_echo $names]
  append t "destroy all\n"
  return [list $t $names]
}

# ::icary::char::seqplan --  {deck-text names runs} of a seq cell; with
# points {{slew load} ...} only CLK->Q runs at those points (re-simulation).
#   opts: hints (dict what -> ns; default: the committed library's,
#   ::icary::char::hints), hintshift (what -> grid steps), searches 1 (the
#   reference run and the searches only: scripts/char.tcl bisectcheck).
proc ::icary::char::seqplan {info corner points {opts {}}} {
  set cx [_seqctx $info $corner]
  set cell [dict get $info name]
  set only [expr {[dict exists $opts searches] && [dict get $opts searches]}]
  set t ""
  set names {}
  set runs {}
  set n 0
  set full [expr {![llength $points]}]
  if {$full && !$only} {
    foreach s [config slews] { foreach l [config loads $cell] { lappend points [list $s $l] } }
  }
  foreach pt $points {
    lassign $pt s l
    set k r[incr n]
    lassign [_ffrun $k $cx $s $l] x nm
    append t $x
    lappend names {*}$nm
    lappend runs [dict create kind ffarc key $k slew $s load $l]
  }
  if {!$full} { return [list $t $names $runs] }
  # reference delays at the seq point (const vectors for the searches)
  set k r[incr n]
  set post "set sref_r = \"\$&${k}_d1\"\nset sref_f = \"\$&${k}_d2\"\n"
  if {[dict get $cx reset]} { append post "set sref_rst = \"\$&${k}_dr\"\n" }
  lassign [_ffrun $k $cx [dict get $cx ps] [dict get $cx pl] $post] x nm
  append t $x
  append t "let dref_r = \$sref_r\nlet dref_f = \$sref_f\n"
  if {[dict get $cx reset]} { append t "let dref_rst = \$sref_rst\n" }
  lappend names {*}$nm
  lappend runs [dict create kind ffarc key $k slew [dict get $cx ps] load [dict get $cx pl] ref 1]
  set ins [_inputs $info]
  if {!$only} {
    set k r[incr n]
    lassign [_caprun $k $cx $ins] x nm
    append t $x
    lappend names {*}$nm
    lappend runs [dict create kind seqcap key $k pins $ins]
  }
  # (the committed answers are read only here, where the searches run)
  dict set cx hints [expr {[dict exists $opts hints] ? [dict get $opts hints] : [hints $cell $corner]}]
  if {[dict exists $opts hintshift]} { dict set cx hintshift [dict get $opts hintshift] }
  set searches {setup_rise setup_fall hold_rise hold_fall mpw_high mpw_low}
  if {[dict get $cx reset]} { lappend searches mpw_reset recovery removal }
  foreach what $searches {
    set k r[incr n]
    lassign [_bisect $k $cx $what] x nm
    append t $x
    lappend names {*}$nm
    lappend runs [dict create kind bisect key $k what $what]
  }
  if {$only} { return [list $t $names $runs] }
  # leakage: Gear integration for the long holds (last runs of the deck)
  append t "option method=gear\n"
  foreach c {0 1} {
    foreach d {0 1} {
      foreach r [expr {[dict get $cx reset] ? {0 1} : {1}}] {
        foreach iq [expr {$r ? {0 1} : {0}}] {
          set st [dict create CLK $c D $d]
          if {[dict get $cx reset]} { dict set st RESET_B $r }
          dict set st IQ $iq
          set k r[incr n]
          lassign [_leakrun $k $cx $st 0] x nm
          append t $x
          lappend names {*}$nm
          lappend runs [dict create kind sleak key $k state $st ret 0]
        }
      }
    }
  }
  foreach iq {0 1} {
    set k r[incr n]
    lassign [_leakrun $k $cx [dict create IQ $iq] 1] x nm
    append t $x
    lappend names {*}$nm
    lappend runs [dict create kind sleak key $k state [dict create IQ $iq] ret 1]
  }
  return [list $t $names $runs]
}

# ::icary::char::seqreduce --  measured numbers of one seq run (list of
# entries, ns / pF / pJ / nW), with the settling and search checks.
proc ::icary::char::seqreduce {run raw info corner} {
  set vdd [dict get [corner $corner] vdd]
  set cell [dict get $info name]
  set k [dict get $run key]
  set g {{n} { upvar 1 raw raw k k; return [dict get $raw ${k}_$n] }}
  set near {{v target tol} { expr {abs($v - $target) < $tol} }}
  switch -- [dict get $run kind] {
    ffarc {
      set s [dict get $run slew]
      set l [dict get $run load]
      foreach {m want} [list v0 0 v1 $vdd v2 0] {
        set v [apply $g $m]
        if {![apply $near $v $want [expr {0.01 * $vdd}]]} {
          ::icary::fail [list CHAR SETTLE $cell] [format "char: %s %s run %s (CLK slew %g ns, load %g pF): Q = %.4f V at check %s, expected %.2f V; raise config settle or seq base" $cell $corner $k $s $l $v $m $want]
        }
      }
      set half [expr {$l * $vdd * $vdd / 2.0}]
      set e1 [expr {-([apply $g e1k] + [apply $g e1p]) * $vdd * 1e12 - $half}]
      set e2 [expr {-([apply $g e2k] + [apply $g e2p]) * $vdd * 1e12 - $half}]
      set r [dict create kind arc arc {from CLK to Q sense non_unate type rising_edge} slew $s load $l \
          rise [expr {[apply $g d1] * 1e9}] fall [expr {[apply $g d2] * 1e9}] \
          rise_tran [expr {[apply $g tr] * 1e9}] fall_tran [expr {[apply $g tf] * 1e9}] \
          rise_energy $e1 fall_energy $e2 ref [expr {[dict exists $run ref]}]]
      set out [list $r]
      if {[dict exists $info pins RESET_B]} {
        set v [apply $g vs0]
        if {![apply $near $v $vdd [expr {0.01 * $vdd}]]} {
          ::icary::fail [list CHAR SETTLE $cell] [format "char: %s %s run %s: Q = %.4f V before the reset, expected %.2f V (initial state from .ic)" $cell $corner $k $v $vdd]
        }
        set v [apply $g vr]
        if {![apply $near $v 0 [expr {0.01 * $vdd}]]} {
          ::icary::fail [list CHAR SETTLE $cell] [format "char: %s %s run %s (RESET_B slew %g ns, load %g pF): Q = %.4f V after the reset, expected 0; raise config settle or seq base" $cell $corner $k $s $l $v]
        }
        lappend out [dict create kind arc arc {from RESET_B to Q sense positive_unate type clear} slew $s load $l \
            fall [expr {[apply $g dr] * 1e9}] fall_tran [expr {[apply $g trf] * 1e9}] \
            fall_energy [expr {-([apply $g erk] + [apply $g erp]) * $vdd * 1e12 - $half}] ref [expr {[dict exists $run ref]}]]
      }
      foreach e $out {
        foreach m {rise fall rise_tran fall_tran} {
          if {[dict exists $e $m] && [dict get $e $m] <= 0} {
            ::icary::fail [list CHAR SIGN $cell] "char: $cell $corner run $k: [dict get $e arc from]->Q $m = [dict get $e $m] ns is not positive"
          }
        }
      }
      return $out
    }
    seqcap {
      if {abs([apply $g vq]) > 0.01 * $vdd} {
        ::icary::fail [list CHAR SETTLE $cell] "char: $cell $corner capacitance run $k: Q moved ([apply $g vq] V) while the inputs toggled"
      }
      set out {}
      set rest {CLK 0 D 0 SLEEP_B 1 RESET_B 1}
      foreach p [dict get $run pins] {
        set qa [apply $g [string tolower $p]_qa]
        set qb [apply $g [string tolower $p]_qb]
        if {[dict get $rest $p]} { lassign [list $qb $qa] qr qf } else { lassign [list $qa $qb] qr qf }
        lappend out [dict create kind cap pin $p cin_r [expr {-$qr / $vdd * 1e12}] cin_f [expr {$qf / $vdd * 1e12}]]
      }
      return $out
    }
    bisect {
      set what [dict get $run what]
      set np [apply $g npass]
      set nf [apply $g nfail]
      # a pulse-width search whose every width passed, down to the
      # narrowest full-swing pulse (just above the ramp; ff, -40 C): the
      # smallest passing width found is an upper bound of the true minimum,
      # and a safe min_pulse_width.  Constraints still need both sides.
      set floor [expr {[string match mpw* $what] && $np >= 1 && $nf < 1}]
      if {!$floor && ($np < 1 || $nf < 1)} {
        set br [expr {[string match mpw* $what] ? [config seq bracket_width] : [config seq bracket]}]
        ::icary::fail [list CHAR SEQ SEARCH $cell $what] [format "char: %s %s: the %s search saw %d passing and %d failing points in the bracket {%s} ns (config seq bracket%s): the boundary lies outside it" \
            $cell $corner $what [expr {int($np)}] [expr {int($nf)}] $br [expr {[string match mpw* $what] ? "_width" : ""}]]
      }
      return [list [dict create kind bisect what $what value [expr {[apply $g val] * 1e9}] floor $floor]]
    }
    sleak {
      set st [dict get $run state]
      set iq [dict get $st IQ]
      set vs [apply $g vs]
      if {![apply $near $vs [expr {$iq * $vdd}] [expr {[config seq rail] * $vdd}]]} {
        ::icary::fail [list CHAR SEQ STATE $cell] [format "char: %s %s leakage run %s (%s%s): the stored node qs is %.3f V at the end, expected %.2f V" \
            $cell $corner $k [expr {[dict get $run ret] ? "retention, " : ""}] $st $vs [expr {$iq * $vdd}]]
      }
      set ik [expr {-[apply $g ik] * $vdd * 1e9}]
      set ip [expr {-[apply $g ip] * $vdd * 1e9}]
      set pw [expr {[dict get $run ret] ? $ik : $ik + $ip}]
      return [list [dict create kind sleak state $st ret [dict get $run ret] power $pw kapwr $ik vpwr $ip]]
    }
  }
  ::icary::fail [list CHAR SEQ KIND [dict get $run kind]] "char: unknown seq run kind [dict get $run kind]"
}

# _seqwhen --  Liberty when of a leakage state.
proc ::icary::char::_seqwhen {st ret} {
  set t {}
  if {$ret} {
    lappend t !SLEEP_B
  } else {
    foreach p {CLK D RESET_B} { if {[dict exists $st $p]} { lappend t [expr {[dict get $st $p] ? $p : "!$p"}] } }
    lappend t SLEEP_B
  }
  lappend t [expr {[dict get $st IQ] ? "IQ" : "!IQ"}]
  return [join $t &]
}

# ::icary::char::seqresult --  fill the result dict of a seq cell from its
# measurements: arcs (CLK->Q, RESET_B->Q tables), pins (capacitances),
# constraints {what ns}, leakage {{when w value nW pg KAPWR|""} ...},
# cell_leakage (mean of the normal states), ref (the seq point figures).
proc ::icary::char::seqresult {res info meas} {
  set cell [dict get $info name]
  set slews [config slews]
  set loads [config loads $cell]
  set arcs {}
  foreach {from tabs} {CLK {cell_rise rise cell_fall fall rise_transition rise_tran fall_transition fall_tran rise_power rise_energy fall_power fall_energy}
                       RESET_B {cell_fall fall fall_transition fall_tran fall_power fall_energy}} {
    set tables {}
    set arc ""
    foreach {tab key} $tabs {
      set rows {}
      foreach s $slews {
        set row {}
        foreach l $loads {
          set v ""
          foreach m $meas {
            if {[dict get $m kind] eq "arc" && ![dict get $m ref] && [dict get $m arc from] eq $from && [dict get $m slew] == $s && [dict get $m load] == $l} {
              set v [dict get $m $key]
              set arc [dict get $m arc]
            }
          }
          lappend row $v
        }
        lappend rows $row
      }
      dict set tables $tab $rows
    }
    if {$arc ne ""} { lappend arcs [dict merge $arc [dict create tables $tables index_1 $slews index_2 $loads]] }
  }
  dict set res arcs $arcs
  set pins {}
  set cons {}
  set lk {}
  set sum 0.0
  set nn 0
  foreach m $meas {
    switch -- [dict get $m kind] {
      cap {
        set r [dict get $m cin_r]
        set f [dict get $m cin_f]
        dict set pins [dict get $m pin] [dict create cap [expr {($r + $f) / 2.0}] rise_cap $r fall_cap $f]
      }
      bisect { dict set cons [dict get $m what] [dict get $m value] }
      sleak {
        set ret [dict get $m ret]
        lappend lk [dict create when [_seqwhen [dict get $m state] $ret] value [dict get $m power] \
            pg [expr {$ret ? "KAPWR" : ""}] kapwr [dict get $m kapwr] vpwr [dict get $m vpwr]]
        if {!$ret} { set sum [expr {$sum + [dict get $m power]}]; incr nn }
      }
      arc {
        if {[dict get $m ref]} { dict set res ref [dict get $m arc from] [dict remove $m kind arc] }
      }
    }
  }
  dict set res pins $pins
  dict set res constraints $cons
  dict set res leakage $lk
  dict set res cell_leakage [expr {$sum / $nn}]
  return $res
}

# ---------------------------------------------------------------- Liberty writer

proc ::icary::char::_n {v} {
  set s [format %.6g $v]
  if {$s eq "-0"} { set s 0 }
  return $s
}
proc ::icary::char::_q {s} { return "\"$s\"" }
proc ::icary::char::_list {vs} { return [_q [join [lmap v $vs {_n $v}] {, }]] }

proc ::icary::char::_table {ind name tmpl i1 i2 rows} {
  set t "$ind$name ([_q $tmpl]) \{\n"
  append t "$ind  index_1 ([_list $i1]);\n"
  append t "$ind  index_2 ([_list $i2]);\n"
  set rs [lmap r $rows {_list $r}]
  append t "$ind  values ([join $rs ", \\\n$ind    "]);\n"
  append t "$ind\}\n"
  return $t
}

proc ::icary::char::_tmpl {kind n1 n2} {
  return [expr {$kind eq "delay" ? "del_1_${n1}_${n2}" : "power_outputs_${n1}_${n2}"}]
}

# ::icary::char::fragment --  Liberty text of one cell (indent 2) from a
# result dict and the cell's definition.
proc ::icary::char::fragment {res} {
  variable lib
  set cell [dict get $res cell]
  set info [cellinfo $cell]
  set class [dict get $info class]
  set libattrs [dict get $info liberty]
  set i "  "
  set t "$i/* [dict get $info description]; [format %.3f [dict get $res width]] x [format %.3f [dict get $res height]] um */\n"
  append t "${i}cell ([_q $cell]) \{\n"
  set j "$i  "
  append t "${j}area : [_n [expr {round([dict get $res area] * 1e4) / 1e4}]];\n"
  append t "${j}cell_footprint : [_q ${lib}__[dict get $info footprint]];\n"
  if {$class ne "tap"} {
    append t "${j}cell_leakage_power : [_n [dict get $res cell_leakage]];\n"
  }
  if {$class in [config dont_use]} { append t "${j}dont_use : true;\n" }
  foreach k {always_on is_isolation_cell} {
    if {[dict exists $libattrs $k]} { append t "${j}$k : [_q [dict get $libattrs $k]];\n" }
  }
  if {[dict exists $libattrs switch_cell_type]} {
    append t "${j}switch_cell_type : [dict get $libattrs switch_cell_type];\n"
  }
  if {[dict exists $libattrs retention_cell]} {
    append t "${j}retention_cell : [_q [dict get $libattrs retention_cell]];\n"
  }
  foreach l [dict get $res leakage] {
    append t "${j}leakage_power () \{\n"
    append t "$j  value : [_n [dict get $l value]];\n"
    if {[dict get $l when] ne ""} { append t "$j  when : [_q [dict get $l when]];\n" }
    if {[dict exists $l pg] && [dict get $l pg] ne ""} { append t "$j  related_pg_pin : [_q [dict get $l pg]];\n" }
    append t "$j\}\n"
  }
  # sequential function: ff (IQ, IQN) { clocked_on ...; next_state ...; clear ...; }
  if {[dict exists $info ff]} {
    set ff [dict get $info ff]
    append t "${j}ff ([_q [lindex $ff 0]], [_q [lindex $ff 1]]) \{\n"
    foreach {fk fv} [lrange $ff 2 end] { append t "$j  $fk : [_q $fv];\n" }
    append t "$j\}\n"
  }
  # pg pins
  set power [dict get $info power]
  foreach {pg type} $power {
    append t "${j}pg_pin ([_q $pg]) \{\n"
    append t "$j  voltage_name : [_q $pg];\n"
    append t "$j  pg_type : $type;\n"
    if {$class eq "switch" && $type eq "primary_power"} { append t "$j  direction : input;\n" }
    if {$type eq "internal_power"} {
      append t "$j  direction : output;\n"
      foreach k {switch_function pg_function} {
        if {[dict exists $libattrs $k]} { append t "$j  $k : [_q [dict get $libattrs $k]];\n" }
      }
    }
    if {$type in {nwell pwell}} { append t "$j  physical_connection : device_layer;\n" }
    # bias: pfets sit on VPB (tied to KAPWR), nfets on VNB
    if {$pg eq "KAPWR" && [dict exists $power VPB] && $class ne "tap"} { append t "$j  related_bias_pin : \"VPB\";\n" }
    if {$pg eq "VGND" && [dict exists $power VNB]} { append t "$j  related_bias_pin : \"VNB\";\n" }
    append t "$j\}\n"
  }
  # signal pins
  set outs [_outputs $info]
  dict for {p a} [dict get $info pins] {
    append t "${j}pin ([_q $p]) \{\n"
    set k "$j  "
    set dir [dict get $a direction]
    append t "${k}direction : $dir;\n"
    if {$dir eq "input"} {
      set c [dict get $res pins $p]
      append t "${k}capacitance : [_n [dict get $c cap]];\n"
      append t "${k}rise_capacitance : [_n [dict get $c rise_cap]];\n"
      append t "${k}fall_capacitance : [_n [dict get $c fall_cap]];\n"
      append t "${k}max_transition : [_n [config max_transition]];\n"
      if {[dict exists $a clock] && [dict get $a clock]} { append t "${k}clock : true;\n" }
      if {$class eq "seq"} { append t [_seqpinattrs $k $p $res] }
    } else {
      set fn [dict get $a function]
      append t "${k}function : [_q [expr {$fn in {0 1} ? $fn : "($fn)"}]];\n"
      append t "${k}power_down_function : \"(![dict get $info supply]+VGND)\";\n"
      # where the output stops: the load at which its transition reaches
      # the library's max_transition (the worst arc and input slew), or
      # the tables' last load (tcl/icary/libtable.tcl; issue 47)
      if {$class in {logic seq}} {
        set tabs {}
        foreach arc [dict get $res arcs] {
          if {[dict get $arc to] ne $p} continue
          set tb [dict create related [dict get $arc from] index_1 [dict get $arc index_1] index_2 [dict get $arc index_2]]
          foreach {tab key} {rise_transition rise fall_transition fall} {
            if {[dict exists $arc tables $tab]} { dict set tb $key [dict get $arc tables $tab] }
          }
          lappend tabs $tb
        }
        append t "${k}max_capacitance : [_n [::icary::libtable::maxcap $tabs [config max_transition] "$cell pin $p"]];\n"
      }
    }
    append t "${k}related_power_pin : [_q [relpower $info $p]];\n"
    append t "${k}related_ground_pin : \"VGND\";\n"
    foreach {dk lk} {always_on always_on isolation_data isolation_cell_data_pin isolation_enable isolation_cell_enable_pin switch_pin switch_pin} {
      if {[dict exists $a $dk] && [dict get $a $dk]} { append t "${k}$lk : true;\n" }
    }
    # retention control: disabled (normal operation) at 1
    if {[dict exists $a retention] && [dict get $a retention]} { append t "${k}retention_pin (save_restore, \"1\");\n" }
    if {$class eq "seq" && $dir eq "input"} { append t [_seqconstraints $k $p $res] }
    if {$dir eq "output"} {
      foreach arc [dict get $res arcs] {
        if {[dict get $arc to] ne $p} continue
        set i1 [dict get $arc index_1]
        set i2 [dict get $arc index_2]
        set n1 [llength $i1]
        set n2 [llength $i2]
        append t "${k}timing () \{\n"
        append t "$k  related_pin : [_q [dict get $arc from]];\n"
        append t "$k  timing_sense : [dict get $arc sense];\n"
        append t "$k  timing_type : [expr {[dict exists $arc type] ? [dict get $arc type] : "combinational"}];\n"
        foreach tab {cell_rise cell_fall rise_transition fall_transition} {
          if {![dict exists $arc tables $tab]} continue
          append t [_table "$k  " $tab [_tmpl delay $n1 $n2] $i1 $i2 [dict get $arc tables $tab]]
        }
        append t "$k\}\n"
        append t "${k}internal_power () \{\n"
        append t "$k  related_pin : [_q [dict get $arc from]];\n"
        foreach tab {rise_power fall_power} {
          if {![dict exists $arc tables $tab]} continue
          append t [_table "$k  " $tab [_tmpl power $n1 $n2] $i1 $i2 [dict get $arc tables $tab]]
        }
        append t "$k\}\n"
      }
    }
    append t "$j\}\n"
  }
  append t "$i\}\n"
  return $t
}

# ::icary::char::relpower --  related_power_pin of a signal pin: the pin's
# related_power key if its definition has one; else, in a seq cell, KAPWR
# for the clock and retention pins (their first gate, the slave clock gate
# !(CLK & SLEEP_B), is on KAPWR) and the cell's supply for the others; in
# every other class the cell's supply (KAPWR).
proc ::icary::char::relpower {info p} {
  set a [dict get $info pins $p]
  if {[dict exists $a related_power]} { return [dict get $a related_power] }
  if {[dict get $info class] eq "seq"} {
    foreach f {clock retention} { if {[dict exists $a $f] && [dict get $a $f]} { return KAPWR } }
  }
  return [dict get $info supply]
}

proc ::icary::char::_scalar {ind name v} {
  return "$ind$name (\"scalar\") \{\n$ind  values ([_q [_n $v]]);\n$ind\}\n"
}

# _seqpinattrs --  min_pulse_width attributes of a seq input pin.
proc ::icary::char::_seqpinattrs {k p res} {
  set c [dict get $res constraints]
  set t ""
  switch -- $p {
    CLK {
      append t "${k}min_pulse_width_high : [_n [dict get $c mpw_high]];\n"
      append t "${k}min_pulse_width_low : [_n [dict get $c mpw_low]];\n"
    }
    RESET_B { append t "${k}min_pulse_width_low : [_n [dict get $c mpw_reset]];\n" }
  }
  return $t
}

# _seqconstraints --  timing groups of a seq input: setup / hold on D,
# recovery / removal on RESET_B, all against the rising CLK (scalar).
proc ::icary::char::_seqconstraints {k p res} {
  set c [dict get $res constraints]
  set t ""
  set groups {}
  switch -- $p {
    D { set groups {setup_rising {rise_constraint setup_rise fall_constraint setup_fall} hold_rising {rise_constraint hold_rise fall_constraint hold_fall}} }
    RESET_B { set groups {recovery_rising {rise_constraint recovery} removal_rising {rise_constraint removal}} }
  }
  foreach {type tabs} $groups {
    append t "${k}timing () \{\n"
    append t "$k  related_pin : \"CLK\";\n"
    append t "$k  timing_type : $type;\n"
    foreach {tab key} $tabs { append t [_scalar "$k  " $tab [dict get $c $key]] }
    append t "$k\}\n"
  }
  return $t
}

# ::icary::char::merge --  library text: header for corner + the cell
# fragments (texts, in the given order).
proc ::icary::char::merge {corner fragments} {
  variable lib
  set c [corner $corner]
  set vdd [dict get $c vdd]
  set th [config thresholds]
  set name ${lib}__$corner
  set t "/* $name -- ICARY retention/standby cells for SKY130 hs rows (3.33 um, site unit).\n"
  append t "   Characterised by tcl/icary/char.tcl (scripts/char.tcl) with ngspice from Magic RC-extracted\n"
  append t "   netlists; models: the MOSFET models of sky130A combined sky130.lib.spice, section [dict get $c section], [dict get $c temp] C, VDD [dict get $c vdd] V.\n"
  append t "   Internal energy = KAPWR energy per input edge minus C_load*VDD^2/2 on each output edge (kit convention).\n"
  append t "   Leakage = KAPWR current x VDD at DC, gmin [config gmin]; headers: off state with the virtual VPWR at 0 V.\n"
  append t "   Logic is supplied from KAPWR (backup_power); VPWR (primary_power) passes through.\n"
  set sq [config seq]
  lassign [dict get $sq point] sps spl
  append t "   Retention flip-flops (retention_cell): slave latch and clock gate on KAPWR (backup_power), master and Q\n"
  append t "   driver on VPWR (primary_power).  CLK->Q and RESET_B->Q tables as above, energy from KAPWR + VPWR over\n"
  append t "   the edge that moves Q.  Setup, hold, recovery, removal and minimum pulse widths found by bisection\n"
  append t "   ([dict get $sq steps] halvings, edges at [_n $sps] ns slew, Q load [_n [expr {$spl * 1000}]] fF); criterion: the expected Q edge crosses 50 % VDD\n"
  append t "   within [_n [expr {100 * (1 + [dict get $sq pushout])}]] % of the reference CLK->Q (RESET_B->Q) delay and Q ends within [_n [expr {100 * [dict get $sq rail]}]] % of its rail\n"
  append t "   (removal: Q stays below [_n [expr {100 * [dict get $sq glitch]}]] % VDD); the smallest passing value is given.  Leakage per\n"
  append t "   state (IQ = stored value) held [_n [dict get $sq leak_hold]] s by a Gear transient: (I(KAPWR) + I(VPWR)) x VDD with SLEEP_B = 1;\n"
  append t "   retention (!SLEEP_B, VPWR ramped to 0): I(KAPWR) x VDD, related_pg_pin KAPWR. */\n"
  append t "library ([_q $name]) \{\n"
  set i "  "
  append t "${i}technology (cmos);\n"
  append t "${i}delay_model : table_lookup;\n"
  append t "${i}time_unit : \"1ns\";\n"
  append t "${i}voltage_unit : \"1V\";\n"
  append t "${i}current_unit : \"1mA\";\n"
  append t "${i}pulling_resistance_unit : \"1kohm\";\n"
  append t "${i}leakage_power_unit : \"1nW\";\n"
  append t "${i}capacitive_load_unit (1, pf);\n"
  foreach e {rise fall} {
    append t "${i}input_threshold_pct_$e : [_n [dict get $th delay]];\n"
    append t "${i}output_threshold_pct_$e : [_n [dict get $th delay]];\n"
    append t "${i}slew_lower_threshold_pct_$e : [_n [dict get $th slew_lower]];\n"
    append t "${i}slew_upper_threshold_pct_$e : [_n [dict get $th slew_upper]];\n"
  }
  append t "${i}slew_derate_from_library : 1;\n"
  append t "${i}nom_process : [_n [dict get $c process]];\n"
  append t "${i}nom_temperature : [_n [dict get $c temp]];\n"
  append t "${i}nom_voltage : [_n $vdd];\n"
  append t "${i}default_max_transition : [_n [config max_transition]];\n"
  append t "${i}default_cell_leakage_power : 0;\n"
  append t "${i}default_fanout_load : 1;\n"
  append t "${i}default_inout_pin_cap : 0;\n"
  append t "${i}default_input_pin_cap : 0;\n"
  append t "${i}default_output_pin_cap : 0;\n"
  append t "${i}default_leakage_power_density : 0;\n"
  append t "${i}operating_conditions ([_q $corner]) \{\n"
  append t "$i  process : [_n [dict get $c process]];\n"
  append t "$i  temperature : [_n [dict get $c temp]];\n"
  append t "$i  voltage : [_n $vdd];\n"
  append t "$i  tree_type : balanced_tree;\n"
  append t "$i\}\n"
  append t "${i}default_operating_conditions : [_q $corner];\n"
  foreach {v x} [list KAPWR $vdd VPWR $vdd VGND 0 VPB $vdd VNB 0] {
    append t "${i}voltage_map ($v, [_n $x]);\n"
  }
  # templates: every table shape used
  set shapes {}
  dict for {cell loads} [config loads] {
    lappend shapes [list [llength [config slews]] [llength $loads]]
  }
  foreach sh [lsort -unique $shapes] {
    lassign $sh n1 n2
    set ix1 [_q [join [lmap k [_seq $n1] {expr {$k}}] {, }]]
    set ix2 [_q [join [lmap k [_seq $n2] {expr {$k}}] {, }]]
    append t "${i}lu_table_template ([_q [_tmpl delay $n1 $n2]]) \{\n"
    append t "$i  variable_1 : input_net_transition;\n"
    append t "$i  variable_2 : total_output_net_capacitance;\n"
    append t "$i  index_1 ($ix1);\n$i  index_2 ($ix2);\n$i\}\n"
    append t "${i}power_lut_template ([_q [_tmpl power $n1 $n2]]) \{\n"
    append t "$i  variable_1 : input_transition_time;\n"
    append t "$i  variable_2 : total_output_net_capacitance;\n"
    append t "$i  index_1 ($ix1);\n$i  index_2 ($ix2);\n$i\}\n"
  }
  foreach f $fragments { append t $f }
  append t "\}\n"
  return $t
}

proc ::icary::char::_seq {n} {
  set l {}
  for {set k 1} {$k <= $n} {incr k} { lappend l $k }
  return $l
}

# ---------------------------------------------------------------- Liberty reader

# ::icary::char::parse --  Liberty text -> group tree.  A group is a dict
#   type <group type> args <list> attrs <list of {name value}> groups <list>
# Simple attributes keep their value (quotes removed); complex attributes
# (name (a, b);) keep the list of their arguments (quotes removed, split on
# commas outside quotes: values("1, 2", "3, 4") -> {{1, 2} {3, 4}}).
proc ::icary::char::parse {text} {
  # comments and line continuations
  set out ""
  set p 0
  while {[set a [string first /* $text $p]] >= 0} {
    append out [string range $text $p [expr {$a - 1}]]
    set b [string first */ $text [expr {$a + 2}]]
    if {$b < 0} { ::icary::fail {CHAR PARSE COMMENT} "char::parse: unterminated comment" }
    set p [expr {$b + 2}]
  }
  append out [string range $text $p end]
  set text [regsub -all {\\\s*\n} $out " "]
  set i 0
  set n [string length $text]
  set stack [list [dict create type ROOT args {} attrs {} groups {}]]
  while 1 {
    regexp -start $i {\A\s*} $text ws
    incr i [string length $ws]
    if {$i >= $n} break
    set ch [string index $text $i]
    if {$ch eq "\}"} {
      if {[llength $stack] < 2} { ::icary::fail {CHAR PARSE BRACE} "char::parse: unbalanced \} at offset $i" }
      set g [lindex $stack end]
      set stack [lrange $stack 0 end-1]
      set top [lindex $stack end]
      dict lappend top groups $g
      lset stack end $top
      incr i
      continue
    }
    if {![regexp -start $i {\A([A-Za-z_][\w.]*)\s*} $text m name]} {
      ::icary::fail {CHAR PARSE NAME} "char::parse: expected a name at offset $i: \"[string range $text $i [expr {$i + 40}]]\""
    }
    incr i [string length $m]
    set ch [string index $text $i]
    if {$ch eq ":"} {
      incr i
      set v [_scanto $text i ";"]
      set top [lindex $stack end]
      dict lappend top attrs [list $name [_unq [string trim $v]]]
      lset stack end $top
      continue
    }
    if {$ch ne "("} { ::icary::fail {CHAR PARSE SYNTAX} "char::parse: expected : or ( after \"$name\" at offset $i" }
    incr i
    set argtext [_scanto $text i ")"]
    set args [lmap a [_splitargs $argtext] {_unq [string trim $a]}]
    regexp -start $i {\A\s*} $text ws
    incr i [string length $ws]
    set ch [string index $text $i]
    if {$ch eq "\{"} {
      incr i
      lappend stack [dict create type $name args $args attrs {} groups {}]
    } else {
      if {$ch eq ";"} { incr i }
      set top [lindex $stack end]
      dict lappend top attrs [list $name $args]
      lset stack end $top
    }
  }
  if {[llength $stack] != 1} { ::icary::fail {CHAR PARSE BRACE} "char::parse: [expr {[llength $stack] - 1}] group(s) not closed" }
  return [lindex [dict get [lindex $stack 0] groups] 0]
}

# _scanto --  text from index i up to the terminator char outside quotes;
# i is advanced past the terminator.
proc ::icary::char::_scanto {text iv term} {
  upvar 1 $iv i
  set start $i
  set inq 0
  set n [string length $text]
  while {$i < $n} {
    set c [string index $text $i]
    if {$c eq "\""} { set inq [expr {!$inq}] } elseif {!$inq && $c eq $term} { break }
    incr i
  }
  if {$i >= $n} { ::icary::fail {CHAR PARSE EOF} "char::parse: missing \"$term\" after offset $start" }
  set s [string range $text $start [expr {$i - 1}]]
  incr i
  return $s
}

proc ::icary::char::_splitargs {s} {
  set out {}
  set cur ""
  set inq 0
  foreach c [split $s ""] {
    if {$c eq "\""} { set inq [expr {!$inq}] }
    if {$c eq "," && !$inq} { lappend out $cur; set cur ""; continue }
    append cur $c
  }
  if {[string trim $cur] ne "" || [llength $out]} { lappend out $cur }
  return $out
}

proc ::icary::char::_unq {s} {
  if {[string index $s 0] eq "\"" && [string index $s end] eq "\""} { return [string range $s 1 end-1] }
  return $s
}

# ::icary::char::attr --  value of a (first) attribute of a group, or dflt.
proc ::icary::char::attr {g name {dflt ""}} {
  foreach a [dict get $g attrs] {
    if {[lindex $a 0] eq $name} { return [lindex $a 1] }
  }
  return $dflt
}

# ::icary::char::groups --  subgroups of a type (and first arg, if given).
proc ::icary::char::groups {g type {arg *}} {
  set out {}
  foreach s [dict get $g groups] {
    if {[dict get $s type] eq $type && [string match $arg [lindex [dict get $s args] 0]]} { lappend out $s }
  }
  return $out
}

# ::icary::char::cellgroup --  the cell group of a parsed library.
proc ::icary::char::cellgroup {tree cell} {
  set g [groups $tree cell $cell]
  if {![llength $g]} { ::icary::fail [list CHAR LIB NOCELL $cell] "char: the library has no cell $cell" }
  return [lindex $g 0]
}

# ::icary::char::cellsection --  text of cell (library name prefix included)
# cut out of a big Liberty text without parsing the rest (brace matching).
proc ::icary::char::cellsection {text cell} {
  set a -1
  foreach pat [list "cell (\"$cell\")" "cell(\"$cell\")" "cell ($cell)" "cell($cell)"] {
    if {[set a [string first $pat $text]] >= 0} break
  }
  if {$a < 0} { ::icary::fail [list CHAR LIB NOCELL $cell] "char: no cell $cell in the Liberty text" }
  set b [string first "\{" $text $a]
  set depth 0
  set n [string length $text]
  set i $b
  # brace matching by jumping between braces
  while 1 {
    set o [string first "\{" $text $i]
    set c [string first "\}" $text $i]
    if {$c < 0} { ::icary::fail {CHAR LIB BRACE} "char: cell $cell is not closed" }
    if {$o >= 0 && $o < $c} { incr depth; set i [expr {$o + 1}] } else { incr depth -1; set i [expr {$c + 1}] }
    if {$depth == 0} break
  }
  return [string range $text $a [expr {$i - 1}]]
}

# ::icary::char::lookup --  {index_1 index_2 values} of table tab of the arc
# related -> pin of a cell group (timing() for delay/transition tables,
# internal_power() for power tables).  values is a list of rows.
proc ::icary::char::lookup {cg pin related tab} {
  set pg [lindex [groups $cg pin $pin] 0]
  if {$pg eq ""} { ::icary::fail [list CHAR LIB NOPIN $pin] "char: cell has no pin $pin" }
  set kind [expr {$tab in {rise_power fall_power} ? "internal_power" : "timing"}]
  foreach t [groups $pg $kind] {
    if {[attr $t related_pin] ne $related} continue
    set tg [lindex [groups $t $tab] 0]
    if {$tg eq ""} continue
    set i1 [split [string map {" " ""} [lindex [attr $tg index_1] 0]] ,]
    set i2 [split [string map {" " ""} [lindex [attr $tg index_2] 0]] ,]
    set rows [lmap r [attr $tg values] {split [string map {" " ""} $r] ,}]
    return [list $i1 $i2 $rows]
  }
  ::icary::fail [list CHAR LIB NOTABLE $pin $related $tab] "char: no $tab table for $related -> $pin"
}

# ::icary::char::interp --  bilinear interpolation (linear extrapolation
# outside) of a table {index_1 index_2 rows} at (x1, x2).  With a 1-row or
# 1-column table, linear in the other index.  Also returns nothing else.
proc ::icary::char::interp {table x1 x2} {
  lassign $table i1 i2 rows
  lassign [_seg $i1 $x1] a w1
  lassign [_seg $i2 $x2] b w2
  set a2 [expr {min($a + 1, [llength $i1] - 1)}]
  set b2 [expr {min($b + 1, [llength $i2] - 1)}]
  set v00 [lindex $rows $a $b]
  set v01 [lindex $rows $a $b2]
  set v10 [lindex $rows $a2 $b]
  set v11 [lindex $rows $a2 $b2]
  return [expr {(1 - $w1) * (1 - $w2) * $v00 + (1 - $w1) * $w2 * $v01 + $w1 * (1 - $w2) * $v10 + $w1 * $w2 * $v11}]
}

# _seg --  {k w}: x lies between index k and k+1 at fraction w.
proc ::icary::char::_seg {idx x} {
  set n [llength $idx]
  if {$n == 1} { return {0 0.0} }
  set k 0
  while {$k < $n - 2 && $x > [lindex $idx [expr {$k + 1}]]} { incr k }
  set lo [lindex $idx $k]
  set hi [lindex $idx [expr {$k + 1}]]
  return [list $k [expr {($x - $lo) / double($hi - $lo)}]]
}

# ::icary::char::weights --  the four grid corners used by interp at
# (x1, x2) with their weights: {{row col weight} ...}.
proc ::icary::char::weights {table x1 x2} {
  lassign $table i1 i2
  lassign [_seg $i1 $x1] a w1
  lassign [_seg $i2 $x2] b w2
  return [list [list $a $b [expr {(1 - $w1) * (1 - $w2)}]] [list $a [expr {$b + 1}] [expr {(1 - $w1) * $w2}]] \
               [list [expr {$a + 1}] $b [expr {$w1 * (1 - $w2)}]] [list [expr {$a + 1}] [expr {$b + 1}] [expr {$w1 * $w2}]]]
}

# ---------------------------------------------------------------- checks

# ::icary::char::numbers --  {structure numbers}: the text with every
# stand-alone number replaced by # and the list of those numbers.
proc ::icary::char::numbers {text} {
  set re {(?:^|[^\w.])([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?![\w.])}
  set nums {}
  set s ""
  set p 0
  foreach {all num} [regexp -all -indices -inline $re $text] {
    lassign $num a b
    append s [string range $text $p [expr {$a - 1}]] #
    lappend nums [string range $text $a $b]
    set p [expr {$b + 1}]
  }
  append s [string range $text $p end]
  return [list $s $nums]
}

# ::icary::char::compare --  compare two Liberty texts: structure (text with
# numbers masked) exactly, numbers within relative tolerance tol.
# Result dict {same 0|1 why text}.
proc ::icary::char::compare {a b tol} {
  lassign [numbers $a] sa na
  lassign [numbers $b] sb nb
  if {$sa ne $sb} {
    set la [split $sa \n]
    set lb [split $sb \n]
    for {set k 0} {$k < max([llength $la], [llength $lb])} {incr k} {
      if {[lindex $la $k] ne [lindex $lb $k]} {
        return [dict create same 0 why "structure differs at line [expr {$k + 1}]: \"[string trim [lindex $la $k]]\" vs \"[string trim [lindex $lb $k]]\""]
      }
    }
  }
  set worst 0.0
  set where ""
  foreach x $na y $nb {
    set d [expr {abs($x - $y)}]
    set m [expr {max(abs($x), abs($y))}]
    set r [expr {$m > 0 ? $d / $m : 0.0}]
    if {$r > $worst} { set worst $r; set where "$x vs $y" }
  }
  if {$worst > $tol} {
    return [dict create same 0 why [format "numbers differ: worst relative difference %.3g (%s) > tolerance %g" $worst $where $tol]]
  }
  return [dict create same 1 why [format "same structure, %d numbers, worst relative difference %.3g (tolerance %g)" [llength $na] $worst $tol]]
}

# ::icary::char::sta_check --  OpenSTA reads lib: {rc cells errors warnings log}.
# cells = number of lib cells OpenSTA lists; errors/warnings = message lines.
proc ::icary::char::sta_check {lib workdir} {
  set lib [file normalize $lib]
  file mkdir $workdir
  set script [file join [file normalize $workdir] [file tail $lib].sta.tcl]
  ::icary::writefile $script [string map [list @LIB@ $lib] {
read_liberty @LIB@
set n 0
foreach c [get_lib_cells */*] { incr n }
puts "STACELLS $n"
}]
  set r [::icary::tools::_run char::sta_check [list sta -no_init -exit $script] $script.log]
  return [_msgs $r {^STACELLS (\d+)}]
}

# ::icary::char::yosys_check --  yosys read_liberty -lib: same result shape;
# cells = yosys' "Imported N cell types" count.
proc ::icary::char::yosys_check {lib workdir} {
  set lib [file normalize $lib]
  file mkdir $workdir
  set log [file join [file normalize $workdir] [file tail $lib].yosys.log]
  set r [::icary::tools::_run char::yosys_check [list yosys -p "read_liberty -lib $lib"] $log]
  set d [_msgs $r {Imported (\d+) cell types}]
  return $d
}

# ::icary::char::yosys_full --  yosys read_liberty without -lib (cell
# models built from the functions and ff groups): same result shape.
proc ::icary::char::yosys_full {lib workdir} {
  set lib [file normalize $lib]
  file mkdir $workdir
  set log [file join [file normalize $workdir] [file tail $lib].yosysfull.log]
  set r [::icary::tools::_run char::yosys_full [list yosys -p "read_liberty $lib"] $log]
  return [_msgs $r {Imported (\d+) cell types}]
}

proc ::icary::char::_msgs {r cellre} {
  set errs {}
  set warns {}
  set cells 0
  foreach l [split [dict get $r out] \n] {
    if {[regexp -nocase {^\s*(error|fatal)} $l] || [regexp {^ERROR} $l]} { lappend errs [string trim $l] }
    if {[regexp -nocase {^\s*warning} $l]} { lappend warns [string trim $l] }
    regexp $cellre $l -> cells
  }
  return [dict create rc [dict get $r rc] cells $cells errors $errs warnings $warns]
}

# ---------------------------------------------------------------- kit compare

# ::icary::char::kitcell --  figures of one cell in a (big) Liberty file:
# dict area leakage caps {pin c} arc {from to rise fall rise_e fall_e} at the
# point (slew, load); arc figures only if the cell has timing.
proc ::icary::char::kitcell {text cell slew load {from ""} {to ""}} {
  set cg [lindex [groups [parse [cellsection $text $cell]] cell] 0]
  if {$cg eq ""} { set cg [parse [cellsection $text $cell]] }
  set d [dict create area [attr $cg area] leakage [attr $cg cell_leakage_power 0] caps {}]
  foreach p [groups $cg pin] {
    if {[attr $p direction] eq "input"} { dict set d caps [lindex [dict get $p args] 0] [attr $p capacitance] }
  }
  if {$from ne ""} {
    foreach {k tab} {rise cell_rise fall cell_fall rise_e rise_power fall_e fall_power} {
      dict set d $k [interp [lookup $cg $to $from $tab] $slew $load]
    }
  }
  return $d
}
