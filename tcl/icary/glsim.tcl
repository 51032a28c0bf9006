# glsim.tcl -- gate-level simulation of a routed netlist against its RTL
# (iverilog/vvp): the check that a design wrapped and routed by make domain
# still computes what its RTL computes.
#
#   ::icary::glsim::translate func ?allowed? ?who?  -> Verilog expression of a Liberty function (glsimcells.tcl)
#   ::icary::glsim::libcells libfile cells          -> {cell {pins .. seq .. bus ..} ...} (Liberty; glsimcells.tcl)
#   ::icary::glsim::model cell info ?used?          -> one behavioural module (Verilog text; glsimcells.tcl)
#   ::icary::glsim::cellmodels cells ?opts?         -> {text .. files .. kit .. ours .. empty ..} (glsimcells.tcl)
#   ::icary::glsim::netlist text ?what?             -> {modules {name {ports .. cells ..}} ...}
#   ::icary::glsim::testbench d                     -> the testbench text
#   ::icary::glsim::run d                           -> {vectors N mismatches M ok 0|1 log path ...}
#
# The kit's cells are modelled from the pin `function` strings of the kit's
# Liberty only (no kit Verilog is read or copied): one `assign` per output
# pin, `three_state` as a high-impedance condition.  A kit cell with a
# flip-flop, latch or state table (the flow replaces kit flip-flops with
# ours), an output without a function or a function naming a pin that is
# not an input is an error naming the cell.  Our cells come from their
# our functional models, cells/<family>/sky130_icary_sc_hsr__<family>.functional.v
# (no power pins), found by module name; a cell of ours without a model
# (none today) is modelled from our Liberty like a kit cell.  A cell the
# netlist instantiates with no connection at all and that no Liberty holds
# (fill, tap) gets an empty module: it cannot change the logic.
#
# The comparison: the RTL top and the netlist top side by side in one
# testbench, the same inputs into both from a fixed seed ($random(seed)),
# every output port compared with !== after each vector (combinational) or
# after each rising clock edge from a given cycle on (sequential: reset
# cycles first).  An output that is x or z in the netlist counts as a
# mismatch even if the RTL's is too: with every input driven, an unknown
# output means the comparison proved nothing.  The netlist's extra inputs
# (sleep, sleep_b, ret_b, mon_clk of make domain's wrapper) are held at the
# values of `hold` (sleep 0: domain on; the monitor's write clock low), and
# its extra outputs named in `unobserved` (the canary banks' thermometer
# outputs of MONITOR=banks: no RTL computes them) are left open.  A run that cannot compare (a missing
# file or tool, a port that differs, a compile error, no RESULT line) is an
# error, never a pass.  The RTL side is the RTL files as written (rtlview
# source) or yosys's elaboration of them (rtlview yosys; see run).

namespace eval ::icary::glsim {
  variable kitlib ""
  if {[info exists ::env(FLOW_HOME)] && $::env(FLOW_HOME) ne ""} {
    set kitlib [file join $::env(FLOW_HOME) platforms sky130hs lib sky130_fd_sc_hs__tt_025C_1v80.lib]
  }
  variable ourlib [file join $::icary::root lib sky130_icary_sc_hsr__tt_025C_1v80.lib]
  variable cellsdir [file join $::icary::root cells]
  # the wrapper's control inputs and the values that keep the domain on
  variable hold {sleep 0 sleep_b 1 ret_b 1 mon_clk 0}
  # parsed Liberty cells per file: cache(file) = {stamp S cells {cell info ...}}
  variable cache
  array set cache {}
  # Liberty groups that make a cell sequential (or not a plain function)
  variable seqgroups {ff latch ff_bank latch_bank statetable}
  # translator state
  variable T
}
# the translator, the Liberty reader and the cell models
source [file join [file dirname [info script]] glsimcells.tcl]

# ================================================================ netlist

# ::icary::glsim::netlist --
#   The modules of a structural Verilog netlist (ORFS's write_verilog: port
#   declarations, wires, assigns, cell instances with named connections).
# Results: dict module -> {ports {{dir name msb lsb} ...} cells {cell
#   {pins {..} count n positional 0|1} ...}}; a scalar port has msb and
#   lsb "".  Names are kept as written (an escaped name keeps its "\").
# Errors: a statement that cannot be read (names the module and the
#   statement); a range that is not two integers; a port without direction.
proc ::icary::glsim::netlist {text {what netlist}} {
  set text [regsub -all -line {//.*$} [_nocomment $text] ""]
  set toks [regexp -all -inline {\\\S+|[A-Za-z_][A-Za-z0-9_$]*|[0-9]*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|[0-9]+|`[A-Za-z_]+|\S} $text]
  set n [llength $toks]
  set mods [dict create]
  set i 0
  while {$i < $n} {
    set t [lindex $toks $i]
    if {[string index $t 0] eq "`"} {
      # a compiler directive: skip its line's arguments we know
      incr i
      if {$t in {`timescale}} { while {$i < $n && [lindex $toks $i] ni {module}} { incr i } }
      if {$t in {`default_nettype `define `ifndef `ifdef `include}} { incr i }
      continue
    }
    if {$t ne "module"} {
      ::icary::fail {GLSIM NETLIST SYNTAX} "glsim: $what: \"$t\" outside a module (token [expr {$i + 1}]); expected module"
    }
    set name [lindex $toks [incr i]]
    incr i
    set ports {}
    set order {}
    set dirs [dict create]
    # the header: (a, b, ...) or ANSI (input [3:0] a, output b)
    if {[lindex $toks $i] eq "#"} {
      ::icary::fail [list GLSIM NETLIST PARAM $name] "glsim: $what: module $name has parameters; a netlist module without parameters is expected"
    }
    if {[lindex $toks $i] eq "("} {
      incr i
      set dir ""; set msb ""; set lsb ""
      while {$i < $n && [lindex $toks $i] ne ")"} {
        set t [lindex $toks $i]
        if {$t in {input output inout}} {
          set dir $t; set msb ""; set lsb ""; incr i; continue
        }
        if {$t in {wire reg logic signed}} { incr i; continue }
        if {$t eq "\["} {
          lassign [_range $toks $i $what $name] msb lsb i
          continue
        }
        if {$t eq ","} { incr i; continue }
        lappend order $t
        if {$dir ne ""} { dict set dirs $t [list $dir $msb $lsb] }
        incr i
      }
      incr i
    }
    if {[lindex $toks $i] ne ";"} {
      ::icary::fail [list GLSIM NETLIST SYNTAX $name] "glsim: $what: the header of module $name does not end with \";\""
    }
    incr i
    set cells [dict create]
    while {$i < $n && [lindex $toks $i] ne "endmodule"} {
      set t [lindex $toks $i]
      set j [_stmtend $toks $i]
      if {$j < 0} {
        ::icary::fail [list GLSIM NETLIST SYNTAX $name] "glsim: $what: module $name: the statement starting \"[join [lrange $toks $i [expr {$i + 6}]] { }]\" has no \";\""
      }
      set st [lrange $toks $i [expr {$j - 1}]]
      if {$t in {input output inout}} {
        set msb ""; set lsb ""
        set k 1
        while {[lindex $st $k] in {wire reg signed}} { incr k }
        if {[lindex $st $k] eq "\["} { lassign [_range $st $k $what $name] msb lsb k }
        foreach p [lrange $st $k end] {
          if {$p eq ","} continue
          dict set dirs $p [list $t $msb $lsb]
        }
      } elseif {$t in {wire supply0 supply1 tri assign reg}} {
        # nets and continuous assignments: nothing to read
      } elseif {[regexp {^(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)$} $t]} {
        # cell inst ( .PIN(net), ... ) ;
        set k 1
        if {[lindex $st $k] eq "#"} {
          ::icary::fail [list GLSIM NETLIST PARAM $t] "glsim: $what: module $name: instance of $t has parameters; cell instances without parameters are expected"
        }
        set inst [lindex $st $k]
        incr k
        if {[lindex $st $k] ne "("} {
          ::icary::fail [list GLSIM NETLIST SYNTAX $name] "glsim: $what: module $name: cannot read the statement \"[join [lrange $st 0 8] { }]\"; expected a cell instance \"cell inst (.PIN(net), ...);\""
        }
        if {![dict exists $cells $t]} { dict set cells $t [dict create pins {} count 0 positional 0] }
        dict with cells $t {
          incr count
          set body [lrange $st [expr {$k + 1}] end-1]
          if {[llength $body]} {
            if {[lindex $body 0] ne "."} { set positional 1 }
            for {set q 0} {$q < [llength $body] - 1} {incr q} {
              if {[lindex $body $q] eq "." && [lindex $body $q-1] in {( , {}}} {
                set pin [lindex $body [expr {$q + 1}]]
                if {$pin ni $pins} { lappend pins $pin }
              }
            }
          }
        }
      } else {
        ::icary::fail [list GLSIM NETLIST SYNTAX $name] "glsim: $what: module $name: cannot read the statement \"[join [lrange $st 0 8] { }]\""
      }
      set i [expr {$j + 1}]
    }
    if {$i >= $n} {
      ::icary::fail [list GLSIM NETLIST SYNTAX $name] "glsim: $what: module $name has no endmodule"
    }
    incr i
    foreach p $order {
      if {![dict exists $dirs $p]} {
        ::icary::fail [list GLSIM NETLIST PORT $name $p] "glsim: $what: port $p of module $name has no input/output declaration"
      }
      lassign [dict get $dirs $p] dir msb lsb
      lappend ports [list $dir $p $msb $lsb]
    }
    dict set mods $name [dict create ports $ports cells $cells]
  }
  return $mods
}
# text without its /* */ comments (a scan: Tcl's non-greedy regexps are
# slow on large texts)
proc ::icary::glsim::_nocomment {text} {
  if {[string first "/*" $text] < 0} { return $text }
  set out ""
  set i 0
  while {[set a [string first "/*" $text $i]] >= 0} {
    append out [string range $text $i [expr {$a - 1}]] " "
    set b [string first "*/" $text [expr {$a + 2}]]
    if {$b < 0} { return $out }
    set i [expr {$b + 2}]
  }
  append out [string range $text $i end]
  return $out
}

# [ msb : lsb ] at token i -> {msb lsb next}
proc ::icary::glsim::_range {toks i what mod} {
  lassign [lrange $toks $i [expr {$i + 4}]] o a c b e
  if {$o ne "\[" || $c ne ":" || $e ne "\]" || ![string is integer -strict $a] || ![string is integer -strict $b]} {
    ::icary::fail [list GLSIM NETLIST RANGE $mod] "glsim: $what: module $mod: range \"[join [lrange $toks $i [expr {$i + 4}]] {}]\" is not \[msb:lsb\] with integers"
  }
  return [list $a $b [expr {$i + 5}]]
}
# index of the ";" ending the statement at i (outside parentheses), -1 if none
proc ::icary::glsim::_stmtend {toks i} {
  set depth 0
  set n [llength $toks]
  for {} {$i < $n} {incr i} {
    switch -- [lindex $toks $i] {
      ( { incr depth }
      ) { incr depth -1 }
      ; { if {$depth == 0} { return $i } }
      endmodule { return -1 }
    }
  }
  return -1
}

# ================================================================ testbench

# ::icary::glsim::testbench --
#   The testbench module glsim_tb: rtltop u_rtl and nettop u_gl, the same
#   inputs into both, every output port compared.
# Arguments: dict with
#   rtltop nettop     module names
#   inputs outputs    data ports {{name width} ...} (both tops)
#   hold              {port value ...}: netlist-only inputs tied (1 bit)
#   vectors seed      vector count and $random seed (integer)
#   clock reset       optional port names ("" = none); clock "" = combinational
#   reset_active      0|1, the reset port's active level
#   reset_cycles      clock cycles in reset before the vectors (sequential)
#   skip              vectors not compared at the start (sequential)
#   warmup            0|1 (sequential, a design without a reset): vectors
#                     are compared from the first whose RTL outputs are all
#                     known (0 or 1), the flip-flops' start-up x gone; the
#                     vectors before it are counted, not compared
# Output lines: "MISMATCH vector K port P rtl V gl V inputs H" for each
#   output port that differs (!==) or is x/z in the netlist at a compared
#   vector (H: every input but the clock, concatenated in port order, hex),
#   and "RESULT vectors N structured S compared C mismatches M warmup W" at
#   the end (S: the structured vectors before the random ones, clock
#   cycles in a sequential run: every data input 0, every one 1, each input
#   bit alone at 1, each alone at 0; M
#   counts the MISMATCH lines: vector and port pairs; W the vectors before
#   the RTL outputs were known, with warmup).
proc ::icary::glsim::testbench {d} {
  set def {clock "" reset "" reset_active 1 reset_cycles 3 skip 0 hold {} warmup 0}
  set d [dict merge $def $d]
  dict with d {}
  set seq [expr {$clock ne ""}]
  set t "// glsim testbench: $rtltop (RTL) against $nettop (netlist), generated by ::icary::glsim::testbench\n"
  append t "`timescale 1ns / 1ps\n`default_nettype none\nmodule glsim_tb;\n"
  append t "  integer seed, n, compared, mismatches, warm;\n  reg started;\n"
  set rconn {}
  set gconn {}
  set drive {}
  set zero {}
  set inlist {}
  set inbits {}
  set k 0
  foreach p $inputs {
    lassign $p name w
    set s in$k
    incr k
    append t "  reg \[[expr {$w - 1}]:0\] $s;  // $name\n"
    lappend rconn ".[_vname $name]($s)"
    lappend gconn ".[_vname $name]($s)"
    if {$name eq $clock} continue
    lappend inlist $s
    if {$name eq $reset} continue
    set parts [lrepeat [expr {($w + 31) / 32}] {$random(seed)}]
    lappend drive "    $s = [expr {[llength $parts] > 1 ? "\{[join $parts {, }]\}" : [lindex $parts 0]}];"
    lappend zero "    $s = 0;"
    lappend inbits [list $s $w]
  }
  set k 0
  set cmp {}
  foreach p $outputs {
    lassign $p name w
    append t "  wire \[[expr {$w - 1}]:0\] r$k, g$k;  // $name\n"
    lappend rconn ".[_vname $name](r$k)"
    lappend gconn ".[_vname $name](g$k)"
    lappend cmp [list $name r$k g$k]
    incr k
  }
  dict for {p v} $hold { lappend gconn ".[_vname $p](1'b$v)" }
  append t "  $rtltop u_rtl (\n    [join $rconn ",\n    "]\n  );\n"
  append t "  $nettop u_gl (\n    [join $gconn ",\n    "]\n  );\n"
  set ins [expr {[llength $inlist] ? "\{[join $inlist {, }]\}" : "1'b0"}]
  append t "  task compare;\n    begin\n      compared = compared + 1;\n"
  foreach c $cmp {
    lassign $c name r g
    append t "      if ($r !== $g || ^$g === 1'bx) begin\n"
    append t "        mismatches = mismatches + 1;\n"
    append t "        \$display(\"MISMATCH vector %0d port [string map {\\ \\\\} $name] rtl %b gl %b inputs %h\", n, $r, $g, $ins);\n"
    append t "      end\n"
  }
  append t "    end\n  endtask\n"
  set rname [expr {$reset ne "" ? "in[lsearch -exact [lmap p $inputs {lindex $p 0}] $reset]" : ""}]
  set cname [expr {$clock ne "" ? "in[lsearch -exact [lmap p $inputs {lindex $p 0}] $clock]" : ""}]
  append t "  initial begin\n    seed = $seed;\n    compared = 0;\n    mismatches = 0;\n    warm = 0;\n    started = 1'b[expr {$warmup && $seq ? 0 : 1}];\n"
  # structured vectors first (every data input 0, every one 1, each input
  # bit alone at 1, each alone at 0), then the random ones: a wide AND or
  # OR tree is exercised by random vectors only at its root's common value
  # (a 96-input NOR: a nand4 made a nor4 in it went unseen by 500 random
  # vectors, issue 49).  In a sequential run each is one clock cycle.
  set nb 0
  foreach b $inbits { incr nb [lindex $b 1] }
  set st [expr {$nb ? 2 * $nb + 2 : 0}]
  set all "\{[join [lmap b $inbits { lindex $b 0 }] {, }]\}"
  set one "\{\{[expr {max($nb - 1, 1)}]\{1'b0\}\}, 1'b1\}"
  set sdrive [list "      if (n < $st) begin" \
      "        $all = (n == 0 || (n >= 2 && n < [expr {$nb + 2}])) ? {$nb\{1'b0\}} : {$nb\{1'b1\}};" \
      "        if (n >= 2 && n < [expr {$nb + 2}]) $all = $one << (n - 2);" \
      "        if (n >= [expr {$nb + 2}]) $all = ~($one << (n - [expr {$nb + 2}]));" \
      "      end else begin" {*}[lmap l $drive {string cat "    " $l}] "      end"]
  if {!$nb} { set sdrive [lmap l $drive {string cat "  " $l}] }
  append t "    for (n = 0; n < [expr {$st + $vectors}]; n = n + 1) begin\n[join $sdrive \n]\n"
  if {!$seq} {
    append t "      #10;\n      compare;\n    end\n"
  } else {
    # (the clock and the reset are set before the vectors)
    set t [string range $t 0 [string last "    for (n = 0; n < [expr {$st + $vectors}]" $t]-1]
    append t "    $cname = 1'b0;\n"
    append t [join $zero \n]\n
    if {$rname ne ""} {
      append t "    $rname = 1'b$reset_active;\n"
      append t "    for (n = 0; n < $reset_cycles; n = n + 1) begin\n      #5 $cname = 1'b1;\n      #5 $cname = 1'b0;\n    end\n"
      append t "    $rname = 1'b[expr {!$reset_active}];\n"
    }
    append t "    for (n = 0; n < [expr {$st + $vectors}]; n = n + 1) begin\n[join $sdrive \n]\n"
    set rall "\{[join [lmap c $cmp { lindex $c 1 }] {, }]\}"
    append t "      #5 $cname = 1'b1;\n      #1;\n"
    append t "      if (!started && ^$rall !== 1'bx) started = 1'b1;\n"
    append t "      if (!started) warm = warm + 1;\n      else if (n >= $skip) compare;\n      #4 $cname = 1'b0;\n    end\n"
  }
  append t "    n = n - $st;\n"
  append t "    \$display(\"RESULT vectors %0d structured $st compared %0d mismatches %0d warmup %0d\", n, compared, mismatches, warm);\n"
  append t "    \$finish;\n  end\nendmodule\n`default_nettype wire\n"
  return $t
}
# a port name as written in a connection (an escaped name ends with a space)
proc ::icary::glsim::_vname {name} {
  if {[regexp {^[A-Za-z_][A-Za-z0-9_$]*$} $name]} { return $name }
  if {[string index $name 0] ne "\\"} { set name "\\$name" }
  return "$name "
}

# ================================================================ run

# the RTL read by yosys: {modules {..} ports {{dir name msb lsb} ..} files {..}
# top name}: its modules, its top's ports, the files to simulate and the
# module to instantiate: the RTL files and top (view source) or yosys's
# elaboration of them (view yosys: proc, flatten, the top alone renamed
# glsim_rtl_<top> so that a hierarchical netlist may hold modules of the
# RTL's names, written back as Verilog to rtl-yosys.v)
proc ::icary::glsim::_rtlports {rtl top outdir view} {
  set ys [file join $outdir rtl.ys]
  set mods [file join $outdir rtl-modules.txt]
  set pl [file join $outdir rtl-ports.txt]
  set yv [file join $outdir rtl-yosys.v]
  file delete -force $mods $pl $yv
  set s [join [lmap f $rtl { string cat "read_verilog -sv " [list $f] }] \n]
  append s "\ntee -q -o [list $mods] ls\nhierarchy -top [list $top]\ntee -q -o [list $pl] portlist [list $top]\n"
  if {$view eq "yosys"} {
    append s "proc\nflatten\nhierarchy -top [list $top]\nopt_clean\nrename [list $top] [list glsim_rtl_$top]\nwrite_verilog -noattr [list $yv]\n"
  }
  ::icary::writefile $ys $s
  set r [::icary::tools::_run glsim [list yosys -q -s $ys] [file join $outdir rtl-yosys.log]]
  set modules {}
  if {[file isfile $mods]} {
    foreach l [split [::icary::readfile $mods] \n] {
      if {[regexp {^\s+(\S+)$} $l -> m]} { lappend modules [string trimleft $m \\] }
    }
  }
  if {[dict get $r rc] != 0 || ![file isfile $pl]} {
    if {[file isfile $mods] && $top ni $modules} {
      ::icary::fail [list GLSIM RTL TOP $top] "glsim: RTL top $top is not a module of the RTL files ([join [lmap f $rtl {file tail $f}] { }]); its modules: [join [lsort $modules] { }]"
    }
    ::icary::fail {GLSIM RTL YOSYS} "glsim: yosys cannot read the RTL ([join [lmap f $rtl {file tail $f}] { }]) with top $top (exit [dict get $r rc]):\n[::icary::tools::_tail [dict get $r out]]"
  }
  set ports {}
  foreach l [split [::icary::readfile $pl] \n] {
    set l [string trim $l]
    if {$l eq "" || [regexp {^module\s} $l]} continue
    if {![regexp {^(input|output|inout)\s+\[(-?\d+):(-?\d+)\]\s+(\S+)$} $l -> dir msb lsb name]} {
      ::icary::fail {GLSIM RTL PORTLIST} "glsim: cannot read the yosys port line \"$l\" of RTL top $top"
    }
    lappend ports [list $dir [string trimleft $name \\] $msb $lsb]
  }
  if {![llength $ports]} { ::icary::fail {GLSIM RTL PORTLIST} "glsim: RTL top $top has no ports" }
  if {$view eq "yosys"} {
    if {![file isfile $yv]} {
      ::icary::fail {GLSIM RTL YOSYS} "glsim: yosys wrote no elaborated RTL $yv:\n[::icary::tools::_tail [dict get $r out]]"
    }
    return [dict create modules [list glsim_rtl_$top] ports $ports files [list $yv] top glsim_rtl_$top]
  }
  return [dict create modules $modules ports $ports files $rtl top $top]
}

proc ::icary::glsim::_width {msb lsb} {
  if {$msb eq ""} { return 1 }
  return [expr {abs($msb - $lsb) + 1}]
}

# ::icary::glsim::run --
#   Compare a netlist with its RTL in iverilog: parse the netlist, read the
#   RTL's ports (yosys), check that the two tops have the same data ports,
#   generate the cell models and the testbench, compile (iverilog -g2012)
#   and simulate (vvp).  Everything goes to outdir: models.v, tb.v,
#   sim.vvp, compile.log, sim.log (the mismatch lines), rtl-*.
# Arguments: dict with
#   netlist  netlist file(s);  nettop  its top module
#   rtl      RTL file(s);      rtltop  its top module
#   outdir   output folder (created; its previous results removed)
#   optional: vectors (500), seed (1), clock, reset, reset_active (1),
#     reset_cycles (3), skip (0), hold ({sleep 0 sleep_b 1 ret_b 1}),
#     rtlview (source), libs (kit Liberty, our Liberty), cellsdir (cells/)
#   rtlview: source simulates the RTL files as written (Verilog semantics);
#     yosys simulates yosys's elaboration of them (read_verilog -sv, proc,
#     flatten: the reading the synthesis starts from).  They differ on RTL
#     that yosys reads differently from a simulator, e.g. `assign wire =
#     output_port;` written backwards, which yosys takes as an alias and a
#     simulator as a driver of the wire (the port stays z).
# Results: dict vectors N (random, applied) structured S (before them)
#   compared C mismatches M (output port
#   and vector pairs that differ or are unknown) warmup W (vectors before
#   the RTL outputs were known: a sequential design without a reset, its
#   default warmup 1) ok 0|1 log <sim.log, one
#   MISMATCH line each> ms <compile+sim ms> kit/ours/empty (cells by source);
#   ok = the simulation ran to its RESULT line, N = the vectors asked,
#   at least one comparison, 0 mismatches.
# Errors: a missing file; an unreadable netlist; no top; ports that differ
#   (name, direction, width) other than the held inputs; a cell without a
#   model; a module both in the netlist and the RTL; iverilog failed or
#   warned on the testbench; vvp crashed or printed no RESULT line.
proc ::icary::glsim::run {d} {
  variable hold
  set def [dict create vectors 500 seed 1 clock "" reset "" reset_active 1 reset_cycles 3 skip 0 hold $hold unobserved {} rtlview source]
  # a sequential design without a reset is compared from its warm-up on
  if {![dict exists $d warmup]} { dict set def warmup [expr {[dict exists $d clock] && [dict get $d clock] ne "" && (![dict exists $d reset] || [dict get $d reset] eq "")}] }
  foreach k {netlist nettop rtl rtltop outdir} {
    if {![dict exists $d $k] || [string trim [dict get $d $k]] eq ""} {
      ::icary::fail [list GLSIM ARG $k] "glsim: argument $k is missing or empty; required: netlist, nettop, rtl, rtltop, outdir"
    }
  }
  set allowed {netlist nettop rtl rtltop outdir vectors seed clock reset reset_active reset_cycles skip warmup hold unobserved rtlview libs cellsdir}
  dict for {k v} $d {
    if {$k ni $allowed} {
      ::icary::fail [list GLSIM ARG $k] "glsim: unknown argument \"$k\"; allowed: [join $allowed {, }]"
    }
  }
  set d [dict merge $def $d]
  foreach k {vectors reset_cycles skip} {
    set v [dict get $d $k]
    if {![string is integer -strict $v] || $v < ($k eq "vectors" ? 1 : 0)} {
      ::icary::fail [list GLSIM ARG $k] "glsim: $k=\"$v\" is not an integer [expr {$k eq "vectors" ? ">= 1" : ">= 0"}]"
    }
  }
  set seed [dict get $d seed]
  if {![string is integer -strict $seed] || $seed < -2147483648 || $seed > 2147483647} {
    ::icary::fail {GLSIM ARG seed} "glsim: seed=\"$seed\" is not a 32-bit integer (the \$random seed); allowed -2147483648..2147483647"
  }
  if {[dict get $d rtlview] ni {source yosys}} {
    ::icary::fail {GLSIM ARG rtlview} "glsim: rtlview=\"[dict get $d rtlview]\"; allowed source (the RTL files as written) or yosys (yosys's elaboration of them)"
  }
  if {[dict get $d reset_active] ni {0 1}} {
    ::icary::fail {GLSIM ARG reset_active} "glsim: reset_active=\"[dict get $d reset_active]\"; allowed 0 or 1"
  }
  if {[dict get $d reset] ne "" && [dict get $d clock] eq ""} {
    ::icary::fail {GLSIM ARG reset} "glsim: reset port [dict get $d reset] given without a clock port; a reset needs clock"
  }
  if {[dict get $d clock] ne "" && [dict get $d skip] >= [dict get $d vectors]} {
    ::icary::fail {GLSIM ARG skip} "glsim: skip=[dict get $d skip] leaves none of the [dict get $d vectors] vectors compared; allowed 0..[expr {[dict get $d vectors] - 1}]"
  }
  dict for {p v} [dict get $d hold] {
    if {$v ni {0 1}} { ::icary::fail [list GLSIM ARG hold $p] "glsim: hold value of $p is \"$v\"; allowed 0 or 1" }
  }
  set files {}
  foreach k {netlist rtl} what {"netlist file" "RTL file"} {
    set l {}
    foreach f [dict get $d $k] {
      if {![file isfile $f] || ![file readable $f]} {
        ::icary::fail [list GLSIM FILE $k $f] "glsim: $what $f is missing or unreadable"
      }
      lappend l [file normalize $f]
    }
    dict set files $k $l
  }
  set out [file normalize [dict get $d outdir]]
  if {[file exists $out] && ![file isdirectory $out]} {
    ::icary::fail {GLSIM ARG outdir} "glsim: outdir $out is a file; expected a folder"
  }
  file mkdir $out
  set log [file join $out sim.log]
  file delete -force $log [file join $out sim.vvp] [file join $out tb.v] [file join $out models.v] [file join $out compile.log]
  set nettop [dict get $d nettop]
  set rtltop [dict get $d rtltop]
  # the netlist
  set mods [dict create]
  foreach f [dict get $files netlist] {
    set mods [dict merge $mods [netlist [::icary::readfile $f] "netlist [file tail $f]"]]
  }
  if {![dict exists $mods $nettop]} {
    ::icary::fail [list GLSIM NETLIST TOP $nettop] "glsim: netlist top $nettop is not a module of [join [lmap f [dict get $files netlist] {file tail $f}] { }]; its modules: [join [lsort [dict keys $mods]] { }]"
  }
  set cells [dict create]
  dict for {m md} $mods {
    dict for {c u} [dict get $md cells] {
      if {[dict exists $mods $c]} continue
      if {![dict exists $cells $c]} { dict set cells $c [dict create pins {} count 0 positional 0] }
      dict with cells $c {
        foreach p [dict get $u pins] { if {$p ni $pins} { lappend pins $p } }
        incr count [dict get $u count]
        set positional [expr {$positional || [dict get $u positional]}]
      }
    }
  }
  # the RTL and the port match
  set rtl [_rtlports [dict get $files rtl] $rtltop $out [dict get $d rtlview]]
  foreach m [dict get $rtl modules] {
    if {[dict exists $mods $m] || [dict exists $cells $m]} {
      ::icary::fail [list GLSIM CLASH $m] "glsim: module $m is both in the RTL and in the netlist (as a module or a cell); the two sides must have distinct module names (rtlview yosys simulates the RTL top alone, renamed glsim_rtl_<top>)"
    }
  }
  set rp [dict create]
  foreach p [dict get $rtl ports] { dict set rp [lindex $p 1] $p }
  set np [dict create]
  foreach p [dict get $mods $nettop ports] { dict set np [string trimleft [lindex $p 1] \\] $p }
  set inputs {}
  set outputs {}
  set held [dict create]
  set open [dict create]
  set bad {}
  dict for {name p} $np {
    lassign $p dir - msb lsb
    set w [_width $msb $lsb]
    if {![dict exists $rp $name]} {
      if {$dir eq "input" && [dict exists $d hold $name] && $w == 1} {
        dict set held [lindex $p 1] [dict get $d hold $name]
      } elseif {$dir eq "output" && $name in [dict get $d unobserved]} {
        dict set open $name 1
      } else {
        lappend bad "netlist port $name ($dir, $w bits) is not a port of $rtltop and not a held input ([join [dict keys [dict get $d hold]] {, }])"
      }
      continue
    }
    lassign [dict get $rp $name] rdir - rmsb rlsb
    set rw [_width $rmsb $rlsb]
    if {$rdir ne $dir || $rw != $w} {
      lappend bad "port $name is $dir $w bits in $nettop, $rdir $rw bits in $rtltop"
      continue
    }
    if {$dir eq "inout"} { lappend bad "port $name is inout; allowed input or output"; continue }
    if {$dir eq "input"} { lappend inputs [list $name $w] } else { lappend outputs [list $name $w] }
  }
  dict for {name p} $rp {
    if {![dict exists $np $name]} { lappend bad "RTL port $name ([lindex $p 0]) is not a port of $nettop" }
  }
  foreach name [dict get $d unobserved] {
    if {![dict exists $open $name]} { lappend bad "unobserved port $name is not an output of $nettop that $rtltop lacks" }
  }
  foreach k {clock reset} {
    set p [dict get $d $k]
    if {$p ne "" && [lsearch -exact -index 0 $inputs $p] < 0} {
      lappend bad "$k port $p is not a 1-bit input of both tops; inputs: [join [lmap i $inputs {lindex $i 0}] {, }]"
    } elseif {$p ne "" && [lindex [lsearch -exact -index 0 -inline $inputs $p] 1] != 1} {
      lappend bad "$k port $p is not 1 bit wide"
    }
  }
  if {![llength $outputs]} { lappend bad "the tops have no output port in common: nothing to compare" }
  if {[llength $bad]} {
    ::icary::fail {GLSIM PORTS} "glsim: $nettop (netlist) and $rtltop (RTL) do not have the same data ports:\n  [join $bad "\n  "]"
  }
  # models and testbench
  set mo [dict create]
  foreach k {libs cellsdir} { if {[dict exists $d $k]} { dict set mo $k [dict get $d $k] } }
  set cm [cellmodels $cells $mo]
  set models [file join $out models.v]
  ::icary::writefile $models [dict get $cm text]
  set tb [file join $out tb.v]
  ::icary::writefile $tb [testbench [dict create rtltop [dict get $rtl top] nettop $nettop inputs $inputs outputs $outputs \
      hold $held vectors [dict get $d vectors] seed [dict get $d seed] clock [dict get $d clock] \
      reset [dict get $d reset] reset_active [dict get $d reset_active] \
      reset_cycles [dict get $d reset_cycles] skip [dict get $d skip] warmup [dict get $d warmup]]]
  # compile: the testbench and the models first (their `timescale carries
  # into the netlist and the RTL, which may have none)
  set vvp [file join $out sim.vvp]
  set src [list $tb]
  if {[dict get $cm text] ne ""} { lappend src $models }
  lappend src {*}[dict get $cm files] {*}[dict get $files netlist] {*}[dict get $rtl files]
  set r [::icary::tools::_run glsim [list iverilog -g2012 -s glsim_tb -o $vvp {*}$src] [file join $out compile.log]]
  set ms [dict get $r ms]
  if {[dict get $r rc] != 0 || ![file isfile $vvp]} {
    file delete -force $vvp
    ::icary::fail {GLSIM IVERILOG} "glsim: iverilog cannot compile $nettop against $rtltop (exit [dict get $r rc]; [file join $out compile.log]):\n[::icary::tools::_tail [dict get $r out]]"
  }
  set warn [lsearch -all -inline -glob [split [dict get $r out] \n] "$tb:*"]
  if {[llength $warn]} {
    ::icary::fail {GLSIM IVERILOG WARNING} "glsim: iverilog warns on the ports of the tops in the testbench (an output port coerced to inout is an output the module drives from outside or reads through an `assign wire = port` written backwards; with rtlview yosys the RTL is read as yosys reads it):\n[join [lrange $warn 0 7] \n]"
  }
  set r [::icary::tools::_run glsim [list vvp -n $vvp] $log]
  incr ms [dict get $r ms]
  set res ""
  foreach l [split [dict get $r out] \n] {
    if {[regexp {^RESULT vectors (\d+) structured (\d+) compared (\d+) mismatches (\d+) warmup (\d+)$} $l -> v st c m w]} { set res [list $v $st $c $m $w] }
  }
  if {[dict get $r rc] != 0 || $res eq ""} {
    ::icary::fail {GLSIM VVP} "glsim: the simulation of $nettop against $rtltop ended without its RESULT line (vvp exit [dict get $r rc]; $log):\n[::icary::tools::_tail [dict get $r out]]"
  }
  lassign $res v st c m w
  set want [dict get $d vectors]
  # every vector applied and every one of them compared (a sequential run
  # skips its first `skip` cycles, and with warmup those before its RTL
  # outputs are known; a combinational one compares its structured vectors
  # too): at least one compared
  set cwant [expr {[dict get $d clock] eq "" ? $want + $st : $want + $st - max([dict get $d skip], $w)}]
  set ok [expr {$v == $want && $c == $cwant && $c > 0 && $m == 0}]
  return [dict create vectors $v structured $st compared $c mismatches $m warmup $w ok $ok log $log ms $ms \
      kit [dict get $cm kit] ours [dict get $cm ours] empty [dict get $cm empty]]
}
