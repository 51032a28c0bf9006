# char.test -- characterisation and Liberty (tcl/icary/char.tcl, mk/char.mk).
# Unit tests of the table/compare/parse/arc code, each check shown catching a
# planted fault; then the committed lib/*.lib read back: OpenSTA/yosys
# verdicts, committed == regenerated, re-simulation off the grid, the
# power-aware attributes of every cell, the retention flip-flops (ff group,
# retention attributes, constraints, state leakage; OpenSTA timing a small
# netlist with their arcs) and reports/kit-compare.txt.
#
# Run alone:  tclsh tests/char.test      (exit 1 on any failure)
source [file join [file dirname [file normalize [info script]]] lib testlib.tcl]

set ::R [file join $::t::B reports char]
::t::need build/reports/char/libcheck.txt build/reports/char/staseq.txt build/reports/char/resim.txt reports/kit-compare.txt

set ::corners [dict keys [::icary::char::config corners]]
set ::cells [::icary::char::cellnames]
set ::seqcells [lmap c $::cells {expr {[dict get [::icary::char::cellinfo $c] class] eq "seq" ? $c : [continue]}}]
# OpenSTA / yosys warnings we accept, with the reason (none today: every
# warning fails the libcheck test below until it is explained here)
set ::known_warnings {}

# Upper bound (nW) of a "small" leakage: 1 nW for a cell drawn in the
# library's default flavours (pfet_01v8_hvt, nfet_01v8); 5 nW for one with
# fast devices (pfet_01v8 leaks about 100 pA per um of width off at tt,
# 25 C, and more at ss, 100 C: srlfdfxtp_1's one 1.12 um Q pullup; the
# kit's hs dfxtp_1, drawn in them, leaks 0.37 nW at tt, 25 C and 37 nW at
# tt, 100 C).  The flavours are read from the cell's LVS schematic.
# the largest believable leakage of a cell (nW): 1 nW, 5 nW with svt
# pfets or lvt nfets (tt and ss, 25 and 100 C); at a corner where the kit's
# hs Liberty exists, scaled by how much the kit's own dfxtp_1 leaks there
# against tt_025C_1v80 (tt_100C_1v80: 0.37 -> 37.3 nW, x100)
proc kithsleak {corner} {
  set f [file join $::env(FLOW_HOME) platforms sky130hs lib sky130_fd_sc_hs__$corner.lib]
  if {![file readable $f]} { return "" }
  set t [::icary::readfile $f]
  set i [string first {cell ("sky130_fd_sc_hs__dfxtp_1")} $t]
  regexp -start $i {cell_leakage_power : ([0-9.eE+-]+);} $t -> v
  return $v
}
set ::leakscale {}
foreach c $::corners {
  set k [kithsleak $c]
  dict set ::leakscale $c [expr {$k eq "" || $c eq "tt_025C_1v80" ? 1.0 : max(1.0, $k / [kithsleak tt_025C_1v80])}]
}
proc leakmax {cell {corner tt_025C_1v80}} {
  set func [lindex [lmap {c f m p} $::icary::cells {if {$c eq $cell} {set f} else continue}] 0]
  set sch [::icary::readfile [file join $::t::root cells $func $cell.spice]]
  return [expr {([regexp {sky130_fd_pr__(pfet_01v8|nfet_01v8_lvt)\s} $sch] ? 5.0 : 1.0) * [dict get $::leakscale $corner]}]
}

proc libfile {corner} { return [file join $::t::root lib sky130_icary_sc_hsr__$corner.lib] }
set ::tree [dict create]
foreach c $::corners { dict set ::tree $c [::icary::char::parse [::icary::readfile [libfile $c]]] }
proc cg {corner cell} { return [::icary::char::cellgroup [dict get $::tree $corner] $cell] }
proc pg {g} {
  set d {}
  foreach p [::icary::char::groups $g pg_pin] { dict set d [lindex [dict get $p args] 0] [::icary::char::attr $p pg_type] }
  return $d
}

# ------------------------------------------------------------------ units

test char-interp-1 {bilinear interpolation: grid points exact, centre is the mean, linear outside} -body {
  set tb {{0 1} {0 2} {{0 2} {1 5}}}
  list [::icary::char::interp $tb 0 0] [::icary::char::interp $tb 1 2] \
       [::icary::char::interp $tb 0.5 1] [::icary::char::interp $tb 2 0]
} -result {0.0 5.0 2.0 2.0}

test char-compare-1 {compare: equal texts are the same at tolerance 0} -body {
  dict get [::icary::char::compare "a : 1.5;\nb (\"x_1\") { v : 2e-3; }" "a : 1.5;\nb (\"x_1\") { v : 2e-3; }" 0] same
} -result 1

test char-compare-2 {compare catches a 1 % number change at tolerance 0, accepts it at 2 %} -body {
  set a "values (\"0.100, 0.200\");"
  set b "values (\"0.101, 0.200\");"
  list [dict get [::icary::char::compare $a $b 0] same] [dict get [::icary::char::compare $a $b 0.02] same]
} -result {0 1}

test char-compare-3 {compare catches a structure change whatever the tolerance} -body {
  dict get [::icary::char::compare "area : 1;" "aera : 1;" 1.0] same
} -result 0

test char-compare-4 {numbers inside names are structure, not numbers} -body {
  lindex [::icary::char::numbers {cell_rise ("del_1_5_5") { index_1 ("0.01, 1.5"); }}] 1
} -result {0.01 1.5}

test char-parse-1 {parser: groups, simple and complex attributes, continuation lines, comments} -body {
  set t {library (x) { /* c */ time_unit : "1ns"; cell ("c1") { area : 2.5; pin ("Y") { direction : output;
    timing () { related_pin : "A"; cell_rise ("t") { index_1 ("0.1, 0.2"); index_2 ("1, 2"); values ("1, 2", \
      "3, 4"); } } } } }}
  set g [::icary::char::cellgroup [::icary::char::parse $t] c1]
  list [::icary::char::attr $g area] [::icary::char::lookup $g Y A cell_rise]
} -result {2.5 {{0.1 0.2} {1 2} {{1 2} {3 4}}}}

test char-parse-2 {parser reports an unclosed group} -body {
  ::icary::char::parse "library (x) \{ cell (c) \{ area : 1; \}"
} -returnCodes error -match glob -result {*not closed*}

test char-arcs-1 {arcs and side inputs from the functions} -body {
  set out {}
  foreach c {sky130_icary_sc_hsr__bufkapwr_2 sky130_icary_sc_hsr__iso0n_1 sky130_icary_sc_hsr__iso1p_1 sky130_icary_sc_hsr__tiehi_1} {
    foreach a [::icary::char::arcs [::icary::char::cellinfo $c]] {
      lappend out [dict get $a from] [dict get $a sense] [dict get $a side]
    }
  }
  set out
} -result {A positive_unate {} A positive_unate {SLEEP_B 1} SLEEP_B positive_unate {A 1} A positive_unate {SLEEP 0} SLEEP positive_unate {A 0}}

test char-parasitics-1 {the extraction guard passes a plausible netlist and stops a 100x one} -body {
  set info [::icary::char::cellinfo sky130_icary_sc_hsr__bufkapwr_2]
  set good {ports {A X} devices {} caps {A VGND 2e-16 A.n0 VNB 1e-16 X VNB 5e-16}}
  set bad  {ports {A X} devices {} caps {A VGND 2e-14 A.n0 VNB 1e-14 X VNB 5e-16}}
  list [catch {::icary::char::check_parasitics $good $info 3.36}] \
       [catch {::icary::char::check_parasitics $bad $info 3.36} m] [string match {*pin A is 30.00 fF*} $m]
} -result {0 1 1}

test char-settle-1 {a run whose output did not settle is an error, not a number} -body {
  set info [::icary::char::cellinfo sky130_icary_sc_hsr__bufkapwr_2]
  set arc [lindex [::icary::char::arcs $info] 0]
  set plan [dict create runs [list [dict create kind arc key r1 arc $arc slew 0.1 load 0.01]]]
  set raw {r1_d1 1e-10 r1_d2 1e-10 r1_tr 5e-11 r1_tf 5e-11 r1_e1 -1e-14 r1_e2 -1e-15 r1_q1 -1e-15 r1_q2 1e-15 r1_v1 1.70 r1_v2 0.0}
  ::icary::char::reduce $plan $raw $info tt_025C_1v80
} -returnCodes error -match glob -result {*did not settle*}

# a delay may be negative (slow input, fast output: the kit's ff Liberty
# has many) but not earlier than the input's own start (half its ramp)
test char-sign-1 {a negative delay within half the input ramp is a value; earlier is an error naming the run} -body {
  set info [::icary::char::cellinfo sky130_icary_sc_hsr__bufkapwr_2]
  set arc [lindex [::icary::char::arcs $info] 0]
  set raw {r1_d1 -1e-10 r1_d2 -1e-10 r1_tr 5e-11 r1_tf 5e-11 r1_e1 -1e-14 r1_e2 -1e-15 r1_q1 -1e-15 r1_q2 1e-15 r1_v1 1.80 r1_v2 0.0}
  set slow [dict create runs [list [dict create kind arc key r1 arc $arc slew 1.5 load 0.01]]]
  set fast [dict create runs [list [dict create kind arc key r1 arc $arc slew 0.1 load 0.01]]]
  set m [::icary::char::reduce $slow $raw $info tt_025C_1v80]
  list [format %.3f [dict get [lindex $m 0] rise]] [catch {::icary::char::reduce $fast $raw $info tt_025C_1v80} e] \
       [string match {*run r1: * = -0.1 ns is earlier than the input's own start*} $e]
} -result {-0.100 1 1}

# ------------------------------------------------------------------ reports

test char-libcheck-1 {OpenSTA and yosys read every committed Liberty: no error, only known warnings, all cells} -body {
  set r [::icary::readfile [file join $::R libcheck.txt]]
  set bad {}
  foreach c $::corners {
    if {![regexp "corner $c\n  sta_rc 0 cells [llength $::cells] errors 0 warnings \\d+\n" $r]} { lappend bad "sta $c" }
    if {![regexp "corner $c\n\[^\n\]*\n(?:    sta:\[^\n\]*\n)*  yosys_rc 0 cells [llength $::cells] errors 0 " $r]} { lappend bad "yosys $c" }
  }
  foreach l [split $r \n] {
    if {[regexp {^    (sta|yosys): (.*)$} $l -> tool msg]} {
      set known 0
      foreach k $::known_warnings { if {[string match $k $msg]} { set known 1 } }
      if {!$known} { lappend bad "$tool: $msg" }
    }
  }
  set bad
} -result {}

# make test characterises every cell at the ci full corners and the sample
# cells at the others (char/config.tcl ci); make libcheck-all checks every
# corner in full
test char-libcheck-2 {committed == regenerated at the full corners (tolerance from char/config.tcl), the sample cells' groups byte for byte at the others} -body {
  set r [::icary::readfile [file join $::R libcheck.txt]]
  set full [::icary::char::config ci full]
  set bad {}
  foreach c $::corners {
    set ok [regexp "(?:^|\n)corner $c\n(?:  \[^\n\]*\n|    \[^\n\]*\n)*?  full equal 1 " $r]
    if {!$ok && $c ni $full} {
      set ok [regexp "(?:^|\n)corner $c\n(?:  \[^\n\]*\n|    \[^\n\]*\n)*?  sample equal 1 \\([llength [::icary::char::config ci sample]] sample cells" $r]
    }
    if {!$ok} { lappend bad $c }
  }
  list $bad [expr {[llength $full] >= 2}] [regexp {tolerance (\S+)} $r -> tol] $tol
} -result [list {} 1 1 [::icary::char::config compare_tolerance]]

test char-libcheck-3 {damaged copies are caught: syntax by OpenSTA and yosys, a halved number by the equality check} -body {
  set r [::icary::readfile [file join $::R libcheck.txt]]
  list [regexp -all {mutant_syntax sta_caught 1 yosys_caught 1} $r] [regexp -all {mutant_number equality_caught 1} $r] \
       [regexp {^verdict pass} $r]
} -result [list [llength $::corners] [llength $::corners] 1]

test char-resim-1 {every arc re-simulated off the grid is within the tolerance of the committed tables} -body {
  set r [::icary::readfile [file join $::R resim.txt]]
  set n [regexp -all -line {^sky130_icary_sc_hsr__\S+ pass } $r]
  set nf [regexp -all -line {^sky130_icary_sc_hsr__\S+ FAIL } $r]
  list $n $nf
} -result [list [expr {[llength [lmap c $::cells {expr {[dict get [::icary::char::cellinfo $c] class] in {logic seq} ? $c : [continue]}}]] * [llength $::corners]}] 0]

test char-resim-4 {the re-simulation covers the CLK->Q arc of each flip-flop at both corners} -body {
  set bad {}
  foreach cell $::seqcells {
    foreach c $::corners {
      set r [::icary::readfile [file join $::R resim $cell.$c.txt]]
      foreach tab {cell_rise cell_fall rise_transition fall_transition} {
        if {![regexp -line "^$cell CLK->Q $tab +sim \\S+ lib \\S+ err +\\S+ %$" $r]} { lappend bad "$cell $c $tab" }
      }
      if {![regexp {^verdict pass} $r]} { lappend bad "$cell $c verdict" }
    }
  }
  list [expr {[llength $::seqcells] >= 2}] $bad
} -result {1 {}}

test char-resim-2 {one delay halved in a damaged copy fails the re-simulation and the equality check} -body {
  set r [::icary::readfile [file join $::R resim.txt]]
  list [regexp {mutant_caught 1} $r] [regexp {mutant_equality_caught 1} $r] [regexp {^verdict pass} $r]
} -result {1 1 1}

test char-resim-3 {the re-simulation point is off the grid in both indices} -body {
  set f [lindex [glob [file join $::R resim *.tt_025C_1v80.txt]] 0]
  set d [::t::report $f]
  set c [lindex [split [file tail $f] .] 0]
  list [expr {[dict get $d slew] in [::icary::char::config slews]}] [expr {[dict get $d load] in [::icary::char::config loads $c]}]
} -result {0 0}

# ------------------------------------------------------------------ Liberty content

test char-lib-1 {library header: units, thresholds, voltage_map, operating conditions of the corner} -body {
  set bad {}
  foreach c $::corners {
    set lg [dict get $::tree $c]
    set cc [::icary::char::corner $c]
    foreach {k v} {time_unit 1ns voltage_unit 1V current_unit 1mA leakage_power_unit 1nW
                   slew_lower_threshold_pct_rise 20 slew_upper_threshold_pct_fall 80 input_threshold_pct_rise 50} {
      if {[::icary::char::attr $lg $k] ne $v} { lappend bad "$c $k" }
    }
    set vm {}
    foreach a [dict get $lg attrs] { if {[lindex $a 0] eq "voltage_map"} { lappend vm {*}[lindex $a 1] } }
    set v [expr {double([dict get $cc vdd])}]
    if {[lmap x $vm {expr {[string is double -strict $x] ? double($x) : $x}}] ne [list KAPWR $v VPWR $v VGND 0.0 VPB $v VNB 0.0]} { lappend bad "$c voltage_map $vm" }
    set oc [lindex [::icary::char::groups $lg operating_conditions $c] 0]
    if {[::icary::char::attr $oc temperature] != [dict get $cc temp]} { lappend bad "$c temperature" }
  }
  set bad
} -result {}

test char-lib-2 {every cell present; area = prBoundary width x height of its GDS} -body {
  set bad {}
  foreach cell $::cells {
    lassign [::icary::char::size [::t::gds $cell] $cell] w h
    foreach c $::corners {
      set a [::icary::char::attr [cg $c $cell] area]
      if {abs($a - $w * $h) > 1e-3 || abs($h - 3.33) > 1e-6} { lappend bad "$cell $c $a vs $w x $h" }
    }
  }
  set bad
} -result {}

test char-lib-3 {pg pins as the definitions say; signal pins on KAPWR/VGND (flip-flops: D, RESET_B, Q on VPWR); outputs powered down with their supply} -body {
  set bad {}
  foreach cell $::cells {
    set info [::icary::char::cellinfo $cell]
    foreach c $::corners {
      set g [cg $c $cell]
      if {[pg $g] ne [dict get $info power]} { lappend bad "$cell pg [pg $g]" }
      foreach p [::icary::char::groups $g pin] {
        set n [lindex [dict get $p args] 0]
        # logic, tie, switch: everything on KAPWR; flip-flops: the clock and
        # retention pins on KAPWR (slave clock gate), data, reset and Q on VPWR
        set want KAPWR
        if {[dict get $info class] eq "seq" && $n in {D RESET_B Q}} { set want VPWR }
        if {[::icary::char::attr $p related_power_pin] ne $want || [::icary::char::attr $p related_ground_pin] ne "VGND"} {
          lappend bad "$cell $n related pins [::icary::char::attr $p related_power_pin]"
        }
        if {[::icary::char::attr $p direction] eq "output" && [::icary::char::attr $p power_down_function] ne "(!$want+VGND)"} {
          lappend bad "$cell $n power_down_function"
        }
      }
    }
  }
  set bad
} -result {}

test char-lib-4 {always-on and isolation attributes; unique footprint per family; dont_use on switch, tap, tie} -body {
  set bad {}
  set fp {}
  foreach cell $::cells {
    set info [::icary::char::cellinfo $cell]
    set g [cg tt_025C_1v80 $cell]
    dict lappend fp [::icary::char::attr $g cell_footprint] [dict get $info family]
    set du [expr {[::icary::char::attr $g dont_use false] eq "true"}]
    if {$du != ([dict get $info class] in {switch tap tie})} { lappend bad "$cell dont_use $du" }
    if {[dict get $info family] eq "bufkapwr" && [::icary::char::attr $g always_on] ne "true"} { lappend bad "$cell always_on" }
    if {[dict get $info family] in {iso0n iso1p}} {
      if {[::icary::char::attr $g is_isolation_cell] ne "true"} { lappend bad "$cell is_isolation_cell" }
      set en [expr {[dict get $info family] eq "iso0n" ? "SLEEP_B" : "SLEEP"}]
      set pe [lindex [::icary::char::groups $g pin $en] 0]
      set pa [lindex [::icary::char::groups $g pin A] 0]
      set px [lindex [::icary::char::groups $g pin X] 0]
      if {[::icary::char::attr $pe isolation_cell_enable_pin] ne "true" || [::icary::char::attr $pe always_on] ne "true"} { lappend bad "$cell $en" }
      if {[::icary::char::attr $pa isolation_cell_data_pin] ne "true"} { lappend bad "$cell A" }
      if {[::icary::char::attr $px always_on] ne "true"} { lappend bad "$cell X always_on" }
    }
  }
  dict for {f fams} $fp { if {[llength [lsort -unique $fams]] != 1} { lappend bad "footprint $f shared by $fams" } }
  if {[dict size $fp] != [llength [lsort -unique [lmap c $::cells {dict get [::icary::char::cellinfo $c] family}]]]} { lappend bad "footprints [dict keys $fp]" }
  set bad
} -result {}

test char-lib-5 {headers: coarse-grain switch, VPWR switched from KAPWR off when SLEEP, SLEEP switch pin, no arcs} -body {
  set bad {}
  foreach cell $::cells {
    if {[dict get [::icary::char::cellinfo $cell] class] ne "switch"} continue
    set g [cg tt_025C_1v80 $cell]
    if {[::icary::char::attr $g switch_cell_type] ne "coarse_grain"} { lappend bad "$cell switch_cell_type" }
    set v [lindex [::icary::char::groups $g pg_pin VPWR] 0]
    foreach {k x} {pg_type internal_power switch_function SLEEP pg_function KAPWR direction output} {
      if {[::icary::char::attr $v $k] ne $x} { lappend bad "$cell VPWR $k" }
    }
    set s [lindex [::icary::char::groups $g pin SLEEP] 0]
    if {[::icary::char::attr $s switch_pin] ne "true" || [::icary::char::attr $s capacitance] <= 0} { lappend bad "$cell SLEEP" }
    if {[llength [::icary::char::groups $g pin]] != 1 || [llength [::icary::char::groups $s timing]]} { lappend bad "$cell pins/arcs" }
    if {[::icary::char::attr [lindex [::icary::char::groups $g leakage_power] 0] when] ne "SLEEP"} { lappend bad "$cell leakage when" }
  }
  set bad
} -result {}

test char-lib-6 {tie cells: constant function, no arcs; tap: pg pins and area only} -body {
  set bad {}
  foreach {cell pin fn} {sky130_icary_sc_hsr__tiehi_1 HI 1 sky130_icary_sc_hsr__tielo_1 LO 0} {
    set p [lindex [::icary::char::groups [cg tt_025C_1v80 $cell] pin $pin] 0]
    if {[::icary::char::attr $p function] ne $fn || [llength [::icary::char::groups $p timing]]} { lappend bad $cell }
  }
  set g [cg tt_025C_1v80 sky130_icary_sc_hsr__tapkapwrvgnd_1]
  if {[llength [::icary::char::groups $g pin]] || [llength [::icary::char::groups $g pg_pin]] != 3} { lappend bad tap }
  set bad
} -result {}

test char-lib-7 {logic outputs: one timing and one internal_power group per input, sense from the function, 4 + 2 tables} -body {
  set bad {}
  foreach cell $::cells {
    set info [::icary::char::cellinfo $cell]
    if {[dict get $info class] ne "logic"} continue
    set arcs [::icary::char::arcs $info]
    foreach c $::corners {
      set g [cg $c $cell]
      foreach a $arcs {
        set p [lindex [::icary::char::groups $g pin [dict get $a to]] 0]
        set ts [lmap t [::icary::char::groups $p timing] {expr {[::icary::char::attr $t related_pin] eq [dict get $a from] ? $t : [continue]}}]
        set ps [lmap t [::icary::char::groups $p internal_power] {expr {[::icary::char::attr $t related_pin] eq [dict get $a from] ? $t : [continue]}}]
        if {[llength $ts] != 1 || [llength $ps] != 1} { lappend bad "$cell $c [dict get $a from] groups"; continue }
        set t [lindex $ts 0]
        if {[::icary::char::attr $t timing_sense] ne [dict get $a sense]} { lappend bad "$cell sense" }
        foreach tab {cell_rise cell_fall rise_transition fall_transition} { if {![llength [::icary::char::groups $t $tab]]} { lappend bad "$cell $tab" } }
        foreach tab {rise_power fall_power} { if {![llength [::icary::char::groups [lindex $ps 0] $tab]]} { lappend bad "$cell $tab" } }
      }
    }
  }
  set bad
} -result {}

test char-leakres-1 {a leakage below gmin x VDD^2 is written 0, one just above is kept, on each side of 0} -body {
  set r [expr {[::icary::char::config gmin] * 1.8 * 1.8 * 1e9}]
  lmap f {0.99 1.01 -0.99 -1.01} { expr {[::icary::char::_leakres [expr {$f * $r}] 1.8] == 0 ? 0 : $f} }
} -result {0 1.01 0 -1.01}

test char-lib-8 {physics: delays and transitions grow with load, ss slower than tt, leakage and caps positive and small} -body {
  set bad {}
  foreach cell $::cells {
    set info [::icary::char::cellinfo $cell]
    if {[dict get $info class] ne "logic"} continue
    foreach a [::icary::char::arcs $info] {
      set tt {}
      foreach c $::corners {
        set g [cg $c $cell]
        foreach tab {cell_rise cell_fall rise_transition fall_transition} {
          lassign [::icary::char::lookup $g [dict get $a to] [dict get $a from] $tab] i1 i2 rows
          foreach r $rows {
            foreach x [lrange $r 0 end-1] y [lrange $r 1 end] { if {$y <= $x} { lappend bad "$cell $c $tab row $r" } }
          }
          dict set tt $c $tab [::icary::char::interp [list $i1 $i2 $rows] 0.1 0.01]
        }
      }
      foreach tab {cell_rise cell_fall} {
        if {[dict get $tt ss_100C_1v60 $tab] <= [dict get $tt tt_025C_1v80 $tab]} { lappend bad "$cell ss not slower $tab" }
      }
    }
  }
  foreach cell $::cells {
    if {[dict get [::icary::char::cellinfo $cell] class] eq "tap"} continue
    foreach c $::corners {
      set g [cg $c $cell]
      set lk [::icary::char::attr $g cell_leakage_power]
      # (0: below the solver's resolution, gmin x VDD^2 -- the tie cells only,
      # where nothing is off between the supplies; ::icary::char::_leakres)
      set tie [expr {[dict get [::icary::char::cellinfo $cell] class] eq "tie"}]
      if {$lk < 0 || ($lk == 0 && !$tie) || $lk > [leakmax $cell $c]} { lappend bad "$cell $c leakage $lk nW" }
      foreach p [::icary::char::groups $g pin] {
        if {[::icary::char::attr $p direction] ne "input"} continue
        set cap [::icary::char::attr $p capacitance]
        if {$cap < 0.0005 || $cap > 0.05} { lappend bad "$cell $c [dict get $p args] cap $cap pF" }
      }
    }
  }
  set bad
} -result {}

# ------------------------------------------------------------------ retention flip-flops: units

test char-seq-unit-1 {a timeline edge that does not follow the pin's previous point is an error} -body {
  set tl [::icary::char::_tl {CLK 0 D 0}]
  ::icary::char::_tl_edge tl CLK 1 0.1 1.0
  ::icary::char::_tl_edge tl CLK 0 0.1 1.05
} -returnCodes error -match glob -result {*edge of CLK at 1.05 ns does not follow its previous point at 1.1 ns*}

test char-seq-unit-2 {a bisection that saw no failing point is an error naming the cell, the search and the bracket} -body {
  set info [::icary::char::cellinfo sky130_icary_sc_hsr__srdfxtp_1]
  ::icary::char::seqreduce {kind bisect key r9 what setup_rise} {r9_val 8e-10 r9_npass 7 r9_nfail 0} $info tt_025C_1v80
} -returnCodes error -match glob -result {*srdfxtp_1 tt_025C_1v80: the setup_rise search saw 7 passing and 0 failing points in the bracket*config seq bracket*}

test char-seq-unit-3 {a CLK->Q run whose Q did not settle, and a leakage run that lost the stored state, are errors} -body {
  set info [::icary::char::cellinfo sky130_icary_sc_hsr__srdfxtp_1]
  set raw {r1_d1 5e-10 r1_d2 4e-10 r1_tr 1e-10 r1_tf 1e-10 r1_e1k -1e-13 r1_e1p -1e-14 r1_e2k -1e-13 r1_e2p -1e-14 r1_v0 0 r1_v1 1.70 r1_v2 0}
  set a [catch {::icary::char::seqreduce {kind ffarc key r1 slew 0.1 load 0.01} $raw $info tt_025C_1v80} m1]
  set raw2 {r2_ik -1e-11 r2_ip 0 r2_vs 0.02}
  set b [catch {::icary::char::seqreduce {kind sleak key r2 state {IQ 1} ret 1} $raw2 $info tt_025C_1v80} m2]
  list $a [string match {*Q = 1.7000 V at check v1, expected 1.80 V*} $m1] $b [string match {*retention*stored node qs is 0.020 V at the end, expected 1.80 V*} $m2]
} -result {1 1 1 1}

test char-seq-unit-4 {the seq deck: PWL sources, .ic on the storage nodes (no uic), one bisection loop per constraint, Gear for leakage} -body {
  set cell sky130_icary_sc_hsr__srdfrtp_1
  set info [::icary::char::cellinfo $cell]
  set rc [file join $::t::B char ext $cell.rc.spice]
  lassign [::icary::char::size [::t::gds $cell] $cell] w
  set d [dict get [::icary::char::plan $info tt_025C_1v80 $rc $w] deck]
  list [regexp -all {\nvin_\w+ \S+ 0 PWL\(0 0\)} $d] [expr {[regexp {\n\.ic v\(x1\.qs\)=1\.8 v\(x1\.qbs\)=0\n} $d] && ![regexp {nodeset|uic} $d]}] \
       [regexp -all {\nwhile n < } $d] [regexp {\noption method=gear\n} $d] [regexp -all {\nmeas tran r\d+_ik find i\(vkap\)} $d]
} -result {4 1 9 1 14}

# the searches' hints (_bisect, _hintpath, hints): the committed answer's
# last passing and failing points of the bisection, as the loop computes
# them; a hint off the grid, at the bracket's ends or printing otherwise is
# not used; the deck tries it before its loop; the method check refuses
# damaged hints and finds the committed figures by the whole search
test char-hint-1 {hint path: the bisection's own floats for a grid hint, both neighbours; none off the grid or at the ends} -body {
  # the loop: lo -8e-10, hi 8e-10, 7 halvings
  set lo -8e-10; set hi 8e-10
  set want {}
  foreach k {20 64 100} {
    set L $lo; set H $hi; set ilo 0; set ihi 128
    for {set i 0} {$i < 7} {incr i} {
      set mid [expr {($L + $H) / 2}]
      set im [expr {($ilo + $ihi) / 2}]
      if {$im >= $k} { set H $mid; set ihi $im } else { set L $mid; set ilo $im }
    }
    lappend want [expr {$H * 1e9}] [list [format %.17g $H] [format %.17g $L]]
  }
  set got {}
  foreach {h path} $want { lappend got [expr {[::icary::char::_hintpath $lo $hi 7 $h] eq $path}] }
  lappend got [::icary::char::_hintpath $lo $hi 7 0.0130] [::icary::char::_hintpath $lo $hi 7 -0.7875] \
      [::icary::char::_hintpath $lo $hi 7 0.8] [llength [::icary::char::_hintpath $lo $hi 7 0.0125 1]] \
      [llength [::icary::char::_hintpath $lo $hi 7 0.7875 1]]
} -result {1 1 1 {} {} {} 2 0}

test char-hint-2 {hints: the constraints and pulse widths of a cell from the committed library; none with ICARY_CHAR_HINTS=0 or for a cell not there} -body {
  set h [::icary::char::hints sky130_icary_sc_hsr__srdfrtp_1 tt_025C_1v80]
  set ::env(ICARY_CHAR_HINTS) 0
  set off [::icary::char::hints sky130_icary_sc_hsr__srdfrtp_1 tt_025C_1v80]
  unset ::env(ICARY_CHAR_HINTS)
  list [lsort [dict keys $h]] $off [::icary::char::hints nokit_cell tt_025C_1v80] \
      [::icary::char::hints sky130_icary_sc_hsr__srdfrtp_1 tt_025C_1v80 [file join $::t::root nokit.lib]]
} -result {{hold_fall hold_rise mpw_high mpw_low mpw_reset recovery removal setup_fall setup_rise} {} {} {}}

test char-hint-3 {the seq deck tries each committed answer (two runs) before its bisection loop; a damaged hint shifts both points} -body {
  set cell sky130_icary_sc_hsr__srdfrtp_1
  set info [::icary::char::cellinfo $cell]
  set h [::icary::char::hints $cell tt_025C_1v80]
  lassign [::icary::char::seqplan $info tt_025C_1v80 {} {searches 1}] t
  lassign [::icary::char::seqplan $info tt_025C_1v80 {} [list searches 1 hints $h hintshift {setup_rise 1}]] t2
  lassign [::icary::char::seqplan $info tt_025C_1v80 {} {searches 1 hints {}}] t3
  list [regexp -all {\n\* the committed answer [^\n]*: its last passing} $t] [regexp -all {\nwhile n < 7\n} $t] \
      [regexp -all {shifted by 1 grid steps} $t2] [regexp -all {committed answer} $t3] [regexp -all {\nalter c_q} $t] [regexp -all {leak|method=gear} $t]
} -result {9 9 1 0 28 0}

test char-hint-4 {method check: every damaged hint refused, the whole bisection gives the committed figure (build/reports/char/bisectcheck.txt)} -body {
  ::t::need build/reports/char/bisectcheck.txt
  set t [::icary::readfile [file join $::t::B reports char bisectcheck.txt]]
  list [lindex [split $t \n] 0] [regexp -all -line {^\S+\s+\S+\s+[-+]1\s+\S+\s+0 ok$} $t]
} -result {{verdict pass} 9}

# ------------------------------------------------------------------ retention flip-flops: Liberty

test char-seq-1 {flip-flops: ff group from the definition, retention_cell, SLEEP_B retention_pin (save_restore, "1") and always_on, KAPWR backup_power, VPWR primary_power, CLK clock} -body {
  set bad {}
  foreach cell $::seqcells {
    set info [::icary::char::cellinfo $cell]
    foreach c $::corners {
      set g [cg $c $cell]
      set ff [lindex [::icary::char::groups $g ff] 0]
      set want [dict get $info ff]
      if {[dict get $ff args] ne [lrange $want 0 1]} { lappend bad "$cell ff args" }
      foreach {k v} [lrange $want 2 end] { if {[::icary::char::attr $ff $k] ne $v} { lappend bad "$cell ff $k" } }
      if {[llength [dict get $ff attrs]] != ([llength $want] - 2) / 2} { lappend bad "$cell ff extra attrs" }
      if {[::icary::char::attr $g retention_cell] ne "srdff"} { lappend bad "$cell retention_cell" }
      set pgs [pg $g]
      if {[dict get $pgs KAPWR] ne "backup_power" || [dict get $pgs VPWR] ne "primary_power"} { lappend bad "$cell pg $pgs" }
      set s [lindex [::icary::char::groups $g pin SLEEP_B] 0]
      if {[::icary::char::attr $s retention_pin] ne {save_restore 1}} { lappend bad "$cell retention_pin [::icary::char::attr $s retention_pin]" }
      if {[::icary::char::attr $s always_on] ne "true"} { lappend bad "$cell SLEEP_B always_on" }
      if {[::icary::char::attr [lindex [::icary::char::groups $g pin CLK] 0] clock] ne "true"} { lappend bad "$cell CLK clock" }
      if {[::icary::char::attr [lindex [::icary::char::groups $g pin Q] 0] function] ne "(IQ)"} { lappend bad "$cell Q function" }
    }
  }
  list [expr {[llength $::seqcells] >= 2}] $bad
} -result {1 {}}

test char-seq-2 {flip-flop Q: rising_edge CLK->Q arc (4 tables) and internal power; srdfrtp: clear arc from RESET_B (fall tables); tables grow with load, ss slower than tt} -body {
  set bad {}
  foreach cell $::seqcells {
    foreach c $::corners {
      set q [lindex [::icary::char::groups [cg $c $cell] pin Q] 0]
      set types {}
      foreach t [::icary::char::groups $q timing] {
        lappend types [::icary::char::attr $t related_pin]:[::icary::char::attr $t timing_type]:[::icary::char::attr $t timing_sense]
        set tabs [lmap x [dict get $t groups] {dict get $x type}]
        set want [expr {[::icary::char::attr $t timing_type] eq "clear" ? {cell_fall fall_transition} : {cell_rise cell_fall rise_transition fall_transition}}]
        if {$tabs ne $want} { lappend bad "$cell $c tables $tabs" }
      }
      set want {CLK:rising_edge:non_unate}
      if {[string match *srdfrtp* $cell]} { lappend want RESET_B:clear:positive_unate }
      if {[lsort $types] ne [lsort $want]} { lappend bad "$cell $c arcs $types" }
      foreach tab {cell_rise cell_fall rise_transition fall_transition} {
        foreach r [lindex [::icary::char::lookup [cg $c $cell] Q CLK $tab] 2] {
          foreach x [lrange $r 0 end-1] y [lrange $r 1 end] { if {$y <= $x} { lappend bad "$cell $c $tab $r" } }
        }
      }
      foreach tab {rise_power fall_power} { ::icary::char::lookup [cg $c $cell] Q CLK $tab }
    }
    foreach tab {cell_rise cell_fall} {
      set v {}
      foreach c {tt_025C_1v80 ss_100C_1v60} { lappend v [::icary::char::interp [::icary::char::lookup [cg $c $cell] Q CLK $tab] 0.1 0.01] }
      if {[lindex $v 1] <= [lindex $v 0]} { lappend bad "$cell ss not slower $tab $v" }
    }
  }
  set bad
} -result {}

proc seqcons {g} {
  # {pin:type:table value ...} of the constraint groups, plus min pulse widths
  set d {}
  foreach p [::icary::char::groups $g pin] {
    set n [lindex [dict get $p args] 0]
    foreach t [::icary::char::groups $p timing] {
      if {[::icary::char::attr $t related_pin] ne "CLK" || $n eq "Q"} continue
      foreach x [dict get $t groups] {
        dict set d $n:[::icary::char::attr $t timing_type]:[dict get $x type] [lindex [::icary::char::attr $x values] 0]
      }
    }
    foreach k {min_pulse_width_high min_pulse_width_low} {
      set v [::icary::char::attr $p $k]
      if {$v ne ""} { dict set d $n:$k $v }
    }
  }
  return $d
}

test char-seq-3 {constraints: setup/hold on D (rise and fall), recovery/removal on RESET_B, min pulse widths on CLK and RESET_B; setup + hold windows and pulse widths positive, ss no faster} -body {
  set bad {}
  foreach cell $::seqcells {
    set want {D:setup_rising:rise_constraint D:setup_rising:fall_constraint D:hold_rising:rise_constraint D:hold_rising:fall_constraint CLK:min_pulse_width_high CLK:min_pulse_width_low}
    if {[string match *srdfrtp* $cell]} { lappend want RESET_B:recovery_rising:rise_constraint RESET_B:removal_rising:rise_constraint RESET_B:min_pulse_width_low }
    set tt [seqcons [cg tt_025C_1v80 $cell]]
    set ss [seqcons [cg ss_100C_1v60 $cell]]
    if {[lsort [dict keys $tt]] ne [lsort $want] || [lsort [dict keys $ss]] ne [lsort $want]} { lappend bad "$cell keys [dict keys $tt]" ; continue }
    foreach d [list $tt $ss] {
      foreach e {rise fall} {
        if {[dict get $d D:setup_rising:${e}_constraint] + [dict get $d D:hold_rising:${e}_constraint] <= 0} { lappend bad "$cell $e window" }
      }
      dict for {k v} $d { if {[string match *min_pulse* $k] && ($v <= 0 || $v > 2)} { lappend bad "$cell $k $v" } }
      if {[dict exists $d RESET_B:recovery_rising:rise_constraint] &&
          [dict get $d RESET_B:recovery_rising:rise_constraint] + [dict get $d RESET_B:removal_rising:rise_constraint] <= 0} { lappend bad "$cell recovery/removal window" }
    }
    dict for {k v} $tt { if {[string match *min_pulse* $k] && [dict get $ss $k] < $v} { lappend bad "$cell $k ss faster" } }
  }
  set bad
} -result {}

test char-seq-4 {leakage: every normal state (SLEEP_B, IQ) once, two retention states on KAPWR, cell_leakage_power = mean of the normal states} -body {
  set bad {}
  foreach cell $::seqcells {
    set reset [string match *srdfrtp* $cell]
    foreach c $::corners {
      set g [cg $c $cell]
      set norm {}
      set ret {}
      foreach l [::icary::char::groups $g leakage_power] {
        set w [::icary::char::attr $l when]
        set v [::icary::char::attr $l value]
        if {$v <= 0 || $v > [leakmax $cell $c]} { lappend bad "$cell $c $w $v" }
        if {[string match !SLEEP_B* $w]} {
          if {[::icary::char::attr $l related_pg_pin] ne "KAPWR"} { lappend bad "$cell $w related_pg_pin" }
          lappend ret $w
        } else {
          if {![string match *&SLEEP_B&* $w]} { lappend bad "$cell $w" }
          dict set norm $w $v
        }
      }
      if {[lsort $ret] ne {!SLEEP_B&!IQ !SLEEP_B&IQ}} { lappend bad "$cell $c retention $ret" }
      if {[dict size $norm] != ($reset ? 12 : 8)} { lappend bad "$cell $c [dict size $norm] normal states" }
      set mean [expr {[tcl::mathop::+ {*}[dict values $norm]] / [dict size $norm]}]
      # (the values are printed to 6 significant digits: 22.2737 nW at tt,
      # 100 C; the mean of the printed values agrees to their precision)
      set cl [::icary::char::attr $g cell_leakage_power]
      if {abs($mean - $cl) > 1e-5 * max(1.0, abs($cl))} { lappend bad "$cell $c mean" }
    }
  }
  set bad
} -result {}

test char-seq-5 {the library header states the search criterion and the leakage method, with the values of char/config.tcl} -body {
  set t [::icary::readfile [libfile tt_025C_1v80]]
  set sq [::icary::char::config seq]
  set bad {}
  foreach s [list "[dict get $sq steps] halvings" "within [expr {round(100 * (1 + [dict get $sq pushout]))}] % of the reference CLK->Q" \
                  "Q ends within [expr {round(100 * [dict get $sq rail])}] % of its rail" "the smallest passing value" "related_pg_pin KAPWR"] {
    if {[string first $s $t] < 0} { lappend bad $s }
  }
  set bad
} -result {}

test char-sta-1 {OpenSTA times two of our flip-flops and a kit inverter with our arcs: CLK->Q delay = our table, setup and hold = our constraints, both D edges; Yosys imports the models; damaged copies caught} -body {
  set f [file join $::R staseq.txt]
  set r [::icary::readfile $f]
  set bad {}
  if {![regexp {^verdict pass\n} $r]} { lappend bad verdict }
  if {![regexp {\nsta_rc 0 errors\+warnings 0\n} $r]} { lappend bad sta }
  if {![regexp "\nyosys_full rc 0 cells [llength $::cells] errors 0 warnings 0\n" $r]} { lappend bad yosys }
  set n 0
  foreach l [split $r \n] {
    if {[regexp {^path (max|min) D (rise|fall): ff1 CLK->Q [v^] [0-9.]+ ns \(our cell_(rise|fall) .*, ([0-9.]+) %\), (setup|hold) (-?[0-9.]+) ns \(our (rise|fall)_constraint (-?[0-9.]+)\)$} $l -> pd e tab err kind v ce cv]} {
      if {$err > 0.5 || abs($v - $cv) > 1e-4 || $ce ne $e || ($pd eq "max") != ($kind eq "setup")} { lappend bad $l }
      incr n
    }
  }
  if {$n != 4} { lappend bad "$n paths" }
  if {![regexp {\nmutant_nosetup caught 1 } $r] || ![regexp {\nmutant_delay caught 1 } $r]} { lappend bad mutants }
  if {[string first $::t::root $r] >= 0} { lappend bad "absolute path" }
  set bad
} -result {}

# ------------------------------------------------------------------ kit compare

test char-kit-1 {kit-compare names every cell, both kit Liberty files, the table point and the header method} -body {
  set r [::icary::readfile [file join $::t::root reports kit-compare.txt]]
  set bad {}
  foreach c $::cells { if {[string first $c $r] < 0} { lappend bad $c } }
  foreach s {sky130_fd_sc_hs__tt_025C_1v80.lib sky130_fd_sc_hd__tt_025C_1v80.lib {input slew 0.1 ns, load 10.0 fF}
             {hs buf_2} {hd lpflow_clkbufkapwr_8} {hd lpflow_inputiso0n_1} {hd lpflow_inputiso1p_1} {hs conb_1}
             {Ron = 50 mV} {Where we are worse}} {
    if {[string first $s $r] < 0} { lappend bad $s }
  }
  set bad
} -result {}

test char-kit-2 {kit-compare: flip-flop rows (setup, hold, retention leakage, lp areas from the notes) and every release-2 target with met/MISSED consistent with its numbers} -body {
  set r [::icary::readfile [file join $::t::root reports kit-compare.txt]]
  set bad {}
  foreach s {{hs dfxtp_1} {hd dfxtp_1} {hs dfrtp_1} {hd dfrtp_1} {setup D r ps} {hold D f ps} {leakage retention pW}
             {lp srsdfxtp_1 46.4} {lp srsdfrtp_1 68.7} {Release-2 targets}} {
    if {[string first $s $r] < 0} { lappend bad $s }
  }
  set hs [::icary::readfile $::env(FLOW_HOME)/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib]
  set n 0
  foreach l [split $r \n] {
    if {![regexp {^  (srdf[xr]tp_1) (.*?)\s+ours\s+(\S+) (\S+)\s+target (<=?)\s+(\S+): (met|MISSED) by (\S+) } $l -> cell what v unit op lim verdict by]} continue
    incr n
    set met [expr {$op eq "<=" ? $v <= $lim : $v < $lim}]
    if {$met != ($verdict eq "met") || abs(abs($v - $lim) - $by) > 0.06 * max(1.0, $by)} { lappend bad $l }
    if {[regexp {area <= 1.5 x hs (\S+)} $what -> kc]} {
      set a [::icary::char::attr [::icary::char::parse [::icary::char::cellsection $hs sky130_fd_sc_hs__$kc]] area]
      if {abs(1.5 * $a - $lim) > 0.06} { lappend bad "$cell area target $lim vs 1.5 x $a" }
    }
  }
  if {$n != 8} { lappend bad "$n target lines" }
  set bad
} -result {}

::t::finish
