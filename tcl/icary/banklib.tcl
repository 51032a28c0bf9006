# tcl/icary/banklib.tcl -- the Liberty view of each nine-step canary bank
# (bank/banks.tcl) at each corner of the library (issue 23, "The banks in
# the domain"): one cell, the bank, so that ORFS can place it in a routed
# block.  The bank is a block of its own (LEF CLASS BLOCK), so it is not in
# the library's Liberty: one file per bank and corner,
# lib/<bank>__<corner>.lib, written by `make bank-lib` and checked by make
# test (the committed file == the one regenerated, OpenSTA and yosys read
# it).  Everything comes from bank/banks.tcl, the bank's LEF (area, pins
# and their directions), the definition of its core flip-flop (function,
# pg pins and pin attributes, as the library's srdfxtp_1) and one ngspice
# run on the bank's C-only Magic extraction (mk/bank.mk says why C-only).
# The deck is the library's characteriser's (tcl/icary/char.tcl): its
# seq deck head, its CLK->Q run (_ffrun), its capacitance run (_caprun)
# and its setup / hold bisection (_bisect, with the committed answers as
# hints), written for one Q and fanned out here to the bank's nine (fan):
# every Q loaded alike and measured, a search point passing only when all
# nine Q pass.  Its numbers are reduced by char.tcl's seqreduce, Q by Q,
# and written with char.tcl's header (merge) and table writers.
#   ::icary::banklib::grid                     -> {slews loads} (char/config.tcl bank)
#   ::icary::banklib::lefinfo LEF BANK         -> {width height pins {pin {direction use}}}
#   ::icary::banklib::cellinfo BANK LEFINFO    -> the bank's pins, pg pins, ff, attributes
#   ::icary::banklib::fan TEXT PINS ?PERQ? ?COMBINE?  -> {text perq}
#   ::icary::banklib::plan BANK CORNER RC INFO ?HINTS? -> {deck required runs perq ...}
#   ::icary::banklib::reduce PLAN RAW          -> measurements
#   ::icary::banklib::result BANK CORNER INFO MEAS -> the result dict
#   ::icary::banklib::characterise BANK CORNER RC LEF HINTLIB DIR -> result dict
#   ::icary::banklib::liberty RESULT           -> the file's text
#   ::icary::banklib::check COMMITTED REGEN BANK DIR -> {ok why sta yosys cmp}
#   ::icary::banklib::libcheck REPORT SPECS    -> {ok text} (make bank-libcheck)
#   ::icary::banklib::halve / droppin TEXT ..  -> damaged copies
# Needs package icary (char.tcl, tools.tcl) and tcl/icary/bank.tcl.

namespace eval ::icary::banklib {
  variable lib sky130_icary_sc_hsr
}
if {[info commands ::icary::bank::get] eq ""} {
  source [file join $::icary::root tcl icary bank.tcl]
}

# ---------------------------------------------------------------- settings

# grid --  {slews loads} of the bank's CLK->Q tables (char/config.tcl
#   bank), each a subset of the library's slews and of the loads of the
#   bank's core flip-flop (an error names the value and the allowed ones).
proc ::icary::banklib::grid {bank} {
  set core [dict get [::icary::bank::get $bank] core]
  set out {}
  foreach {what all} [list slews [::icary::char::config slews] loads [::icary::char::config loads $core]] {
    set v [::icary::char::config bank $what]
    if {[llength $v] < 1} {
      ::icary::fail [list BANKLIB GRID $bank $what] "banklib: $bank: char/config.tcl bank $what is empty; allowed: 1 to [llength $all] values of {$all}"
    }
    set prev ""
    foreach x $v {
      if {[lsearch -real $all $x] < 0} {
        ::icary::fail [list BANKLIB GRID $bank $what] "banklib: $bank: char/config.tcl bank $what value $x is not a point of the core's grid; allowed: {$all}"
      }
      if {$prev ne "" && $x <= $prev} {
        ::icary::fail [list BANKLIB GRID $bank $what] "banklib: $bank: char/config.tcl bank $what {$v} does not increase; allowed: increasing values of {$all}"
      }
      set prev $x
    }
    lappend out $v
  }
  return $out
}

# ---------------------------------------------------------------- the bank's views

# lefinfo --  the macro BANK of a LEF file: width and height (SIZE, um) and
#   its pins {pin {direction input|output|inout use signal|power|ground}}.
#   A missing file, macro, SIZE or pin field is an error naming it.
proc ::icary::banklib::lefinfo {lef bank} {
  if {![file readable $lef]} {
    ::icary::fail [list BANKLIB LEF $bank] "banklib: $bank: LEF $lef is missing or unreadable"
  }
  set text [::icary::readfile $lef]
  if {![regexp -indices "(?n)^\\s*MACRO\\s+[string map {. \\.} $bank]\\s*$" $text m]} {
    ::icary::fail [list BANKLIB LEF $bank] "banklib: $bank: no MACRO $bank in $lef"
  }
  set a [lindex $m 1]
  set b [string first "END $bank" $text $a]
  if {$b < 0} { ::icary::fail [list BANKLIB LEF $bank] "banklib: $bank: MACRO $bank in $lef has no END $bank" }
  set body [string range $text $a $b]
  if {![regexp {(?n)^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $body -> w h] || $w <= 0 || $h <= 0} {
    ::icary::fail [list BANKLIB LEF $bank SIZE] "banklib: $bank: MACRO $bank in $lef has no SIZE <w> BY <h> with both above 0"
  }
  set pins {}
  set blocks {}
  set cur ""
  foreach l [split $body \n] {
    if {$cur eq "" && [regexp {^\s*PIN\s+(\S+)\s*$} $l -> cur]} { set pb ""; continue }
    if {$cur ne "" && [regexp {^\s*END\s+(\S+)\s*$} $l -> e] && $e eq $cur} { lappend blocks $cur $pb; set cur ""; continue }
    if {$cur ne ""} { append pb $l\n }
  }
  if {$cur ne ""} { ::icary::fail [list BANKLIB LEF $bank $cur] "banklib: $bank: PIN $cur in $lef has no END $cur" }
  foreach {name pb} $blocks {
    if {![regexp {DIRECTION\s+(INPUT|OUTPUT|INOUT)\s*;} $pb -> dir] || ![regexp {USE\s+(SIGNAL|POWER|GROUND)\s*;} $pb -> use]} {
      ::icary::fail [list BANKLIB LEF $bank $name] "banklib: $bank: PIN $name in $lef has no DIRECTION INPUT|OUTPUT|INOUT or no USE SIGNAL|POWER|GROUND"
    }
    dict set pins $name [dict create direction [string tolower $dir] use [string tolower $use]]
  }
  if {![dict size $pins]} { ::icary::fail [list BANKLIB LEF $bank PINS] "banklib: $bank: MACRO $bank in $lef has no PIN" }
  return [dict create width $w height $h pins $pins]
}

# cellinfo --  what the Liberty cell of BANK is made of: its core
#   flip-flop's definition (cells/<family>/definition.tcl: ff group, pin
#   attributes, pg types, liberty attributes) applied to the pins of the
#   bank's LEF.  The LEF's signal pins must be the core's inputs and
#   Q1..Q9 (each the core's output Q), with the core's directions; its
#   power and ground pins must be pg pins of the core.  Result dict:
#   name core class pins {pin {direction .. core <core pin>}} power {pg type}
#   coreinfo width height (the char.tcl info form, class seq).
proc ::icary::banklib::cellinfo {bank lef} {
  set d [::icary::bank::get $bank]
  set core [dict get $d core]
  set ci [::icary::char::cellinfo $core]
  if {[dict get $ci class] ne "seq" || ![dict exists $ci ff]} {
    ::icary::fail [list BANKLIB CORE $bank] "banklib: $bank: core $core is of class [dict get $ci class]; a bank's core is a flip-flop (class seq with an ff group)"
  }
  set couts [::icary::char::_outputs $ci]
  if {[llength $couts] != 1} {
    ::icary::fail [list BANKLIB CORE $bank] "banklib: $bank: core $core has outputs {$couts}; a bank's core has one"
  }
  set cq [lindex $couts 0]
  set want {}
  foreach p [::icary::char::_inputs $ci] { dict set want $p $p }
  foreach q [::icary::bank::qpins] { dict set want $q $cq }
  set lp [dict get $lef pins]
  set pins {}
  set power {}
  dict for {p a} $lp {
    if {[dict get $a use] ne "signal"} {
      if {![dict exists [dict get $ci power] $p]} {
        ::icary::fail [list BANKLIB PG $bank $p] "banklib: $bank: LEF pin $p (use [dict get $a use]) is not a pg pin of the core $core; allowed: [join [dict keys [dict get $ci power]] {, }]"
      }
      continue
    }
    if {![dict exists $want $p]} {
      ::icary::fail [list BANKLIB PIN $bank $p] "banklib: $bank: LEF signal pin $p is neither an input of the core $core nor one of Q1..Q9; allowed: [join [dict keys $want] {, }]"
    }
    set cp [dict get $want $p]
    set ca [dict get $ci pins $cp]
    if {[dict get $ca direction] ne [dict get $a direction]} {
      ::icary::fail [list BANKLIB PIN $bank $p] "banklib: $bank: LEF pin $p is [dict get $a direction]; the core's $cp is [dict get $ca direction]"
    }
  }
  foreach p [dict keys $want] {
    if {![dict exists $lp $p]} {
      ::icary::fail [list BANKLIB PIN $bank $p] "banklib: $bank: the LEF has no pin $p (a bank has the core's inputs and Q1..Q9)"
    }
    dict set pins $p [dict merge [dict get $ci pins [dict get $want $p]] [dict create core [dict get $want $p]]]
  }
  # pg pins in the core's order, those the bank has
  dict for {pg type} [dict get $ci power] {
    if {[dict exists $lp $pg] && [dict get $lp $pg use] ne "signal"} { dict set power $pg $type }
  }
  return [dict create name $bank core $core class seq pins $pins power $power coreinfo $ci \
      width [dict get $lef width] height [dict get $lef height] state [dict get $d state]]
}

# ports --  the ports of the bank's extracted subckt must be its LEF's pins
#   (signal and power), else an error naming the difference.
proc ::icary::banklib::ports {bank net lef} {
  set a [lsort [dict get $net ports]]
  set b [lsort [dict keys [dict get $lef pins]]]
  if {$a ne $b} {
    set only1 [lmap p $a {expr {$p in $b ? [continue] : $p}}]
    set only2 [lmap p $b {expr {$p in $a ? [continue] : $p}}]
    ::icary::fail [list BANKLIB PORTS $bank] "banklib: $bank: the extraction's ports and the LEF's pins differ (extraction only: {$only1}, LEF only: {$only2})"
  }
}

# storage --  the instance prefixes of the canaries' storage nodes in the
#   bank's flat extraction (<prefix>.qs and <prefix>.qbs, one pair per
#   step of bank/banks.tcl), in step order.  An error if a step has none
#   or more than one, or a pair is not a step's.
proc ::icary::banklib::storage {bank rc} {
  set text [::icary::readfile $rc]
  set pre {}
  foreach {all p} [regexp -all -inline {(?:^|\s)(\S+)\.qs(?=\s)} $text] { if {$p ni $pre} { lappend pre $p } }
  set out {}
  foreach c [dict keys [dict get [::icary::bank::get $bank] steps]] {
    set m [lsearch -all -inline -glob $pre ${c}_*]
    if {[llength $m] != 1} {
      ::icary::fail [list BANKLIB STORAGE $bank $c] "banklib: $bank: [llength $m] storage nodes <inst>.qs of step $c in $rc (instances {$m}); expected 1"
    }
    if {![regexp "(?:^|\\s)[string map {. \\.} [lindex $m 0]]\\.qbs(?=\\s)" $text]} {
      ::icary::fail [list BANKLIB STORAGE $bank $c] "banklib: $bank: step $c has [lindex $m 0].qs but no [lindex $m 0].qbs in $rc"
    }
    lappend out [lindex $m 0]
  }
  if {[llength $pre] != [llength $out]} {
    ::icary::fail [list BANKLIB STORAGE $bank] "banklib: $bank: $rc has [llength $pre] storage nodes <inst>.qs ({[lsort $pre]}); the bank has [llength $out] steps"
  }
  return $out
}

# ---------------------------------------------------------------- fan-out

# _tok --  a per-Q token for output pin: out_q -> out_q<k> (the node of
#   char.tcl's deck head), c_q -> c_q<k> (the load), any other -> tok_q<k>.
proc ::icary::banklib::_tok {tok pin} {
  set p [string tolower $pin]
  switch -- $tok {
    out_q { return out_$p }
    c_q { return c_$p }
  }
  return ${tok}_$p
}

# fan --  a .control text written by char.tcl for a cell with one output Q
#   (node out_q, load c_q) made the text of a cell with the outputs PINS:
#   each line that names a per-Q token is written once per output with
#   every per-Q token renamed (_tok); the name a meas / let / set line
#   defines becomes per-Q when the line names one.  A let of a name in
#   COMBINE (the search criterion ok) is written per output and then once
#   as the "and" of them: a point passes only when every output passes.
#   Tokens are whole words (\m \M).  Result {text perq}: perq the per-Q
#   tokens after the text (PERQ: those before).
proc ::icary::banklib::fan {text pins {perq {out_q c_q}} {combine {ok}}} {
  set out {}
  foreach line [split $text \n] {
    set toks [lsort -unique [regexp -all -inline {[A-Za-z_]\w*} $line]]
    set hit 0
    foreach t $toks { if {$t in $perq} { set hit 1; break } }
    if {!$hit} { lappend out $line; continue }
    set lhs ""
    regexp {^\s*(?:meas\s+\w+|let|set)\s+([A-Za-z_]\w*)} $line -> lhs
    set comb 0
    if {$lhs ne "" && $lhs ni $perq} {
      if {$lhs in $combine} {
        if {![regexp {^\s*let\s} $line]} {
          ::icary::fail [list BANKLIB FAN $lhs] "banklib::fan: \"$lhs\" is combined over the outputs but defined by \"[string trim $line]\"; only a let can be"
        }
        set comb 1
      }
      lappend perq $lhs
      lappend toks $lhs
    }
    foreach pin $pins {
      set l $line
      foreach t [lsort -unique $toks] {
        if {$t in $perq} { regsub -all "\\m$t\\M" $l [_tok $t $pin] l }
      }
      lappend out $l
    }
    if {$comb} {
      set perq [lsearch -all -inline -exact -not $perq $lhs]
      lappend out "let $lhs = [join [lmap p $pins {_tok $lhs $p}] { and }]"
    }
  }
  return [list [join $out \n] $perq]
}

# _expand --  result names after fan: a per-Q name once per output.
proc ::icary::banklib::_expand {names perq pins} {
  set out {}
  foreach n $names {
    if {$n in $perq} { foreach p $pins { lappend out [_tok $n $p] } } else { lappend out $n }
  }
  return $out
}

# _rawof --  the RESULT values of one output under their one-Q names.
proc ::icary::banklib::_rawof {raw names perq pin} {
  set r {}
  foreach n $names {
    set k [expr {$n in $perq ? [_tok $n $pin] : $n}]
    if {![dict exists $raw $k]} {
      ::icary::fail [list BANKLIB RESULT $k] "banklib: the ngspice run gave no RESULT $k"
    }
    dict set r $n [dict get $raw $k]
  }
  return $r
}

# ---------------------------------------------------------------- the deck

# _ctx --  char.tcl's seq constants (_seqctx) for the bank: those of its
#   core flip-flop (settle: the canaries' Q drivers are the core's), named
#   after the bank, with the committed answers as hints.
proc ::icary::banklib::_ctx {info corner hints} {
  set cx [::icary::char::_seqctx [dict get $info coreinfo] $corner]
  dict set cx cell [dict get $info name]
  dict set cx hints $hints
  return $cx
}

# _info --  char.tcl's form of a cell definition for the bank's deck:
#   class seq, the bank's signal pins.
proc ::icary::banklib::_info {info} {
  set pins {}
  dict for {p a} [dict get $info pins] { dict set pins $p [dict remove $a core] }
  return [dict create name [dict get $info name] class seq pins $pins supply [dict get $info coreinfo supply]]
}

# outputs --  the bank's output pins (Q1..Q9), in order.
proc ::icary::banklib::outputs {info} {
  return [::icary::char::_outputs [_info $info]]
}

# plan --  the ngspice run of a (bank, corner) on the extraction rc: the
#   deck head of char.tcl (its .ic on the core's storage nodes written for
#   each canary), then, fanned out to Q1..Q9: one CLK->Q run per grid
#   point, the reference run at the seq point (config seq point), the
#   capacitance run of every input and the four setup / hold searches
#   (hints: what -> ns, the committed answers).  Result dict: deck
#   required runs perq pins.
proc ::icary::banklib::plan {bank corner rc info {hints {}}} {
  set ci [_info $info]
  set net [::icary::char::subckt $rc $bank]
  set head [::icary::char::_deckhead $ci $corner $rc $net]
  set ics [regexp -all -line -inline {^\.ic .*$} $head]
  if {[llength $ics] != 1 || ![regexp {x1\.qs} [lindex $ics 0]] || ![regexp {x1\.qbs} [lindex $ics 0]]} {
    ::icary::fail [list BANKLIB DECK $bank] "banklib: $bank: the seq deck head of char.tcl no longer holds one .ic line on x1.qs and x1.qbs; see tcl/icary/banklib.tcl"
  }
  set ic [lindex $ics 0]
  set line ".ic"
  foreach p [storage $bank $rc] {
    append line " [string range [string map [list x1.qs x1.$p.qs x1.qbs x1.$p.qbs] $ic] 4 end]"
  }
  set head [string map [list "$ic\n" "$line\n"] $head]
  set cx [_ctx $info $corner $hints]
  lassign [grid $bank] slews loads
  set t ""
  set names {}
  set runs {}
  set n 0
  foreach s $slews {
    foreach l $loads {
      set k r[incr n]
      lassign [::icary::char::_ffrun $k $cx $s $l] x nm
      append t $x
      lappend runs [dict create kind ffarc key $k slew $s load $l names $nm]
      lappend names {*}$nm
    }
  }
  # the reference CLK->Q delays of each Q at the seq point (char.tcl seqplan)
  set k r[incr n]
  set post "set sref_r = \"\$&${k}_d1\"\nset sref_f = \"\$&${k}_d2\"\n"
  lassign [::icary::char::_ffrun $k $cx [dict get $cx ps] [dict get $cx pl] $post] x nm
  append t $x "let dref_r = \$sref_r\nlet dref_f = \$sref_f\n"
  lappend runs [dict create kind ffarc key $k slew [dict get $cx ps] load [dict get $cx pl] names $nm ref 1]
  lappend names {*}$nm
  set ins [::icary::char::_inputs $ci]
  set k r[incr n]
  lassign [::icary::char::_caprun $k $cx $ins] x nm
  append t $x
  lappend runs [dict create kind seqcap key $k pins $ins names $nm]
  lappend names {*}$nm
  foreach what {setup_rise setup_fall hold_rise hold_fall} {
    set k r[incr n]
    lassign [::icary::char::_bisect $k $cx $what] x nm
    append t $x
    lappend runs [dict create kind bisect key $k what $what names $nm]
    lappend names {*}$nm
  }
  set pins [::icary::char::_outputs $ci]
  lassign [fan $t $pins] ft perq
  set deck "$head$ft.endc\n.end\n"
  return [dict create deck $deck required [_expand $names $perq $pins] runs $runs perq $perq pins $pins info $ci]
}

# reduce --  the raw RESULT values -> measurements, by char.tcl's
#   seqreduce (its settling and sign checks) Q by Q:
#   {kind arc arc {from CLK to Qk ...} slew load rise fall rise_tran fall_tran ref 0|1}
#   per run and output, {kind cap pin cin_r cin_f} per input (every Q
#   checked unmoved), {kind bisect what value} per search.
proc ::icary::banklib::reduce {plan raw corner} {
  set ci [dict get $plan info]
  set perq [dict get $plan perq]
  set out {}
  foreach run [dict get $plan runs] {
    set names [dict get $run names]
    switch -- [dict get $run kind] {
      ffarc {
        foreach pin [dict get $plan pins] {
          set m [lindex [_seqreduce $run [_rawof $raw $names $perq $pin] $ci $corner $pin] 0]
          dict set m arc to $pin
          dict set m ref [dict exists $run ref]
          lappend out $m
        }
      }
      seqcap {
        set caps ""
        foreach pin [dict get $plan pins] {
          set c [_seqreduce $run [_rawof $raw $names $perq $pin] $ci $corner $pin]
          if {$caps eq ""} { set caps $c }
        }
        lappend out {*}$caps
      }
      bisect {
        lappend out {*}[::icary::char::seqreduce $run [_rawof $raw $names $perq Q] $ci $corner]
      }
    }
  }
  return $out
}

# _seqreduce --  char.tcl's seqreduce of one output; its error names the
#   output too.
proc ::icary::banklib::_seqreduce {run raw ci corner pin} {
  if {[catch {::icary::char::seqreduce $run $raw $ci $corner} m opts]} {
    return -code error -errorcode [dict get $opts -errorcode] "$m (output $pin)"
  }
  return $m
}

# ---------------------------------------------------------------- the result

# result --  the measurements -> the result dict of a (bank, corner):
#   bank corner width height area slews loads
#   pins {pin {cap rise_cap fall_cap}} (inputs)
#   arcs {{from CLK to Qk sense non_unate type rising_edge index_1 index_2
#          tables {cell_rise rows cell_fall .. rise_transition .. fall_transition ..}} ...}
#   constraints {setup_rise ns setup_fall .. hold_rise .. hold_fall ..}
#   ref {Qk {rise fall}} (the search's reference delays, ns).
#   A grid point or a figure missing from the measurements is an error
#   naming it.
proc ::icary::banklib::result {bank corner info meas slews loads} {
  set res [dict create bank $bank corner $corner width [dict get $info width] height [dict get $info height] \
      area [expr {[dict get $info width] * [dict get $info height]}] slews $slews loads $loads]
  set pins {}
  set cons {}
  set ref {}
  foreach m $meas {
    switch -- [dict get $m kind] {
      cap { dict set pins [dict get $m pin] [dict create cap [expr {([dict get $m cin_r] + [dict get $m cin_f]) / 2.0}] \
              rise_cap [dict get $m cin_r] fall_cap [dict get $m cin_f]] }
      bisect { dict set cons [dict get $m what] [dict get $m value] }
      arc { if {[dict get $m ref]} { dict set ref [dict get $m arc to] [dict create rise [dict get $m rise] fall [dict get $m fall]] } }
    }
  }
  set ci [_info $info]
  foreach p [::icary::char::_inputs $ci] {
    if {![dict exists $pins $p]} { ::icary::fail [list BANKLIB RESULT $bank $p] "banklib: $bank $corner: no capacitance of pin $p measured" }
  }
  foreach w {setup_rise setup_fall hold_rise hold_fall} {
    if {![dict exists $cons $w]} { ::icary::fail [list BANKLIB RESULT $bank $w] "banklib: $bank $corner: no $w search result" }
  }
  set arcs {}
  foreach q [::icary::char::_outputs $ci] {
    set tabs {}
    foreach {tab key} {cell_rise rise cell_fall fall rise_transition rise_tran fall_transition fall_tran} {
      set rows {}
      foreach s $slews {
        set row {}
        foreach l $loads {
          set v ""
          foreach m $meas {
            if {[dict get $m kind] eq "arc" && ![dict get $m ref] && [dict get $m arc to] eq $q \
                && [dict get $m slew] == $s && [dict get $m load] == $l} { set v [dict get $m $key] }
          }
          if {$v eq ""} { ::icary::fail [list BANKLIB RESULT $bank $q] "banklib: $bank $corner: no CLK->$q $tab at slew $s ns, load $l pF" }
          lappend row $v
        }
        lappend rows $row
      }
      dict set tabs $tab $rows
    }
    lappend arcs [dict create from CLK to $q sense non_unate type rising_edge index_1 $slews index_2 $loads tables $tabs]
  }
  dict set res pins $pins
  dict set res constraints $cons
  dict set res arcs $arcs
  dict set res ref $ref
  return $res
}

# characterise --  the result dict of BANK at CORNER: its extraction rc,
#   its LEF lef, the committed Liberty hintlib (the searches' hints; may
#   be missing), deck and log in dir.
proc ::icary::banklib::characterise {bank corner rc lef hintlib dir} {
  if {![file readable $rc]} {
    ::icary::fail [list BANKLIB NETLIST $bank] "banklib: $bank: extraction $rc is missing or unreadable (make build/bank/ext/$bank.c.spice)"
  }
  ::icary::char::corner $corner
  set info [cellinfo $bank [lefinfo $lef $bank]]
  ports $bank [::icary::char::subckt $rc $bank] [lefinfo $lef $bank]
  set hints [::icary::char::hints $bank $corner $hintlib]
  set plan [plan $bank $corner $rc $info $hints]
  file mkdir $dir
  set raw [::icary::char::simulate $plan [file join $dir $bank.$corner.sp]]
  set meas [reduce $plan $raw $corner]
  lassign [grid $bank] slews loads
  set res [result $bank $corner $info $meas $slews $loads]
  dict set res hinted [expr {[dict size $hints] > 0}]
  return $res
}

# ---------------------------------------------------------------- Liberty

# _template --  the lu_table_template of a delay table shape (as char.tcl
#   merge writes the library's).
proc ::icary::banklib::_template {n1 n2} {
  set i "  "
  set ix1 [::icary::char::_q [join [::icary::char::_seq $n1] {, }]]
  set ix2 [::icary::char::_q [join [::icary::char::_seq $n2] {, }]]
  set t "${i}lu_table_template ([::icary::char::_q [::icary::char::_tmpl delay $n1 $n2]]) \{\n"
  append t "$i  variable_1 : input_net_transition;\n"
  append t "$i  variable_2 : total_output_net_capacitance;\n"
  append t "$i  index_1 ($ix1);\n$i  index_2 ($ix2);\n$i\}\n"
  return $t
}

# header --  the file's head comment: what each number is and how it was
#   made, from the settings it was made with.
proc ::icary::banklib::header {res info} {
  variable lib
  set bank [dict get $res bank]
  set corner [dict get $res corner]
  set c [::icary::char::corner $corner]
  set sq [::icary::char::config seq]
  lassign [dict get $sq point] ps pl
  lassign [dict get $sq bracket] blo bhi
  set th [::icary::char::config thresholds]
  set d [::icary::bank::get $bank]
  set n [llength [dict get $res arcs]]
  set steps [lmap s [dict keys [dict get $d steps]] {string map [list ${lib}__ ""] $s}]
  set N {::icary::char::_n}
  set t "/* ${bank}__$corner -- the nine-step canary bank $bank as one cell (issue 23),\n"
  append t "   for placing it in a routed block; not in the library's Liberty (the bank is a LEF CLASS BLOCK).\n"
  append t "   Written by tcl/icary/banklib.tcl (make bank-lib) from bank/banks.tcl (state [dict get $d state], steps 1..9:\n"
  append t "   [join $steps {, }]; core [dict get $d core]), the bank's LEF\n"
  append t "   (area = SIZE [$N [dict get $res width]] x [$N [dict get $res height]] um; the pins and their directions), the core's definition (the ff\n"
  append t "   group, pg pins, pin attributes and related power pins, as the library's [dict get $d core]; each Qk\n"
  append t "   stores the bank's D) and one ngspice run on the bank's C-only Magic extraction ([dict get $res bank].c.spice of\n"
  append t "   the bank's GDS, mk/bank.mk: each capacitance once, no resistance); models: the MOSFET models of sky130A\n"
  append t "   combined sky130.lib.spice, section [dict get $c section], [$N [dict get $c temp]] C, KAPWR = VPWR = [$N [dict get $c vdd]] V, VGND 0 V; inputs ideal ramps\n"
  append t "   (slews [$N [dict get $th slew_lower]]-[$N [dict get $th slew_upper]] %, full swing in slew / [$N [expr {([dict get $th slew_upper] - [dict get $th slew_lower]) / 100.0}]]), every Q loaded alike, all nine simulated together.\n"
  append t "   The deck is the library's characteriser's (tcl/icary/char.tcl: seq deck head, _ffrun, _caprun, _bisect)\n"
  append t "   written once per Q; reduced by its seqreduce (settling and sign checks) Q by Q.\n"
  append t "   CLK->Q1..Q$n (rising_edge): per (CLK slew, Q load) of index_1 x index_2 (char/config.tcl bank: points of\n"
  append t "   [dict get $d core]'s grid) one transient: D rises, CLK rises (cell_rise, rise_transition), CLK\n"
  append t "   falls, D falls, CLK rises (cell_fall, fall_transition); delays CLK [$N [dict get $th delay]] % to Q [$N [dict get $th delay]] %, transitions\n"
  append t "   [$N [dict get $th slew_lower]]-[$N [dict get $th slew_upper]] %.  Input capacitance: charge into the pin over one full edge / VDD, each input toggled\n"
  append t "   alone from rest (CLK 0, D 0, SLEEP_B 1) and back at [$N $ps] ns slew, Q loads [$N [expr {$pl * 1000}]] fF; rise and fall, capacitance their mean.\n"
  append t "   D setup / hold to CLK rising: bisection ([dict get $sq steps] halvings of \[[$N $blo], [$N $bhi]\] ns, edges at [$N $ps] ns slew, Q loads [$N [expr {$pl * 1000}]] fF) on the\n"
  append t "   whole bank; a point passes when ALL nine Q cross [$N [dict get $th delay]] % VDD within [$N [expr {100 * (1 + [dict get $sq pushout])}]] % of their own reference CLK->Q delay\n"
  append t "   (a run at that slew and load) and end within [$N [expr {100 * [dict get $sq rail]}]] % of their rail; the smallest passing value is given (the\n"
  append t "   least that all nine canaries capture with: the largest of their own figures, to one step).  As in the\n"
  append t "   library, each search first runs the two points its bisection ends on for the committed file's answer\n"
  append t "   and skips its loop when they pass and fail; the answer is the bisection's either way.\n"
  append t "   Nothing is bounded rather than simulated: max_transition ([$N [lindex [dict get $res slews] end]] ns) is the tables' last simulated slew, and each Q's\n"
  append t "   max_capacitance the load where its transition reaches it (linear between the two simulated loads, the last [$N [lindex [dict get $res loads] end]] pF at most).\n"
  append t "   Nothing is claimed beyond them.  Not given: internal power, leakage and minimum pulse widths (not\n"
  append t "   characterised; the library's [dict get $d core] has them for one flip-flop). */\n"
  return $t
}

# fragment --  the bank's cell group (char.tcl's fragment layout: area,
#   footprint, dont_use, the core's liberty attributes, ff, pg pins, pins
#   with capacitance, attributes, related pins, setup / hold on D and
#   CLK->Qk tables).
proc ::icary::banklib::fragment {res info} {
  variable lib
  set bank [dict get $res bank]
  set ci [dict get $info coreinfo]
  set la [dict get $ci liberty]
  set q ::icary::char::_q
  set N ::icary::char::_n
  set i "  "
  set t "$i/* [dict get $info name]: nine-step canary bank, state [dict get $info state]; [format %.3f [dict get $res width]] x [format %.3f [dict get $res height]] um */\n"
  append t "${i}cell ([$q $bank]) \{\n"
  set j "$i  "
  append t "${j}area : [$N [expr {round([dict get $res area] * 1e4) / 1e4}]];\n"
  append t "${j}cell_footprint : [$q $bank];\n"
  append t "${j}dont_use : true;\n"
  if {[dict exists $la retention_cell]} { append t "${j}retention_cell : [$q [dict get $la retention_cell]];\n" }
  set ff [dict get $ci ff]
  append t "${j}ff ([$q [lindex $ff 0]], [$q [lindex $ff 1]]) \{\n"
  foreach {fk fv} [lrange $ff 2 end] { append t "$j  $fk : [$q $fv];\n" }
  append t "$j\}\n"
  dict for {pg type} [dict get $info power] {
    append t "${j}pg_pin ([$q $pg]) \{\n$j  voltage_name : [$q $pg];\n$j  pg_type : $type;\n$j\}\n"
  }
  set outs [outputs $info]
  set order [concat [::icary::char::_inputs [_info $info]] $outs]
  foreach p $order {
    set a [dict get $info pins $p]
    set cp [dict get $a core]
    set ca [dict get $ci pins $cp]
    set k "$j  "
    append t "${j}pin ([$q $p]) \{\n"
    set dir [dict get $a direction]
    append t "${k}direction : $dir;\n"
    if {$dir eq "input"} {
      set c [dict get $res pins $p]
      append t "${k}capacitance : [$N [dict get $c cap]];\n"
      append t "${k}rise_capacitance : [$N [dict get $c rise_cap]];\n"
      append t "${k}fall_capacitance : [$N [dict get $c fall_cap]];\n"
      append t "${k}max_transition : [$N [lindex [dict get $res slews] end]];\n"
      if {[dict exists $ca clock] && [dict get $ca clock]} { append t "${k}clock : true;\n" }
    } else {
      set fn [dict get $ca function]
      append t "${k}function : [$q ($fn)];\n"
      append t "${k}power_down_function : \"(![dict get $ci supply]+VGND)\";\n"
      # where the output stops, as the library's cells (tcl/icary/libtable.tcl)
      set tabs {}
      foreach arc [dict get $res arcs] {
        if {[dict get $arc to] ne $p} continue
        lappend tabs [dict create related [dict get $arc from] index_1 [dict get $arc index_1] index_2 [dict get $arc index_2] \
            rise [dict get $arc tables rise_transition] fall [dict get $arc tables fall_transition]]
      }
      append t "${k}max_capacitance : [$N [::icary::libtable::maxcap $tabs [lindex [dict get $res slews] end] "$bank pin $p"]];\n"
    }
    append t "${k}related_power_pin : [$q [::icary::char::relpower $ci $cp]];\n"
    append t "${k}related_ground_pin : \"VGND\";\n"
    if {[dict exists $ca always_on] && [dict get $ca always_on]} { append t "${k}always_on : true;\n" }
    if {[dict exists $ca retention] && [dict get $ca retention]} { append t "${k}retention_pin (save_restore, \"1\");\n" }
    if {$dir eq "input"} { append t [::icary::char::_seqconstraints $k $p $res] }
    foreach arc [dict get $res arcs] {
      if {[dict get $arc to] ne $p} continue
      set i1 [dict get $arc index_1]
      set i2 [dict get $arc index_2]
      append t "${k}timing () \{\n"
      append t "$k  related_pin : [$q [dict get $arc from]];\n"
      append t "$k  timing_sense : [dict get $arc sense];\n"
      append t "$k  timing_type : [dict get $arc type];\n"
      foreach tab {cell_rise cell_fall rise_transition fall_transition} {
        append t [::icary::char::_table "$k  " $tab [::icary::char::_tmpl delay [llength $i1] [llength $i2]] $i1 $i2 [dict get $arc tables $tab]]
      }
      append t "$k\}\n"
    }
    append t "$j\}\n"
  }
  append t "$i\}\n"
  return $t
}

# liberty --  the whole file: char.tcl's library header of the corner
#   (merge: units, thresholds, nom_*, operating_conditions, voltage_map,
#   the library's templates) named ${bank}__$corner, the head comment of
#   this file, the bank's table template and cell.
proc ::icary::banklib::liberty {res info} {
  variable lib
  set bank [dict get $res bank]
  set corner [dict get $res corner]
  set tmpl [_template [llength [dict get $res slews]] [llength [dict get $res loads]]]
  set t [::icary::char::merge $corner [list $tmpl [fragment $res $info]]]
  set old "library (\"${lib}__$corner\") \{\n"
  set a [string first "*/\n$old" $t]
  if {![string match "/\\**" $t] || $a < 0 || [string first $old $t [expr {$a + 3 + [string length $old]}]] >= 0} {
    ::icary::fail [list BANKLIB HEADER $bank] "banklib: $bank: char.tcl merge no longer starts with one comment and library (\"${lib}__$corner\"); see tcl/icary/banklib.tcl"
  }
  set body [string range $t [expr {$a + 3 + [string length $old]}] end]
  return "[header $res $info]library (\"${bank}__$corner\") \{\n$body"
}

# ---------------------------------------------------------------- checks

# compare --  committed text against regenerated text: structure exact,
#   numbers within char/config.tcl compare_tolerance (the library's own
#   committed == regenerated check, ::icary::char::compare).
proc ::icary::banklib::compare {a b} {
  return [::icary::char::compare $a $b [::icary::char::config compare_tolerance]]
}

# sta --  OpenSTA reads a bank Liberty: read_liberty, get_lib_cells,
#   report_lib_cell of the bank.  Result {rc cells errors warnings report}:
#   cells = lib cells listed, report = 1 if report_lib_cell named the cell.
#   A missing sta or an output without the script's marker lines is an
#   error (the check cannot run).
proc ::icary::banklib::sta {lib bank workdir} {
  set lib [file normalize $lib]
  file mkdir $workdir
  set script [file join [file normalize $workdir] [file tail $lib].sta.tcl]
  ::icary::writefile $script [string map [list @LIB@ $lib @CELL@ $bank] {
read_liberty @LIB@
set n 0
foreach c [get_lib_cells */*] { incr n }
puts "STACELLS $n"
foreach l [get_libs *] { report_lib_cell [get_name $l]/@CELL@ }
puts "STADONE"
}]
  set r [::icary::tools::_run banklib::sta [list sta -no_init -exit $script] $script.log]
  set d [::icary::char::_msgs $r {^STACELLS (\d+)}]
  set out [dict get $r out]
  # (a file OpenSTA refuses: a non-zero exit with its error lines)
  set refused [expr {[dict get $r rc] && [llength [dict get $d errors]]}]
  if {!$refused && (![regexp -line {^STACELLS \d+$} $out] || ![regexp -line {^STADONE$} $out])} {
    ::icary::fail [list BANKLIB STA $lib] "banklib: OpenSTA's output on $lib has no STACELLS / STADONE line (exit [dict get $r rc]): the check cannot run\n[::icary::tools::_tail $out]"
  }
  dict set d report [regexp -line "^Cell $bank\$" $out]
  return $d
}

# yosys --  yosys read_liberty -lib of a bank Liberty: {rc cells errors
#   warnings}; output without "Imported N cell types" (and yosys exiting
#   0) is an error (the check cannot run).
proc ::icary::banklib::yosys {lib workdir} {
  set d [::icary::char::yosys_check $lib $workdir]
  set log [file join [file normalize $workdir] [file tail [file normalize $lib]].yosys.log]
  if {![dict get $d rc] && ![regexp {Imported \d+ cell types} [::icary::readfile $log]]} {
    ::icary::fail [list BANKLIB YOSYS $lib] "banklib: yosys' output on $lib has no \"Imported N cell types\" line: the check cannot run"
  }
  return $d
}

# check --  one committed file against its regeneration: both readable,
#   compare (structure, numbers), OpenSTA and yosys on the committed file
#   with no error and no warning, one cell, report_lib_cell naming it.
#   Result {ok 0|1 why {reasons, each naming the file} sta .. yosys .. cmp ..}.
proc ::icary::banklib::check {committed regen bank workdir} {
  set why {}
  foreach {f what} [list $committed committed $regen regenerated] {
    if {![file readable $f]} { lappend why "$f: the $what file is missing" }
  }
  if {[llength $why]} { return [dict create ok 0 why $why sta {} yosys {} cmp {}] }
  set cmp [compare [::icary::readfile $committed] [::icary::readfile $regen]]
  if {![dict get $cmp same]} { lappend why "$committed: differs from its regeneration $regen: [dict get $cmp why]" }
  set s [sta $committed $bank $workdir]
  if {[dict get $s rc] || [llength [dict get $s errors]] || [llength [dict get $s warnings]] || [dict get $s cells] != 1 || ![dict get $s report]} {
    lappend why "$committed: OpenSTA exit [dict get $s rc], [llength [dict get $s errors]] errors, [llength [dict get $s warnings]] warnings, [dict get $s cells] cells (1 expected), report_lib_cell [expr {[dict get $s report] ? "named" : "did not name"} ] $bank[join [lmap w [concat [dict get $s errors] [dict get $s warnings]] {string cat "; " $w}] {}]"
  }
  set y [yosys $committed $workdir]
  if {[dict get $y rc] || [llength [dict get $y errors]] || [llength [dict get $y warnings]] || [dict get $y cells] != 1} {
    lappend why "$committed: yosys exit [dict get $y rc], [llength [dict get $y errors]] errors, [llength [dict get $y warnings]] warnings, [dict get $y cells] cells (1 expected)[join [lmap w [concat [dict get $y errors] [dict get $y warnings]] {string cat "; " $w}] {}]"
  }
  return [dict create ok [expr {![llength $why]}] why $why sta $s yosys $y cmp $cmp]
}

# halve --  a damaged copy: the first value of the first cell_rise table
#   halved (an error if the text has none).
proc ::icary::banklib::halve {text} {
  set a [string first "cell_rise (" $text]
  set b [expr {$a < 0 ? -1 : [string first "values (\"" $text $a]}]
  if {$b < 0 || ![regexp -start [expr {$b + 9}] -indices {\A[-0-9.eE+]+} $text m]} {
    ::icary::fail {BANKLIB MUTANT halve} "banklib::halve: the text has no cell_rise table values"
  }
  lassign $m x y
  return [string replace $text $x $y [::icary::char::_n [expr {[string range $text $x $y] / 2.0}]]]
}

# droppin --  a damaged copy: the group pin ("PIN") removed, brace matched
#   (an error if the text has none).
proc ::icary::banklib::droppin {text pin} {
  set a [string first "pin (\"$pin\") \{" $text]
  if {$a < 0} { ::icary::fail [list BANKLIB MUTANT droppin $pin] "banklib::droppin: the text has no pin (\"$pin\")" }
  set i [expr {[string first "\{" $text $a] + 1}]
  set depth 1
  while {$depth > 0} {
    set o [string first "\{" $text $i]
    set c [string first "\}" $text $i]
    if {$c < 0} { ::icary::fail [list BANKLIB MUTANT droppin $pin] "banklib::droppin: pin (\"$pin\") is not closed" }
    if {$o >= 0 && $o < $c} { incr depth; set i [expr {$o + 1}] } else { incr depth -1; set i [expr {$c + 1}] }
  }
  set ls [string last "\n" $text $a]
  if {[string index $text $i] eq "\n"} { incr i }
  return [string replace $text [expr {$ls + 1}] [expr {$i - 1}] ""]
}

# libcheck --  each committed bank Liberty against its regeneration
# (::icary::banklib::check: structure exact, numbers within char/config.tcl
# compare_tolerance; OpenSTA and yosys read it, no error, no warning, one
# cell); then damaged copies of the first committed file, each of which
# must be caught: a delay halved and a pin removed (the comparison), a
# closing brace removed (OpenSTA and yosys).  The report starts "verdict
# pass|FAIL"; each failure names its file.  Result {ok text}; the work
# files (OpenSTA scripts, logs, damaged copies) go to banklib/ beside
# REPORT.  A spec not COMMITTED:REGENERATED, a file not named
# <bank>__<corner>.lib, or a tool that cannot run is an error.
proc ::icary::banklib::libcheck {report specs} {
  set dir [file join [file dirname [file normalize $report]] banklib]
  file mkdir $dir
  set ok 1
  set t ""
  set first ""
  foreach spec $specs {
    lassign [split $spec :] committed regen
    if {$committed eq "" || $regen eq ""} { ::icary::fail [list BANKLIB LIBCHECK $spec] "banklib::libcheck: \"$spec\" is not COMMITTED:REGENERATED" }
    set name [file rootname [file tail $committed]]
    set x [string last __ $name]
    set bank [string range $name 0 [expr {$x - 1}]]
    set corner [string range $name [expr {$x + 2}] end]
    if {$x < 0 || [file extension $committed] ne ".lib" || [catch {::icary::bank::get $bank; ::icary::char::corner $corner}]} {
      ::icary::fail [list BANKLIB LIBCHECK $committed] "banklib::libcheck: $committed is not named <bank>__<corner>.lib with a bank of bank/banks.tcl and a corner of char/config.tcl"
    }
    set r [check $committed $regen $bank $dir]
    append t "file [file tail $committed] [expr {[dict get $r ok] ? "pass" : "FAIL"}]"
    if {[dict size [dict get $r sta]]} {
      set s [dict get $r sta]; set y [dict get $r yosys]
      append t " sta errors [llength [dict get $s errors]] warnings [llength [dict get $s warnings]] cells [dict get $s cells] report_lib_cell [dict get $s report]"
      append t " yosys errors [llength [dict get $y errors]] warnings [llength [dict get $y warnings]] cells [dict get $y cells]"
      append t " equal [dict get $r cmp same] ([dict get $r cmp why])"
    }
    append t "\n"
    foreach w [dict get $r why] { append t "  FAIL $w\n" }
    if {![dict get $r ok]} { set ok 0 }
    if {$first eq "" && [file readable $committed]} { set first [list $committed $regen $bank] }
  }
  # damaged copies of the first committed file
  if {$first eq ""} {
    append t "mutants: no committed file to damage\n"
    set ok 0
  } else {
    lassign $first committed regen bank
    set text [::icary::readfile $committed]
    set rtext [::icary::readfile $regen]
    set muts [list halved [halve $text] nopin [droppin $text D]]
    foreach {name m} $muts {
      set c [compare $m $rtext]
      set caught [expr {$m ne $text && ![dict get $c same]}]
      append t "mutant $name [file tail $committed] compare_caught $caught ([dict get $c why])\n"
      if {!$caught} { set ok 0 }
    }
    set k [string last "\}" [string trimright $text]]
    set bf [file join $dir syntax_[file tail $committed]]
    ::icary::writefile $bf [string replace $text $k $k ""]
    set s [sta $bf $bank $dir]
    set y [::icary::char::yosys_check $bf $dir]
    set c1 [expr {[dict get $s rc] != 0 || [llength [dict get $s errors]] > 0}]
    set c2 [expr {[dict get $y rc] != 0 || [llength [dict get $y errors]] > 0}]
    append t "mutant syntax [file tail $committed] sta_caught $c1 yosys_caught $c2\n"
    if {!$c1 || !$c2} { set ok 0 }
  }
  set head "verdict [expr {$ok ? "pass" : "FAIL"}]\ntolerance [::icary::char::config compare_tolerance]\nfiles [llength $specs]\n"
  return [list $ok $head$t]
}
