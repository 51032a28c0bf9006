# scripts/kitcompare.tcl -- reports/kit-compare.txt: every ICARY cell beside
# the nearest kit cells, all kit figures parsed from the kit files where they
# lie (nothing typed).  Sourced by scripts/char.tcl (`make kitcompare`).
#
#   ::kitcompare::report LIB DATDIR -> text
# LIB     our committed tt Liberty; DATDIR holds the characteriser's raw
#         results <cell>.<corner>.dat (header Ron / Ion / Ioff).
# Figures at the config kitcompare point (slew, load) by bilinear
# interpolation of each Liberty's own tables, first input -> output arc.

namespace eval ::kitcompare {
  variable hs [file join $::env(FLOW_HOME) platforms sky130hs lib sky130_fd_sc_hs__tt_025C_1v80.lib]
  variable hslef [file join $::env(FLOW_HOME) platforms sky130hs lef sky130_fd_sc_hs_merged.lef]
  variable hd [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
  variable hdlef [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]
  # extra hd references beyond each definition's `compare` list
  variable extra {
    iso0n {hd sky130_fd_sc_hd__lpflow_isobufsrc_1}
    iso1p {hd sky130_fd_sc_hd__lpflow_isobufsrc_1}
  }
  # retention flip-flops: the lp library's scan retention flip-flops, whose
  # areas are read from docs/notes/kit-anchors.md (table A3; the lp views
  # are not on this machine)
  variable lp {
    srdfxtp sky130_fd_sc_lp__srsdfxtp_1
    srdfrtp sky130_fd_sc_lp__srsdfrtp_1
    srlfdfxtp sky130_fd_sc_lp__srsdfxtp_1
  }
  variable anchors [file join $::icary::root docs notes kit-anchors.md]
  variable text
  array set text {}
}

# lparea -- area (um2) of an lp cell from the kit-anchors table A3 row
# "| srsdfxtp_1 | 46.35 (13.92) | ...".
proc ::kitcompare::lparea {cell} {
  variable anchors
  set short [string map {sky130_fd_sc_lp__ {}} $cell]
  if {![regexp -line "^\\|\\s*$short\\s*\\|\\s*(\[0-9.\]+)" [::icary::readfile $anchors] -> a]} {
    error "kitcompare: no area of $short in docs/notes/kit-anchors.md"
  }
  return $a
}

# constraint -- a D / RESET_B constraint of a flip-flop (ns): the table of
# the timing group of the given timing_type on pin, at constrained and
# related slew both = slew (a scalar table as it is).
proc ::kitcompare::constraint {cg pin type tab slew} {
  foreach p [::icary::char::groups $cg pin $pin] {
    foreach t [::icary::char::groups $p timing] {
      if {[::icary::char::attr $t timing_type] ne $type} continue
      set tg [lindex [::icary::char::groups $t $tab] 0]
      if {$tg eq ""} continue
      set rows [lmap r [::icary::char::attr $tg values] {split [string map {" " ""} $r] ,}]
      if {[::icary::char::attr $tg index_1] eq ""} { return [lindex $rows 0 0] }
      set i1 [split [string map {" " ""} [lindex [::icary::char::attr $tg index_1] 0]] ,]
      set i2 [split [string map {" " ""} [lindex [::icary::char::attr $tg index_2] 0]] ,]
      return [::icary::char::interp [list $i1 $i2 $rows] $slew $slew]
    }
  }
  return ""
}

proc ::kitcompare::libtext {which} {
  variable text
  variable hs
  variable hd
  if {![info exists text($which)]} { set text($which) [::icary::readfile [set $which]] }
  return $text($which)
}

# lefsize -- {w h} of a macro in a LEF file (SIZE w BY h).
proc ::kitcompare::lefsize {lef cell} {
  set t [::icary::readfile $lef]
  set a [string first "MACRO $cell\n" $t]
  if {$a < 0} { set a [string first "MACRO $cell " $t] }
  if {$a < 0} { error "no MACRO $cell in $lef" }
  if {![regexp -start $a {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $t -> w h]} { error "no SIZE for $cell in $lef" }
  return [list $w $h]
}

# figures -- dict of one cell from a Liberty text (parsed cell section):
#   area leak (pW) pins {pin fF} and, if the cell has the arc, rise fall (ps)
#   rise_e fall_e (fJ) at (slew, load).
proc ::kitcompare::figures {text cell slew load} {
  set cg [::icary::char::parse [::icary::char::cellsection $text $cell]]
  set d [dict create area [::icary::char::attr $cg area] leak [expr {[::icary::char::attr $cg cell_leakage_power 0] * 1000.0}] pins {}]
  set ins {}
  set outs {}
  foreach p [::icary::char::groups $cg pin] {
    set n [lindex [dict get $p args] 0]
    if {[::icary::char::attr $p direction] eq "input"} {
      lappend ins $n
      dict set d pins $n [expr {[::icary::char::attr $p capacitance] * 1000.0}]
    } elseif {[llength [::icary::char::groups $p timing]]} {
      lappend outs $n
    }
  }
  # flip-flops: setup / hold of D (ps), retention leakage (worst stored
  # state, pW; ours only)
  if {[llength [::icary::char::groups $cg ff]]} {
    foreach {k type tab} {setup_r setup_rising rise_constraint setup_f setup_rising fall_constraint
                          hold_r hold_rising rise_constraint hold_f hold_rising fall_constraint} {
      set v [constraint $cg D $type $tab $slew]
      dict set d $k [expr {$v eq "" ? "" : 1000.0 * $v}]
    }
    set rl ""
    foreach l [::icary::char::groups $cg leakage_power] {
      if {[string match "!SLEEP_B*" [::icary::char::attr $l when]]} {
        set v [expr {1000.0 * [::icary::char::attr $l value]}]
        if {$rl eq "" || $v > $rl} { set rl $v }
      }
    }
    dict set d leak_ret $rl
  }
  if {[llength $ins] && [llength $outs]} {
    set from [expr {"A" in $ins ? "A" : [lindex $ins 0]}]
    set to [lindex $outs 0]
    dict set d arc "$from->$to"
    foreach {k tab s} {rise cell_rise 1000 fall cell_fall 1000 rise_e rise_power 1000 fall_e fall_power 1000} {
      dict set d $k [expr {$s * [::icary::char::interp [::icary::char::lookup $cg $to $from $tab] $slew $load]}]
    }
  }
  return $d
}

proc ::kitcompare::fmt {v} {
  if {$v eq "" || $v eq "-"} { return "-" }
  if {abs($v) >= 100} { return [format %.1f $v] }
  if {abs($v) >= 1} { return [format %.3g $v] }
  return [format %.3g $v]
}

proc ::kitcompare::ratio {a b} {
  if {$a eq "" || $b eq "" || $b == 0} { return "-" }
  return [format "x%.2f" [expr {double($a) / $b}]]
}

proc ::kitcompare::report {lib datdir} {
  variable extra
  variable hslef
  variable hdlef
  lassign [::icary::char::config kitcompare point] slew load
  set kcorner [::icary::char::config kitcompare corner]
  set ours [::icary::readfile $lib]
  set t "# kit-compare.txt -- ICARY cells beside the nearest kit cells ([file tail $lib]).\n"
  append t "# Written by `make kitcompare` (scripts/kitcompare.tcl); every kit figure is parsed from\n"
  append t "#   hs: \$FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib (+ _merged.lef for cells not in it)\n"
  append t "#   hd: \$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib\n"
  append t "# Delay and internal energy at input slew [expr {$slew}] ns, load [expr {$load * 1000}] fF (bilinear\n"
  append t "# interpolation of each library's own tables), first input -> output arc; r/f = output rise/fall.\n"
  append t "# Internal energy: both libraries subtract C_load*VDD^2/2 per output edge (fall goes negative).\n"
  append t "# Leakage: cell_leakage_power (mean over states). Ratio = ours / kit (above 1 = ours larger).\n"
  append t "# Rows: ours 3.33 um (hs row), hd 2.72 um -- compare widths as well as areas.\n\n"
  set worse {}
  foreach {cell fam mode params} [::icary::char::cells] {
    set info [::icary::char::cellinfo $cell]
    set class [dict get $info class]
    if {$class eq "switch"} continue
    set refs [dict get $info compare]
    if {[dict exists $extra $fam]} { lappend refs {*}[dict get $extra $fam] }
    set o [figures $ours $cell $slew $load]
    set cols [list [list ours $o 3.33]]
    foreach {kind kc} $refs {
      set kt [libtext $kind]
      if {[catch {figures $kt $kc $slew $load} k]} {
        # not in the Liberty (hs taps): area from the LEF
        lassign [lefsize [expr {$kind eq "hs" ? $hslef : $hdlef}] $kc] w h
        set k [dict create area [expr {$w * $h}] leak "" pins {}]
      }
      lappend cols [list "$kind [string map {sky130_fd_sc_hs__ {} sky130_fd_sc_hd__ {}} $kc]" $k [expr {$kind eq "hd" ? 2.72 : 3.33}]]
    }
    append t "$cell ([dict get $info description])\n"
    set hdr [format "  %-22s %12s" "" ours]
    foreach c [lrange $cols 1 end] { append hdr [format " %24s %7s" [lindex $c 0] ratio] }
    append t "$hdr\n"
    set rows {}
    lappend rows {area um2} area {width um} width
    if {[dict exists $o arc]} {
      lappend rows "delay r ps ([dict get $o arc])" rise "delay f ps" fall
      foreach p [dict keys [dict get $o pins]] { lappend rows "cap $p fF" pin:$p }
      lappend rows {energy r fJ} rise_e {energy f fJ} fall_e
    }
    if {$class eq "seq"} {
      lappend rows {setup D r ps} setup_r {setup D f ps} setup_f {hold D r ps} hold_r {hold D f ps} hold_f
    }
    lappend rows {leakage pW} leak
    if {$class eq "seq"} { lappend rows {leakage retention pW} leak_ret }
    foreach {label key} $rows {
      set line [format "  %-22s" $label]
      set ov [value $o $key 3.33]
      append line [format " %12s" [fmt $ov]]
      foreach c [lrange $cols 1 end] {
        lassign $c name k h
        set kv [value $k $key $h]
        # a ratio of two setup / hold times (either sign) means nothing
        set r [expr {$key in {setup_r setup_f hold_r hold_f} ? "-" : [ratio $ov $kv]}]
        append line [format " %24s %7s" [fmt $kv] $r]
        if {$r ne "-" && $key ni {fall_e setup_r setup_f hold_r hold_f} && [string range $r 1 end] > 1.0} {
          lappend worse [list $cell $label $name $r]
        }
      }
      append t "$line\n"
    }
    variable lp
    if {[dict exists $lp $fam]} {
      set la [lparea [dict get $lp $fam]]
      append t [format "  %-22s %12s %24s %7s   (lp scan retention FF, area from docs/notes/kit-anchors.md)\n" "area um2 vs lp" [fmt [dict get $o area]] \
          "lp [string map {sky130_fd_sc_lp__ {}} [dict get $lp $fam]] [fmt $la]" [ratio [dict get $o area] $la]]
      lappend seqcells $cell $o $cols
    }
    append t "\n"
  }
  if {[info exists seqcells]} { append t [targets $seqcells] }
  # headers
  set ronw {}
  append t "Headers (no header/switch cell in the hs or hd kit Liberty: figures are ours only).\n"
  append t "Measured by the characteriser itself (this report does not read reports/headers.txt), same deck as the\n"
  append t "Liberty: Ron = 50 mV / I(KAPWR) with SLEEP = 0, VPWR = VDD - 50 mV; Ion = I(KAPWR) with SLEEP = 0,\n"
  append t "VPWR = 0; Ioff = I(KAPWR) with SLEEP = VDD, VPWR = 0 (channel + junctions), gmin 1e-15; RC-extracted.\n"
  append t "W = total pfet_01v8_hvt width from the extracted netlist.\n"
  append t [format "  %-32s %-13s %6s %7s %8s %10s %11s %9s %10s %10s %9s\n" cell corner "W um" "area" "Ron ohm" "Ron*W" "Ron*area" "Ion mA" "Ion/W" "Ioff/W" "Ion/Ioff"]
  append t [format "  %-32s %-13s %6s %7s %8s %10s %11s %9s %10s %10s %9s\n" "" "" "" "um2" "" "ohm*um" "ohm*um2" "" "uA/um" "pA/um" ""]
  foreach {cell fam mode params} [::icary::char::cells] {
    if {[dict get [::icary::char::cellinfo $cell] class] ne "switch"} continue
    foreach corner [dict keys [::icary::char::config corners]] {
      set f [file join $datdir $cell.$corner.dat]
      if {![file isfile $f]} { error "kitcompare: no characterisation result $f (run make lib)" }
      set d [string trim [::icary::readfile $f]]
      set h [dict get $d header]
      set w [dict get $h wtotal]
      set ron [dict get $h ron]
      set a [dict get $d area]
      if {$corner eq $kcorner} { lappend ronw [expr {$ron * $w}] }
      append t [format "  %-32s %-13s %6.2f %7.2f %8.1f %10.0f %11.0f %9.3f %10.1f %10.3f %9.3g\n" $cell $corner $w $a $ron \
          [expr {$ron * $w}] [expr {$ron * $a}] [expr {[dict get $h ion] * 1e3}] [expr {[dict get $h ion] / $w * 1e6}] \
          [expr {[dict get $h ioff] / $w * 1e12}] [expr {[dict get $h ion] / [dict get $h ioff]}]]
    }
  }
  append t "\nWhere we are worse (ratio above 1 against a kit cell; fall energy left out, it is\n"
  append t "negative by convention), computed from the rows above:\n"
  foreach w $worse {
    lassign $w cell label name r
    append t [format "  %-34s %-24s vs %-28s %s\n" $cell $label $name $r]
  }
  append t "\nWhy (reasons, not measurements):\n"
  append t "  - devices: our pull-ups are pfet_01v8_hvt (KAPWR must leak little in standby) and pull-downs\n"
  append t "    nfet_01v8 (svt); hs cells use pfet_01v8 (svt) + nfet_01v8_lvt, so hs buffers are faster at\n"
  append t "    equal size and leak an order of magnitude more (leakage rows).  Against hd, which uses the\n"
  append t "    same hvt/svt pair, our delays are equal or shorter because our fingers are wider\n"
  append t "    (pfet 1.12 um, nfet 0.74 um per finger), which in turn raises input capacitance, internal\n"
  append t "    energy and leakage (more gate and channel width).\n"
  append t "  - area: the cells are drawn by our generator (static CMOS columns, met1 track router, a via\n"
  append t "    from KAPWR to the met2 track in every cell) on the 3.33 um hs row; the kit's hand layouts\n"
  append t "    are denser.  hd areas are on a 2.72 um row: the width line divides by each row height.\n"
  append t "  - isolation cells: NAND2/NOR2 + inverter, both inputs on full-size fingers, so the pin\n"
  append t "    capacitance is about twice hd's inputiso cells; the enable path holds the clamp even with\n"
  append t "    a floating data input.\n"
  append t "  - tie cells: one function per cell (HI or LO) and a pfet/nfet pair so that no gate is tied to a\n"
  append t "    rail; hs conb_1 gives HI and LO in one narrower cell (on VPWR, not on KAPWR).\n"
  append t "  - retention flip-flops: every pull-up is hvt and the path CLK -> ckn -> cks -> sb/rb -> qs/qbs\n"
  append t "    -> Q has five gates, the storage loop on minimum 0.42 um fingers (kept small so that KAPWR leaks\n"
  append t "    little): CLK->Q is 1.4-2x hd's.  The master closes three gates after CLK (ckn, cks, ckm), so\n"
  append t "    setup times come out small or negative and hold times positive.  D drives two full-size gates\n"
  append t "    (db, a): 3x the kit's D capacitance.  srdfrtp_1's SLEEP_B reaches two NANDs far apart in the\n"
  append t "    cell (slave clock gate and reset gate): its long route carries most of the 12 fF.  Retention\n"
  append t "    leakage is the KAPWR half (slave loop, clock gate, reset gate) with VPWR at 0; the normal\n"
  append t "    leakage adds the VPWR half (master, output driver).\n"
  append t "  - srlfdfxtp_1 (LFBFF): its fast slave gate and Q are pfet_01v8 / nfet_01v8_lvt, so it leaks more\n"
  append t "    awake than hd dfxtp_1 (one 1.12 um pfet_01v8 pull-up on Q, about 100 pA/um off) but less than\n"
  append t "    hs dfxtp_1; its CLK->Q rise is slower than srdfxtp_1's: a 1 is written through the sleep pfet\n"
  append t "    and the fast pull-up in series.  In retention the fast gate leaks through an off feedback or\n"
  append t "    sleep device in series, but the clock gate and slave gating (as srdfxtp_1's) keep its KAPWR\n"
  append t "    leakage near srdfxtp_1's.\n"
  if {[llength $ronw]} {
    append t [format "  - headers: no kit cell to compare; Ron*W at %s spans %.0f-%.0f ohm*um over the sizes,\n"  $kcorner [tcl::mathfunc::min {*}$ronw] [tcl::mathfunc::max {*}$ronw]]
    append t "    so the extracted wiring adds little to the channel resistance as the header grows.\n"
  }
  return $t
}

# targets -- the release-2 targets of the retention flip-flops, each with
# met / MISSED and the margin.  seqcells: {cell ours-figures columns ...}.
proc ::kitcompare::targets {seqcells} {
  set t "Release-2 targets (retention flip-flops; figures from the rows above):\n"
  set kits {}
  foreach {cell o cols} $seqcells {
    foreach c [lrange $cols 1 end] { dict set kits [lindex $c 0] [lindex $c 1] }
  }
  set hdx [dict get $kits "hd dfxtp_1"]
  foreach {cell o cols} $seqcells {
    set short [string map {sky130_icary_sc_hsr__ {}} $cell]
    set hsname [lindex [lindex $cols 1] 0]
    set hsk [lindex [lindex $cols 1] 1]
    # area <= 1.5 x the hs flip-flop of the same function
    set lim [expr {1.5 * [dict get $hsk area]}]
    append t [verdict "$short area <= 1.5 x $hsname" [dict get $o area] $lim um2 le]
    foreach {e key} {rise rise fall fall} {
      append t [verdict "$short CLK->Q $e <= hd dfxtp_1" [dict get $o $key] [dict get $hdx $key] ps le]
    }
    append t [verdict "$short KAPWR leakage in retention < hd dfxtp_1 leakage" [dict get $o leak_ret] [dict get $hdx leak] pW lt]
  }
  return "$t\n"
}

# verdict -- one target line: "name: ours v unit, target (le|lt) lim: met /
# MISSED by |v - lim| (x v/lim)".
proc ::kitcompare::verdict {name v lim unit op} {
  set met [expr {$op eq "le" ? $v <= $lim : $v < $lim}]
  set sym [expr {$op eq "le" ? "<=" : "<"}]
  return [format "  %-58s ours %8s %-3s target %s %8s: %s by %s %s (x%.2f of the target)\n" $name [fmt $v] $unit $sym [fmt $lim] \
      [expr {$met ? "met" : "MISSED"}] [fmt [expr {abs($v - $lim)}]] $unit [expr {double($v) / $lim}]]
}

# value -- a figure of a column; width = area / row height.
proc ::kitcompare::value {d key h} {
  if {$key eq "width"} {
    if {[dict get $d area] eq ""} { return "" }
    return [expr {[dict get $d area] / $h}]
  }
  if {[string match pin:* $key]} {
    set p [string range $key 4 end]
    if {[dict exists $d pins $p]} { return [dict get $d pins $p] }
    # enable pins are named differently across libraries (SLEEP / SLEEP_B)
    set alt [dict keys [dict get $d pins] SLEEP*]
    if {[string match SLEEP* $p] && [llength $alt]} { return [dict get $d pins [lindex $alt 0]] }
    return ""
  }
  if {[dict exists $d $key]} { return [dict get $d $key] }
  return ""
}
