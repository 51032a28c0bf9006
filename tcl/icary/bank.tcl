# tcl/icary/bank.tcl -- the canary banks of bank/banks.tcl: their cells and
# netlists (Verilog for OpenROAD, SPICE for LVS, the functional model); what
# the layout is made from (issue 9, release 3).  Their checks (order,
# thermometer readout, report) are in bankcheck.tcl, so that a change to a
# check does not place and route the banks again.
#   ::icary::bank::banks                 -> dict bank -> description
#   ::icary::bank::get BANK              -> its description (checked)
#   ::icary::bank::cells                 -> {cell func params ...} of the
#                                           bank-only canaries (drawn)
#   ::icary::bank::insts BANK            -> {inst cell ...} in row order
#   ::icary::bank::verilog BANK          -> structural Verilog (OpenROAD)
#   ::icary::bank::spice BANK            -> SPICE netlist for LVS
#   ::icary::bank::functional            -> Verilog functional model (all)
namespace eval ::icary::bank {
  variable banks ""
  variable lib sky130_icary_sc_hsr
}

proc ::icary::bank::banks {} {
  variable banks
  if {$banks eq ""} {
    if {![info exists ::icary::cells]} { source [file join $::icary::root cells cells.tcl] }
    source [file join $::icary::root bank banks.tcl]
    set banks $::icary::banks
  }
  return $banks
}

# the cells.tcl line of a library cell: {func mode params}, "" if none
proc ::icary::bank::libcell {cell} {
  banks
  foreach {n f m p} $::icary::cells { if {$n eq $cell} { return [list $f $m $p] } }
  return ""
}

proc ::icary::bank::get {bank} {
  set bs [banks]
  if {![dict exists $bs $bank]} {
    ::icary::fail [list BANK NAME $bank] "bank: unknown bank \"$bank\"; allowed: [join [dict keys $bs] {, }]"
  }
  set d [dict get $bs $bank]
  foreach k {core state steps} {
    if {![dict exists $d $k]} { ::icary::fail [list BANK DEF $bank $k] "bank: $bank: bank/banks.tcl gives no $k" }
  }
  if {[libcell [dict get $d core]] eq ""} {
    ::icary::fail [list BANK CORE $bank] "bank: $bank: core [dict get $d core] is not a cell of cells/cells.tcl"
  }
  if {[dict get $d state] ni {0 1}} {
    ::icary::fail [list BANK STATE $bank] "bank: $bank: state [dict get $d state]; allowed 0 or 1"
  }
  if {[dict size [dict get $d steps]] != 9} {
    ::icary::fail [list BANK STEPS $bank] "bank: $bank: [dict size [dict get $d steps]] steps; a bank has 9"
  }
  dict for {c p} [dict get $d steps] {
    if {![llength $p] && [libcell $c] eq ""} {
      ::icary::fail [list BANK STEP $c] "bank: $bank: step $c has no parameters and is not a cell of cells/cells.tcl"
    }
    if {[llength $p] && [libcell $c] ne ""} {
      ::icary::fail [list BANK STEP $c] "bank: $bank: step $c is a library cell; give it no parameters"
    }
  }
  return $d
}

# the bank-only canaries: cell func params (the core's parameters with the
# step's merged over them)
proc ::icary::bank::cells {} {
  set out {}
  foreach bank [dict keys [banks]] {
    set d [get $bank]
    lassign [libcell [dict get $d core]] func mode cp
    dict for {c p} [dict get $d steps] {
      if {[llength $p]} { lappend out $c $func [dict merge $cp $p] }
    }
  }
  return $out
}

# instances in row order: i00 tap, i01 step 1, i02 tap, ... i17 step 9, i18 tap
proc ::icary::bank::insts {bank} {
  set d [get $bank]
  set out [list i00 $::icary::bank_tap]
  set k 0
  foreach c [dict keys [dict get $d steps]] {
    lappend out [format i%02d [incr k]] $c
    lappend out [format i%02d [incr k]] $::icary::bank_tap
  }
  return $out
}

proc ::icary::bank::qpins {} { return [lmap k {1 2 3 4 5 6 7 8 9} {set _ Q$k}] }

proc ::icary::bank::verilog {bank} {
  set s "// $bank -- written by tcl/icary/bank.tcl from bank/banks.tcl (for OpenROAD)\n"
  append s "module $bank (CLK, D, SLEEP_B, [join [qpins] {, }]);\n"
  append s "  input CLK, D, SLEEP_B;\n  output [join [qpins] {, }];\n"
  set k 0
  foreach {i c} [insts $bank] {
    if {$c eq $::icary::bank_tap} {
      append s "  $c $i ();\n"
    } else {
      append s "  $c $i (.CLK(CLK), .D(D), .SLEEP_B(SLEEP_B), .Q(Q[incr k]));\n"
    }
  }
  append s "endmodule\n"
  return $s
}

# ::icary::bank::functional --  the Verilog functional model of every bank
#   (bank/<lib>__canarybank.functional.v, committed; no power pins): nine
#   flip-flops sharing CLK, D and SLEEP_B, each Q on its own output.  Every
#   canary is logically the core's functional model (the family name of
#   cells/cells.tcl without the drive); that a canary loses its state at a
#   lowered KAPWR is an analogue property the model does not have.
proc ::icary::bank::functional {} {
  variable lib
  set bs [dict keys [banks]]
  set guard [string toupper ${lib}__canarybank_functional_v]
  set fams {}
  foreach b $bs {
    set core [dict get [get $b] core]
    set fam [lindex [libcell $core] 0]
    if {$fam ni $fams} { lappend fams $fam }
  }
  set s "/*\n * [join $bs {, }]:\n"
  append s " * nine-step canary banks (bank/banks.tcl).  Verilog functional model (no\n"
  append s " * power pins), written by tcl/icary/bank.tcl from bank/banks.tcl (make\n"
  append s " * bank-views): nine retention flip-flops sharing CLK, D and SLEEP_B, each Q\n"
  append s " * on its own output.  Logically every canary is its bank's core flip-flop;\n"
  append s " * that a canary loses its state at a lowered KAPWR is an analogue property\n"
  append s " * that this model does not have -- it is in reports/banks.txt.  Needs\n"
  foreach fam $fams { append s " * cells/$fam/${lib}__$fam.functional.v.\n" }
  append s " */\n`ifndef $guard\n`define $guard\n`timescale 1ns / 1ps\n`default_nettype none\n"
  foreach b $bs {
    set fam [lindex [libcell [dict get [get $b] core]] 0]
    append s "\nmodule $b (CLK, D, SLEEP_B, [join [qpins] {, }]);\n"
    append s "    input  wire CLK, D, SLEEP_B;\n    output wire [join [qpins] {, }];\n"
    set k 0
    foreach q [qpins] {
      incr k
      append s "    ${lib}__$fam s$k (.Q($q), .CLK(CLK), .D(D), .SLEEP_B(SLEEP_B));\n"
    }
    append s "endmodule\n"
  }
  append s "\n`default_nettype wire\n`endif  // $guard\n"
  return $s
}

# the LVS schematic (written apart from the layout) of a cell (cells/<func>/<cell>.spice)
proc ::icary::bank::schematic {cell} {
  set func ""
  set l [libcell $cell]
  if {$l ne ""} { set func [lindex $l 0] } else {
    foreach {c f p} [cells] { if {$c eq $cell} { set func $f } }
  }
  if {$func eq ""} { ::icary::fail [list BANK CELL $cell] "bank: $cell is neither a library cell nor a bank-only canary" }
  set f [file join $::icary::root cells $func $cell.spice]
  if {![file readable $f]} { ::icary::fail [list BANK SCHEMATIC $cell] "bank: no LVS schematic $f" }
  return $f
}

# SPICE netlist for LVS: the bank's subckt over the cells' LVS schematics
proc ::icary::bank::spice {bank} {
  set s "* $bank -- written by tcl/icary/bank.tcl from bank/banks.tcl (LVS reference)\n"
  set seen {}
  foreach {i c} [insts $bank] {
    if {$c in $seen} continue
    lappend seen $c
    append s ".include \"[schematic $c]\"\n"
  }
  # the taps tie the nwell to KAPWR and the pwell to VGND (VPB, VNB)
  append s ".subckt $bank CLK D SLEEP_B [join [qpins] { }] KAPWR VPWR VGND\n"
  set k 0
  foreach {i c} [insts $bank] {
    if {$c eq $::icary::bank_tap} {
      append s "X$i KAPWR VGND VPWR $c\n"
    } else {
      append s "X$i CLK D SLEEP_B Q[incr k] KAPWR VPWR VGND KAPWR VGND $c\n"
    }
  }
  append s ".ends\n"
  return $s
}
