# char.test -- characterisation and Liberty (tcl/icary/char.tcl, mk/char.mk).
# Unit tests of the table/compare/parse/arc code, each check shown catching a
# planted fault; then the committed lib/*.lib read back: OpenSTA/yosys
# verdicts, committed == regenerated, re-simulation off the grid, the
# power-aware attributes of every cell, and reports/kit-compare.txt.
#
# Run alone:  tclsh tests/char.test      (exit 1 on any failure)
source [file join [file dirname [file normalize [info script]]] lib testlib.tcl]

set ::R [file join $::t::B reports char]
::t::need build/reports/char/libcheck.txt build/reports/char/resim.txt reports/kit-compare.txt

set ::corners [dict keys [::icary::char::config corners]]
set ::cells [::icary::char::cellnames]
# OpenSTA / yosys warnings we accept, with the reason (none today: every
# warning fails the libcheck test below until it is explained here)
set ::known_warnings {}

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

test char-libcheck-2 {committed == regenerated for every corner (tolerance from char/config.tcl)} -body {
  set r [::icary::readfile [file join $::R libcheck.txt]]
  list [regexp -all {\n  equal 1 } $r] [regexp {tolerance (\S+)} $r -> tol] $tol
} -result [list [llength $::corners] 1 [::icary::char::config compare_tolerance]]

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
} -result [list [expr {[llength [lmap c $::cells {expr {[dict get [::icary::char::cellinfo $c] class] eq "logic" ? $c : [continue]}}]] * [llength $::corners]}] 0]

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

test char-lib-3 {pg pins as the definitions say; signal pins on KAPWR/VGND; outputs powered down with KAPWR} -body {
  set bad {}
  foreach cell $::cells {
    set info [::icary::char::cellinfo $cell]
    foreach c $::corners {
      set g [cg $c $cell]
      if {[pg $g] ne [dict get $info power]} { lappend bad "$cell pg [pg $g]" }
      foreach p [::icary::char::groups $g pin] {
        if {[::icary::char::attr $p related_power_pin] ne "KAPWR" || [::icary::char::attr $p related_ground_pin] ne "VGND"} {
          lappend bad "$cell [dict get $p args] related pins"
        }
        if {[::icary::char::attr $p direction] eq "output" && [::icary::char::attr $p power_down_function] ne "(!KAPWR+VGND)"} {
          lappend bad "$cell [dict get $p args] power_down_function"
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
      if {$lk <= 0 || $lk > 1.0} { lappend bad "$cell $c leakage $lk nW" }
      foreach p [::icary::char::groups $g pin] {
        if {[::icary::char::attr $p direction] ne "input"} continue
        set cap [::icary::char::attr $p capacitance]
        if {$cap < 0.0005 || $cap > 0.05} { lappend bad "$cell $c [dict get $p args] cap $cap pF" }
      }
    }
  }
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

::t::finish
