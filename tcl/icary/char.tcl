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
#   cell_leakage_power = mean over the states.  Headers: off state (SLEEP =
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
  set vdd [dict get $c vdd]
  set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
  set cell [dict get $info name]
  set t "* $cell at $corner -- generated by ::icary::char (tcl/icary/char.tcl)\n"
  append t ".lib \"$models\" [dict get $c section]\n"
  append t ".temp [dict get $c temp]\n"
  append t ".option gmin=[config gmin]\n"
  append t ".include \"$rc\"\n"
  append t "vkap kap 0 $vdd\n"
  append t "vvpwr vpwr 0 PULSE($vdd $vdd 0 1e-12 1e-12 1e-9 2e-9)\n"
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
          append t "vin_[string tolower $p] $n 0 PULSE(0 0 0 1e-12 1e-12 1e-9 2e-9)\n"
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
# arc runs are planned.
proc ::icary::char::plan {info corner rc width {points {}}} {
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
        foreach m {rise fall rise_tran fall_tran} {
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
    set lk {}
    set sum 0.0
    foreach m $meas {
      if {[dict get $m kind] ne "leak"} continue
      lappend lk [dict create when [_when [dict get $m state]] value [dict get $m power]]
      set sum [expr {$sum + [dict get $m power]}]
    }
    dict set res leakage $lk
    dict set res cell_leakage [expr {$sum / [llength $lk]}]
  }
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
  foreach l [dict get $res leakage] {
    append t "${j}leakage_power () \{\n"
    append t "$j  value : [_n [dict get $l value]];\n"
    if {[dict get $l when] ne ""} { append t "$j  when : [_q [dict get $l when]];\n" }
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
    } else {
      set fn [dict get $a function]
      append t "${k}function : [_q [expr {$fn in {0 1} ? $fn : "($fn)"}]];\n"
      append t "${k}power_down_function : \"(!KAPWR+VGND)\";\n"
      if {$class eq "logic"} {
        append t "${k}max_capacitance : [_n [lindex [config loads $cell] end]];\n"
      }
    }
    append t "${k}related_power_pin : \"KAPWR\";\n"
    append t "${k}related_ground_pin : \"VGND\";\n"
    foreach {dk lk} {always_on always_on isolation_data isolation_cell_data_pin isolation_enable isolation_cell_enable_pin switch_pin switch_pin} {
      if {[dict exists $a $dk] && [dict get $a $dk]} { append t "${k}$lk : true;\n" }
    }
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
        append t "$k  timing_type : combinational;\n"
        foreach tab {cell_rise cell_fall rise_transition fall_transition} {
          append t [_table "$k  " $tab [_tmpl delay $n1 $n2] $i1 $i2 [dict get $arc tables $tab]]
        }
        append t "$k\}\n"
        append t "${k}internal_power () \{\n"
        append t "$k  related_pin : [_q [dict get $arc from]];\n"
        foreach tab {rise_power fall_power} {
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
  append t "   netlists; models: sky130A combined sky130.lib.spice section [dict get $c section], [dict get $c temp] C, VDD [dict get $c vdd] V.\n"
  append t "   Internal energy = KAPWR energy per input edge minus C_load*VDD^2/2 on each output edge (kit convention).\n"
  append t "   Leakage = KAPWR current x VDD at DC, gmin [config gmin]; headers: off state with the virtual VPWR at 0 V.\n"
  append t "   Logic is supplied from KAPWR (backup_power); VPWR (primary_power) passes through. */\n"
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
