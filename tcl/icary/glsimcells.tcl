# glsimcells.tcl -- the cells' logic for the gate-level simulation
# (glsim.tcl, which sources this file): the Liberty function translator,
# the logic view of Liberty cells (also read by the standby tables,
# leak.tcl) and the behavioural Verilog module of each cell.  Split from
# glsim.tcl by concern (the netlist, testbench and run stay there).

# ================================================================ translator

# ::icary::glsim::translate --
#   A Liberty boolean function (the text of a pin's `function : "..."`) as a
#   fully parenthesised Verilog expression.  Liberty operators, highest
#   precedence first: ' (postfix) and ! (prefix) not; ^ xor; & * and space
#   (juxtaposition) and; | + or; constants 0 and 1; parentheses.  Liberty's
#   xor binds tighter than its and (Verilog's the other way round), so every
#   operation is parenthesised in the output.
# Arguments:
#   func     the function string (without its quotes)
#   allowed  optional: the variable names allowed (the cell's input pins);
#            a name outside the list is an error.  Empty: any name.
#   who      optional: what the function belongs to, for the messages
# Results: the Verilog expression (~ & | ^, 1'b0 1'b1)
# Errors: empty function, a character that is not part of the syntax, a
#   constant other than 0 or 1, unbalanced parentheses, a missing operand,
#   an unknown variable; each message quotes the function and the position.
proc ::icary::glsim::translate {func {allowed {}} {who ""}} {
  variable T
  set what [expr {$who eq "" ? "Liberty function" : "Liberty function of $who"}]
  if {[string trim $func] eq ""} {
    ::icary::fail {GLSIM FUNCTION EMPTY} "glsim: $what is empty; expected an expression of the input pins"
  }
  set toks {}
  foreach m [regexp -all -inline -indices {\s+|[A-Za-z_][A-Za-z0-9_]*(?:\[[0-9]+\])?|[0-9]+|[!'&*|+^()]|.} $func] {
    lassign $m a b
    set t [string range $func $a $b]
    if {[string is space $t]} continue
    if {[regexp {^[0-9]+$} $t]} {
      if {$t ni {0 1}} {
        ::icary::fail [list GLSIM FUNCTION CONST] "glsim: $what \"$func\": constant \"$t\" at character [expr {$a + 1}]; allowed constants 0 and 1"
      }
      lappend toks [list const $t $a]
    } elseif {[regexp {^[A-Za-z_]} $t]} {
      if {[llength $allowed] && $t ni $allowed} {
        ::icary::fail [list GLSIM FUNCTION VARIABLE $t] "glsim: $what \"$func\": \"$t\" is not an input pin; allowed: [join $allowed {, }]"
      }
      lappend toks [list id $t $a]
    } elseif {[string first $t "!'&*|+^()"] >= 0} {
      lappend toks [list op $t $a]
    } else {
      ::icary::fail [list GLSIM FUNCTION CHAR] "glsim: $what \"$func\": character \"$t\" at [expr {$a + 1}] is not part of a Liberty function; allowed: pin names, 0 1 ( ) ! ' ^ & * | + and space (and)"
    }
  }
  set T [dict create toks $toks i 0 func $func what $what]
  set ast [_or]
  if {[dict get $T i] < [llength $toks]} {
    lassign [lindex $toks [dict get $T i]] k t a
    set why [expr {$t eq ")" ? "a \")\" without its \"(\"" : "unexpected \"$t\""}]
    ::icary::fail {GLSIM FUNCTION SYNTAX} "glsim: $what \"$func\": $why at character [expr {$a + 1}]"
  }
  return [_emit $ast]
}

proc ::icary::glsim::_peek {} {
  variable T
  set i [dict get $T i]
  set toks [dict get $T toks]
  if {$i >= [llength $toks]} { return {end {} -1} }
  return [lindex $toks $i]
}
proc ::icary::glsim::_next {} {
  variable T
  set t [_peek]
  dict incr T i
  return $t
}
proc ::icary::glsim::_syntax {why} {
  variable T
  lassign [_peek] k t a
  set at [expr {$k eq "end" ? "at the end" : "at character [expr {$a + 1}] (\"$t\")"}]
  ::icary::fail {GLSIM FUNCTION SYNTAX} "glsim: [dict get $T what] \"[dict get $T func]\": $why $at"
}
# or := and ( (| +) and )*
proc ::icary::glsim::_or {} {
  set terms [list [_and]]
  while {[lrange [_peek] 0 1] in {{op |} {op +}}} { _next; lappend terms [_and] }
  return [expr {[llength $terms] == 1 ? [lindex $terms 0] : [list or {*}$terms]}]
}
# and := xor ( (& * | juxtaposition) xor )*
proc ::icary::glsim::_and {} {
  set terms [list [_xor]]
  while 1 {
    lassign [_peek] k t
    if {$k eq "op" && $t in {& *}} {
      _next
    } elseif {!($k in {id const} || ($k eq "op" && $t in {( !}))} {
      break
    }
    lappend terms [_xor]
  }
  return [expr {[llength $terms] == 1 ? [lindex $terms 0] : [list and {*}$terms]}]
}
# xor := unary ( ^ unary )*
proc ::icary::glsim::_xor {} {
  set terms [list [_unary]]
  while {[lrange [_peek] 0 1] eq {op ^}} { _next; lappend terms [_unary] }
  return [expr {[llength $terms] == 1 ? [lindex $terms 0] : [list xor {*}$terms]}]
}
# unary := ! unary | primary '*
proc ::icary::glsim::_unary {} {
  if {[lrange [_peek] 0 1] eq {op !}} { _next; return [list not [_unary]] }
  set p [_primary]
  while {[lrange [_peek] 0 1] eq {op '}} { _next; set p [list not $p] }
  return $p
}
proc ::icary::glsim::_primary {} {
  lassign [_peek] k t
  switch -- $k {
    id    { _next; return [list var $t] }
    const { _next; return [list const $t] }
    op {
      if {$t eq "("} {
        _next
        set e [_or]
        if {[lrange [_peek] 0 1] ne {op )}} { _syntax "a \"(\" is not closed" }
        _next
        return $e
      }
    }
  }
  _syntax "an operand (pin, 0, 1, \"(\" or \"!\") is missing"
}
proc ::icary::glsim::_emit {n} {
  switch -- [lindex $n 0] {
    var   { return [lindex $n 1] }
    const { return "1'b[lindex $n 1]" }
    not {
      set a [lindex $n 1]
      set s [_emit $a]
      # and/or/xor come parenthesised; a double negation is kept apart
      return [expr {[lindex $a 0] eq "not" ? "~($s)" : "~$s"}]
    }
    and - or - xor {
      set op [dict get {and & or | xor ^} [lindex $n 0]]
      return "([join [lmap a [lrange $n 1 end] {_emit $a}] " $op "])"
    }
  }
}

# ================================================================ Liberty

# ::icary::glsim::libcells --
#   The logic view of cells of a Liberty file: for each cell found, a dict
#     pins  {pin {direction d function f three_state t} ...} (pin groups, in order)
#     seq   the sequential groups it has (ff, latch, ff_bank, latch_bank,
#           statetable), each as "group(args)"
#     bus   the bus/bundle groups (not modelled)
#   Cells not in the file are left out of the result.  Test cells (scan
#   views, test_cell groups) and timing groups are skipped.  The parsed
#   cells are kept per file for the process (the kit's file is 72 MB).
# Arguments: libfile  Liberty file; cells  cell names
# Errors: the file is unreadable; a cell's group is not closed.
proc ::icary::glsim::libcells {libfile cells} {
  variable cache
  set who "glsim: Liberty [file tail $libfile]"
  if {![file isfile $libfile] || ![file readable $libfile]} {
    ::icary::fail [list GLSIM LIBERTY $libfile] "glsim: Liberty file $libfile is missing or unreadable"
  }
  set key [file normalize $libfile]
  set stamp [list [file mtime $key] [file size $key]]
  if {![info exists cache($key)] || [dict get $cache($key) stamp] ne $stamp} {
    set cache($key) [dict create stamp $stamp cells {} missing {}]
  }
  set todo {}
  foreach c $cells {
    if {![dict exists $cache($key) cells $c] && $c ni [dict get $cache($key) missing]} { lappend todo $c }
  }
  if {[llength $todo]} {
    set text [::icary::readfile $key]
    foreach c $todo {
      set body [_libcellbody $text $c $who]
      if {$body eq ""} {
        dict lappend cache($key) missing $c
      } else {
        dict set cache($key) cells $c [_libcellinfo $body]
      }
    }
    unset text
  }
  set out [dict create]
  foreach c $cells {
    if {[dict exists $cache($key) cells $c]} { dict set out $c [dict get $cache($key) cells $c] }
  }
  return $out
}

# the text between the braces of `cell (name) { ... }`, "" if absent
proc ::icary::glsim::_libcellbody {text cell who} {
  set n [string length $cell]
  set p 0
  while {[set p [string first $cell $text $p]] >= 0} {
    set a [expr {max(0, $p - 24)}]
    set q [expr {$p + $n}]
    set win [string range $text $a [expr {$q + 24}]]
    if {[regexp -indices [format {\ycell\s*\(\s*"?%s"?\s*\)\s*\{} [_requote $cell]] $win m] \
          && [lindex $m 0] + $a <= $p && [lindex $m 1] + $a >= $q} {
      set open [expr {[lindex $m 1] + $a}]
      set depth 1
      set i [expr {$open + 1}]
      while {$depth > 0} {
        set o [string first "\{" $text $i]
        set c [string first "\}" $text $i]
        if {$c < 0} {
          ::icary::fail [list GLSIM LIBERTY CELL $cell] "$who: the group of cell $cell is not closed"
        }
        if {$o >= 0 && $o < $c} {
          incr depth
          set i [expr {$o + 1}]
        } else {
          incr depth -1
          set i [expr {$c + 1}]
        }
      }
      return [string range $text [expr {$open + 1}] [expr {$i - 2}]]
    }
    set p $q
  }
  return ""
}
proc ::icary::glsim::_requote {s} { regsub -all {[][\\.*+?(){}^$|]} $s {\\&} }

# the simple attributes and the child groups at the top level of a group body:
# {attrs {name value ...} groups {{type args body} ...}}
proc ::icary::glsim::_groups {body} {
  set attrs [dict create]
  set groups {}
  set depth 0
  set seg 0
  set start 0
  set head ""
  foreach m [regexp -all -inline -indices {[{}]} $body] {
    set i [lindex $m 0]
    if {[string index $body $i] eq "\{"} {
      if {$depth == 0} {
        set pre [string range $body $seg [expr {$i - 1}]]
        # the group header is the last statement before the brace
        set cut [expr {max([string last ";" $pre], [string last "\}" $pre])}]
        _attrs [string range $pre 0 $cut] attrs
        set head [string trim [string range $pre [expr {$cut + 1}] end]]
        set start [expr {$i + 1}]
      }
      incr depth
    } else {
      incr depth -1
      if {$depth == 0} {
        set type ""; set args ""
        regexp {([A-Za-z_][A-Za-z0-9_]*)\s*\(([^()]*)\)\s*$} $head -> type args
        lappend groups [list $type [string trim $args] [string range $body $start [expr {$i - 1}]]]
        set seg [expr {$i + 1}]
      }
    }
  }
  _attrs [string range $body $seg end] attrs
  return [dict create attrs $attrs groups $groups]
}
proc ::icary::glsim::_attrs {text var} {
  upvar 1 $var attrs
  set text [_nocomment [string map [list "\\\n" " " "\\\r\n" " "] $text]]
  foreach {- k v} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*)\s*:\s*("[^"]*"|[^;"\n]*?)\s*;} $text] {
    dict set attrs $k [string trim $v "\""]
  }
}
proc ::icary::glsim::_libcellinfo {body} {
  variable seqgroups
  set g [_groups $body]
  set pins [dict create]
  set seq {}
  set bus {}
  foreach grp [dict get $g groups] {
    lassign $grp type args gbody
    set name [string trim $args " \""]
    switch -- $type {
      pin {
        set a [dict get [_groups $gbody] attrs]
        set d [dict create direction "" function "" three_state ""]
        foreach k {direction function three_state state_function internal_node} {
          if {[dict exists $a $k]} { dict set d $k [dict get $a $k] }
        }
        foreach p [split $name ,] { dict set pins [string trim $p " \""] $d }
      }
      bus - bundle { lappend bus "$type\($name\)" }
      default {
        if {$type in $seqgroups} { lappend seq "$type\($args\)" }
      }
    }
  }
  return [dict create pins $pins seq $seq bus $bus]
}

# ================================================================ models

# ::icary::glsim::model --
#   The behavioural Verilog module of one cell from its Liberty view
#   (libcells): `assign` per output pin from its function (translate), a
#   high-impedance output while its three_state condition holds; a cell
#   without output pins is an empty module with its input pins.
# Arguments:
#   cell  cell name; info  its libcells dict
#   used  optional: the pins the netlist connects (each must be a pin)
# Results: the module text
# Errors: a sequential cell, a bus pin, an internal or inout pin, an output
#   without a function, a function of anything but the input pins, a pin
#   the netlist uses that the cell does not have.
proc ::icary::glsim::model {cell info {used {}}} {
  set pins [dict get $info pins]
  if {[llength [dict get $info seq]]} {
    ::icary::fail [list GLSIM CELL SEQUENTIAL $cell] "glsim: cell $cell is sequential ([join [dict get $info seq] {, }]); only combinational kit cells are modelled (the flow replaces kit flip-flops with ours)"
  }
  if {[llength [dict get $info bus]]} {
    ::icary::fail [list GLSIM CELL BUS $cell] "glsim: cell $cell has bus pins ([join [dict get $info bus] {, }]); only single-bit pins are modelled"
  }
  set ins {}
  set outs {}
  dict for {p d} $pins {
    switch -- [dict get $d direction] {
      input  { lappend ins $p }
      output { lappend outs $p }
      default {
        ::icary::fail [list GLSIM CELL PIN $cell $p] "glsim: cell $cell pin $p has direction \"[dict get $d direction]\"; allowed input or output (a cell with internal or inout pins is not a plain function)"
      }
    }
  }
  foreach p $used {
    if {$p ni $ins && $p ni $outs} {
      ::icary::fail [list GLSIM CELL NOPIN $cell $p] "glsim: the netlist connects pin $p of $cell, which has no such pin; its pins: [join [concat $outs $ins] {, }]"
    }
  }
  set body ""
  foreach p $outs {
    set f [dict get $pins $p function]
    if {[string trim $f] eq ""} {
      ::icary::fail [list GLSIM CELL NOFUNCTION $cell $p] "glsim: cell $cell output $p has no function in the Liberty file (a state or clock-gating output?); only outputs with a function are modelled"
    }
    set e [translate $f $ins "$cell pin $p"]
    set ts [dict get $pins $p three_state]
    if {[string trim $ts] ne ""} {
      set e "[translate $ts $ins "$cell pin $p (three_state)"] ? 1'bz : $e"
    }
    append body "  assign $p = $e;\n"
  }
  set ports [concat $outs $ins]
  set t "module $cell ([join $ports {, }]);\n"
  foreach p $outs { append t "  output $p;\n" }
  foreach p $ins { append t "  input $p;\n" }
  append t $body "endmodule\n"
  return $t
}

# the modules defined in our own functional models (cells/<family>/*.functional.v): {module {file f ports {..}} ...}
# (the cells' under dir, the canary banks' in bank/ beside it)
proc ::icary::glsim::_ourmodels {dir} {
  set res [dict create]
  set files [concat [glob -nocomplain -directory $dir */*.functional.v] \
      [glob -nocomplain -directory [file join [file dirname $dir] bank] *.functional.v]]
  foreach f [lsort $files] {
    if {[string match *.pp.v $f]} continue
    set text [regsub -all -line {//.*$} [_nocomment [::icary::readfile $f]] " "]
    foreach {- m plist} [regexp -all -inline {\ymodule\s+([A-Za-z_][A-Za-z0-9_$]*)\s*\(([^)]*)\)} $text] {
      set ports {}
      foreach p [split $plist ,] {
        set p [lindex [regexp -all -inline {[A-Za-z_][A-Za-z0-9_$]*} $p] end]
        if {$p ne ""} { lappend ports $p }
      }
      dict set res $m [dict create file $f ports $ports]
    }
  }
  return $res
}

# ::icary::glsim::cellmodels --
#   The models of the cells a netlist instantiates (the `cells` dict of
#   ::icary::glsim::netlist: cell -> {pins {..} count n positional 0|1}).
#   A cell is taken from, in order: our own functional models (cells/<family>/*.functional.v) (opts
#   cellsdir), then each Liberty file of opts libs (kit first, then ours),
#   else, if the netlist connects none of its pins, an empty module.
# Options (dict): libs {liberty files}, cellsdir dir
# Results: dict text (the generated modules), files (our model files to
#   read), kit (cells modelled from a Liberty file), ours (cells from our
#   models), empty (cells given an empty module)
# Errors: a cell connected by position; a cell found nowhere; the errors
#   of ::icary::glsim::model.
proc ::icary::glsim::cellmodels {cells {opts {}}} {
  variable kitlib
  variable ourlib
  variable cellsdir
  set libs [expr {[dict exists $opts libs] ? [dict get $opts libs] : [list $kitlib $ourlib]}]
  set dir [expr {[dict exists $opts cellsdir] ? [dict get $opts cellsdir] : $cellsdir}]
  set ourm [_ourmodels $dir]
  set files {}
  set ours {}
  set left {}
  foreach c [lsort [dict keys $cells]] {
    set u [dict get $cells $c]
    if {[dict get $u positional]} {
      ::icary::fail [list GLSIM NETLIST POSITIONAL $c] "glsim: the netlist connects cell $c by position; only named connections (.PIN(net)) are allowed"
    }
    if {[dict exists $ourm $c]} {
      set m [dict get $ourm $c]
      foreach p [dict get $u pins] {
        if {$p ni [dict get $m ports]} {
          ::icary::fail [list GLSIM CELL NOPIN $c $p] "glsim: the netlist connects pin $p of $c; its model ([file tail [dict get $m file]]) has pins: [join [dict get $m ports] {, }]"
        }
      }
      if {[dict get $m file] ni $files} { lappend files [dict get $m file] }
      lappend ours $c
    } else {
      lappend left $c
    }
  }
  # a model that instantiates another of our models (a canary bank's nine
  # flip-flops) needs that model's file too
  for {set i 0} {$i < [llength $files]} {incr i} {
    set ft [_nocomment [::icary::readfile [lindex $files $i]]]
    dict for {m md} $ourm {
      if {[dict get $md file] in $files} continue
      if {[regexp "\\m[string map {$ \\$} $m]\\s+\[A-Za-z_\]\\w*\\s*\\(" $ft]} { lappend files [dict get $md file] }
    }
  }
  set text ""
  set kit {}
  foreach lib $libs {
    if {![llength $left]} break
    if {$lib eq ""} {
      ::icary::fail {GLSIM LIBERTY KIT} "glsim: the kit's Liberty file is not known: FLOW_HOME is not set (expected \$FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib) and no libs were given"
    }
    set found [libcells $lib $left]
    set still {}
    foreach c $left {
      if {[dict exists $found $c]} {
        append text "// $c: from the pin functions of [file tail $lib]\n"
        append text "`celldefine\n[model $c [dict get $found $c] [dict get $cells $c pins]]`endcelldefine\n\n"
        lappend kit $c
      } else {
        lappend still $c
      }
    }
    set left $still
  }
  set empty {}
  foreach c $left {
    if {[llength [dict get $cells $c pins]]} {
      ::icary::fail [list GLSIM CELL UNKNOWN $c] "glsim: cell $c (pins [join [dict get $cells $c pins] {, }]) has no model: it is neither in our models ([file join [file tail $dir] */*.functional.v]) nor in [join [lmap l $libs {file tail $l}] { or }]"
    }
    append text "// $c: no Liberty view and no connection (fill, tap): no logic\n`celldefine\nmodule $c ();\nendmodule\n`endcelldefine\n\n"
    lappend empty $c
  }
  if {$text ne ""} { set text "`timescale 1ns / 1ps\n\n$text" }
  return [dict create text $text files $files kit $kit ours $ours empty $empty]
}
