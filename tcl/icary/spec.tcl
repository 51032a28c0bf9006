# spec.tcl -- the project's spec (spec/*.tcl): read and checked.
#
#   ::icary::spec::load FILE VAR ?dict|list? -> the value VAR is set to in FILE
#   ::icary::spec::targets ?FILE?       -> {reports <dict> targets <dict>}, checked
#   ::icary::spec::inventory ?FILE?     -> {blocks <list> inventory <dict>}, checked
#   ::icary::spec::signoff ?FILE?       -> the signoff dict, checked
#
# The spec files are data: each is evaluated in a safe interpreter (no file,
# exec or source), so code in them is an error, not a silent side effect.
# A malformed entry is an error naming the file, the entry and the field.

namespace eval ::icary::spec {
  variable dir [file join $::icary::root spec]
  # fields of a target: required, optional
  variable tfields {what side limit unit report reader source}
  variable topt {args best kit}
  variable sides {max min range}
  # readers of tcl/icary/unmet.tcl (kept here so that the spec can be
  # checked without loading them; tests/unmet.test compares the two lists)
  variable readers {headers header_density kitrow window balance floor ladder notch drv loop standby citime resim}
  # probe kinds of the inventory and their fields
  variable kinds {
    cell    {name}
    cells   {pattern count}
    bank    {name}
    file    {path}
    glob    {pattern count}
    grep    {path match}
    make    {target}
    fault   {match}
    libpin  {cell pin group}
    libattr {cell group attr}
  }
}

proc ::icary::spec::load {file var {shape dict}} {
  if {![file readable $file]} {
    return -code error "spec: $file is missing or unreadable"
  }
  set i [interp create -safe]
  try {
    if {[catch {interp eval $i [::icary::readfile $file]} m]} {
      return -code error "spec: $file is not plain Tcl data: $m"
    }
    if {[catch {interp eval $i [list set $var]} v]} {
      return -code error "spec: $file sets no \"$var\""
    }
  } finally {
    interp delete $i
  }
  if {$shape eq "dict" && [catch {dict size $v}]} {
    return -code error "spec: $file: \"$var\" is not a dict (name -> value)"
  }
  return $v
}

proc ::icary::spec::_num {v} { string is double -strict $v }

proc ::icary::spec::_bad {file id msg} {
  return -code error -level 2 "spec: [file tail [file dirname $file]]/[file tail $file]: $id: $msg"
}

# targets -- spec/targets.tcl read and checked.
proc ::icary::spec::targets {{file ""}} {
  variable dir
  variable tfields
  variable topt
  variable sides
  variable readers
  if {$file eq ""} { set file [file join $dir targets.tcl] }
  set reports [load $file reports]
  set targets [load $file targets]
  dict for {name r} $reports {
    if {[catch {dict size $r}] || ![dict exists $r path] || ![dict exists $r make]} {
      _bad $file "report $name" "needs {path <file> make <target>}"
    }
  }
  dict for {id t} $targets {
    if {[catch {dict size $t}]} { _bad $file "target $id" "is not a dict of fields" }
    foreach f $tfields {
      if {![dict exists $t $f] || [string trim [dict get $t $f]] eq ""} {
        _bad $file "target $id" "missing $f"
      }
    }
    dict for {f v} $t {
      if {$f ni $tfields && $f ni $topt} {
        _bad $file "target $id" "unknown field \"$f\" (allowed: [join [concat $tfields $topt] {, }])"
      }
    }
    set side [dict get $t side]
    if {$side ni $sides} {
      _bad $file "target $id" "side \"$side\" is not one of [join $sides {, }]"
    }
    set lim [dict get $t limit]
    if {$side eq "range"} {
      if {[llength $lim] != 2 || ![_num [lindex $lim 0]] || ![_num [lindex $lim 1]] \
          || [lindex $lim 0] > [lindex $lim 1]} {
        _bad $file "target $id" "limit \"$lim\" of side range must be {lo hi} with lo <= hi"
      }
    } elseif {![_num $lim]} {
      if {[llength $lim] % 2 || [llength $lim] == 0} {
        _bad $file "target $id" "limit \"$lim\" is neither a number nor {key number ...}"
      }
      foreach {k v} $lim {
        if {![_num $v]} { _bad $file "target $id" "limit of key $k \"$v\" is not a number" }
      }
    }
    foreach r [dict get $t report] {
      if {![dict exists $reports $r]} {
        _bad $file "target $id" "unknown report \"$r\" (known: [join [dict keys $reports] {, }])"
      }
    }
    if {[dict get $t reader] ni $readers} {
      _bad $file "target $id" "unknown reader \"[dict get $t reader]\" (known: [join $readers {, }])"
    }
    if {[dict exists $t best] && [dict get $t best] ni {min max}} {
      _bad $file "target $id" "best \"[dict get $t best]\" is not min or max"
    }
    if {[dict exists $t kit]} {
      set k [dict get $t kit]
      foreach f {lib cell figure value factor} {
        if {[catch {dict get $k $f} v] || $v eq ""} { _bad $file "target $id" "kit needs $f" }
      }
      if {[dict get $k lib] ni {hs hd}} { _bad $file "target $id" "kit lib \"[dict get $k lib]\" is not hs or hd" }
      if {![_num [dict get $k value]] || ![_num [dict get $k factor]]} {
        _bad $file "target $id" "kit value and factor must be numbers"
      }
      if {![_num $lim]} { _bad $file "target $id" "a kit figure needs a single-number limit" }
    }
  }
  return [dict create reports $reports targets $targets]
}

# inventory -- spec/inventory.tcl read and checked.
proc ::icary::spec::inventory {{file ""}} {
  variable dir
  variable kinds
  if {$file eq ""} { set file [file join $dir inventory.tcl] }
  set blocks [load $file blocks list]
  set inv [load $file inventory]
  dict for {id it} $inv {
    if {[catch {dict size $it}]} { _bad $file "item $id" "is not a dict of fields" }
    foreach f {what kind source} {
      if {![dict exists $it $f] || [string trim [dict get $it $f]] eq ""} {
        _bad $file "item $id" "missing $f"
      }
    }
    set kind [dict get $it kind]
    if {![dict exists $kinds $kind]} {
      _bad $file "item $id" "kind \"$kind\" is not one of [join [dict keys $kinds] {, }]"
    }
    set need [dict get $kinds $kind]
    foreach f $need {
      if {![dict exists $it $f] || [dict get $it $f] eq ""} { _bad $file "item $id" "kind $kind needs $f" }
    }
    dict for {f v} $it {
      if {$f ni [concat {what kind source} $need]} {
        _bad $file "item $id" "unknown field \"$f\" for kind $kind (allowed: [join [concat {what kind source} $need] {, }])"
      }
    }
    if {"count" in $need && (![string is integer -strict [dict get $it count]] || [dict get $it count] < 1)} {
      _bad $file "item $id" "count \"[dict get $it count]\" is not a whole number >= 1"
    }
  }
  return [dict create blocks $blocks inventory $inv]
}

# signoff -- spec/signoff.tcl read and checked (the shape the users need).
proc ::icary::spec::signoff {{file ""}} {
  variable dir
  if {$file eq ""} { set file [file join $dir signoff.tcl] }
  set s [load $file signoff]
  foreach k {corners rc sim char_full retention block pex kitcal liberty} {
    if {![dict exists $s $k]} { _bad $file signoff "missing $k" }
  }
  dict for {c v} [dict get $s corners] {
    if {![regexp {^(tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d)v(\d\d)$} $c]} {
      _bad $file "corner $c" "name is not like tt_025C_1v80"
    }
    foreach f {section temp vdd rc} {
      if {![dict exists $v $f]} { _bad $file "corner $c" "missing $f" }
    }
    if {![dict exists [dict get $s rc] [dict get $v rc]]} {
      _bad $file "corner $c" "rc \"[dict get $v rc]\" is not an RC corner of rc"
    }
  }
  foreach k {sim char_full} {
    foreach c [dict get $s $k] {
      if {![dict exists [dict get $s corners] $c]} { _bad $file $k "corner $c is not in corners" }
    }
  }
  foreach f {sta_corner standby_corners period io_fraction load driving_cell clock_uncertainty
             derate_early derate_late max_transition max_capacitance max_fanout place_density slew_margin_pct cap_margin_pct} {
    if {![dict exists [dict get $s block] $f]} { _bad $file block "missing $f" }
  }
  foreach {f lo hi} {standby_min_ratio 1 1e6 standby_off_max_frac 0 1 standby_on_min_frac 0 1 standby_step_V 0 0.5 standby_itl2 0 100000
                     standby_loop_min_frac 0 1 standby_full_max_devices 0 1e7 standby_xcheck_i_rel 0 10 standby_xcheck_v_abs 0 0.5
                     standby_tight_reltol 0 1e-3 standby_tight_abstol 0 1e-12} {
    if {![dict exists [dict get $s block] $f]} { _bad $file block "missing $f"
    } elseif {![_num [dict get $s block $f]] || [dict get $s block $f] <= $lo || [dict get $s block $f] > $hi} {
      _bad $file block "$f \"[dict get $s block $f]\" is not a number in ($lo, $hi]"
    } elseif {![dict exists [dict get $s block] sources $f]} { _bad $file block "no source for $f" }
  }
  set rf [expr {[dict exists $s block standby_refine] ? [dict get $s block standby_refine] : {}}]
  if {![llength $rf] || [lindex $rf 0] != 1 || [llength [lsearch -all -inline -not -regexp $rf {^[1-9][0-9]*$}]]} {
    _bad $file block "standby_refine \"$rf\" is not a list of whole numbers starting at 1"
  } elseif {![dict exists $s block sources standby_refine]} { _bad $file block "no source for standby_refine" }
  foreach f {default_max_transition delay slew_lower slew_upper} {
    if {![dict exists [dict get $s liberty] $f]} { _bad $file liberty "missing $f" }
  }
  if {![dict exists $s domain]} { _bad $file signoff "missing domain" }
  foreach f {activity drop_fraction wire_cap util util_min util_max period_min period_max max_core_um
             max_gates core_margin_x core_margin_y col_offset_sites col_pitch_sites lu_um} {
    if {![dict exists [dict get $s domain] $f]} { _bad $file domain "missing $f"
    } elseif {![_num [dict get $s domain $f]] || [dict get $s domain $f] <= 0} { _bad $file domain "$f \"[dict get $s domain $f]\" is not a number > 0"
    } elseif {![dict exists [dict get $s domain] sources $f]} { _bad $file domain "no source for $f" }
  }
  foreach c [expr {[dict exists $s domain sta_corners] ? [dict get $s domain sta_corners] : {}}] {
    if {![dict exists [dict get $s corners] $c]} { _bad $file domain "sta corner $c is not a corner of corners" }
  }
  if {![dict exists [dict get $s domain] sta_corners] || ![llength [dict get $s domain sta_corners]]} { _bad $file domain "missing sta_corners" }
  if {![dict exists [dict get $s domain] drop_corner] || ![dict exists [dict get $s corners] [dict get $s domain drop_corner]]} {
    _bad $file domain "drop_corner is missing or not a corner of corners"
  }
  foreach f {net_rel net_abs} {
    if {![dict exists [dict get $s pex] $f]} { _bad $file pex "missing $f"
    } elseif {![_num [dict get $s pex $f]] || [dict get $s pex $f] < 0} { _bad $file pex "$f \"[dict get $s pex $f]\" is not a number >= 0" }
  }
  foreach f {delay_rel trans_rel cap_rel mean_rel mean_abs} {
    if {![dict exists [dict get $s kitcal] $f]} { _bad $file kitcal "missing $f"
    } elseif {![_num [dict get $s kitcal $f]] || [dict get $s kitcal $f] <= 0 || [dict get $s kitcal $f] >= 1} {
      _bad $file kitcal "$f \"[dict get $s kitcal $f]\" is not a number between 0 and 1 (a fraction of the kit's figure)"
    } elseif {![dict exists [dict get $s kitcal] sources $f]} { _bad $file kitcal "no source for $f" }
  }
  return $s
}

# ---------------------------------------------------------------- in use
# uses -- compare the spec with the files that use its values.  Returns a
# list of mismatches {what spec used}, empty when every value agrees.
#   signoff  the signoff dict (spec/signoff.tcl)
#   targets  the targets dict (spec/targets.tcl, as ::icary::spec::targets)
#   root     the repository (default: this one)
proc ::icary::spec::uses {signoff targets {root ""}} {
  if {$root eq ""} { set root $::icary::root }
  set bad {}
  set cmp {{what spec used} {
    upvar bad bad
    if {[string is double -strict $spec] && [string is double -strict $used]} {
      if {abs($spec - $used) > 1e-9 * max(1.0, abs($spec))} { lappend bad [list $what $spec $used] }
    } elseif {$spec ne $used} {
      lappend bad [list $what $spec $used]
    }
  }}
  set corners [dict get $signoff corners]
  # char/config.tcl: corners, thresholds, max_transition, ci full
  set cc [load [file join $root char config.tcl] config]
  if {[lsort [dict keys [dict get $cc corners]]] ne [lsort [dict keys $corners]]} {
    lappend bad [list "corners (char/config.tcl)" [lsort [dict keys $corners]] [lsort [dict keys [dict get $cc corners]]]]
  }
  dict for {c v} $corners {
    if {![dict exists $cc corners $c]} continue
    foreach f {section temp vdd} {
      apply $cmp "corner $c $f (char/config.tcl)" [dict get $v $f] [dict get $cc corners $c $f]
    }
  }
  set lib [dict get $signoff liberty]
  apply $cmp "default_max_transition (char/config.tcl max_transition)" [dict get $lib default_max_transition] [dict get $cc max_transition]
  foreach {f k} {delay delay slew_lower slew_lower slew_upper slew_upper} {
    apply $cmp "threshold $f (char/config.tcl)" [dict get $lib $f] [dict get $cc thresholds $k]
  }
  apply $cmp "char_full (char/config.tcl ci full)" [lsort [dict get $signoff char_full]] [lsort [dict get $cc ci full]]
  # the committed Liberty: one file a corner, its header as the spec
  set libs [lsort [lmap f [glob -nocomplain [file join $root lib sky130_icary_sc_hsr__*.lib]] {
    regsub {^sky130_icary_sc_hsr__} [file rootname [file tail $f]] {}
  }]]
  set libs [lsearch -all -inline -regexp $libs {^(tt|ss|ff|sf|fs)_}]
  apply $cmp "corners (lib/*.lib)" [lsort [dict keys $corners]] $libs
  foreach c $libs {
    if {![dict exists $corners $c]} continue
    set t [::icary::readfile [file join $root lib sky130_icary_sc_hsr__$c.lib]]
    foreach {attr val} [list nom_temperature [dict get $corners $c temp] nom_voltage [dict get $corners $c vdd] \
        default_max_transition [dict get $lib default_max_transition] \
        input_threshold_pct_rise [dict get $lib delay] input_threshold_pct_fall [dict get $lib delay] \
        output_threshold_pct_rise [dict get $lib delay] output_threshold_pct_fall [dict get $lib delay] \
        slew_lower_threshold_pct_rise [dict get $lib slew_lower] slew_lower_threshold_pct_fall [dict get $lib slew_lower] \
        slew_upper_threshold_pct_rise [dict get $lib slew_upper] slew_upper_threshold_pct_fall [dict get $lib slew_upper]] {
      set used ""
      regexp -line "^\\s*$attr : (\\S+);" $t -> used
      apply $cmp "$attr (lib/sky130_icary_sc_hsr__$c.lib)" $val $used
    }
  }
  # mk/sim.mk: the simulation corners
  set used ""
  regexp -line {^SIM_CORNERS\s*:=\s*(.*)$} [::icary::readfile [file join $root mk sim.mk]] -> used
  apply $cmp "sim corners (mk/sim.mk SIM_CORNERS)" [lsort [dict get $signoff sim]] [lsort [string trim $used]]
  # char/retention.tcl: the retention corners; the canary spacing, notch
  # rate and re-simulation tolerance are the targets' limits
  set rc [load [file join $root char retention.tcl] retention]
  apply $cmp "retention corners (char/retention.tcl)" [dict get $signoff retention] [dict get $rc corners]
  set tg [dict get $targets targets]
  apply $cmp "canary_spacing limit mV (char/retention.tcl canary spacing, V)" \
      [dict get $tg canary_spacing limit] [expr {1000.0 * [dict get $rc canary spacing]}]
  apply $cmp "mm_notch limit % (char/retention.tcl mismatch notch_max)" \
      [dict get $tg mm_notch limit] [expr {100.0 * [dict get $rc mismatch notch_max]}]
  apply $cmp "resim limit % (char/config.tcl resim tolerance)" \
      [dict get $tg resim limit] [expr {100.0 * [dict get $cc resim tolerance]}]
  # the block: its SDC (evaluated with the SDC commands recorded), config.mk,
  # the STA and standby corners of mk/domain.mk and scripts/block_check.tcl
  set b [dict get $signoff block]
  set sdc [sdcvalues [file join $root block constraint.sdc]]
  dict for {f v} $sdc {
    apply $cmp "block $f (block/constraint.sdc)" [dict get $b $f] $v
  }
  set used ""
  regexp -line {^export PLACE_DENSITY\s*=\s*(\S+)} [::icary::readfile [file join $root block config.mk]] -> used
  apply $cmp "block place_density (block/config.mk PLACE_DENSITY)" [dict get $b place_density] $used
  foreach {f var} {slew_margin_pct SLEW_MARGIN cap_margin_pct CAP_MARGIN} {
    set used ""
    regexp -line "^export $var\\s*=\\s*(\\S+)" [::icary::readfile [file join $root block config.mk]] -> used
    apply $cmp "block $f (block/config.mk $var)" [dict get $b $f] $used
  }
  set mk [::icary::readfile [file join $root mk domain.mk]]
  set used ""
  regexp -line {^DOM_LIB\s*\?=.*__(\S+)\.lib\)} $mk -> used
  apply $cmp "block sta_corner (mk/domain.mk DOM_LIB)" [dict get $b sta_corner] $used
  set used {}
  if {[regexp -line {^DOM_STA_CORNERS\s*:=(.*)$} $mk -> l]} { set used [string trim $l] }
  apply $cmp "domain sta_corners (mk/domain.mk DOM_STA_CORNERS)" [dict get $signoff domain sta_corners] $used
  apply $cmp "block sta_corner (the first of mk/domain.mk DOM_STA_CORNERS)" [dict get $b sta_corner] [lindex $used 0]
  set used {}
  if {[regexp -line {^DOM_STANDBY_CORNERS\s*:=(.*)$} $mk -> l]} { set used [string trim $l] }
  apply $cmp "block standby_corners (mk/domain.mk DOM_STANDBY_CORNERS)" [lsort [dict get $b standby_corners]] [lsort $used]
  # RC corners: every corner's RC corner is extracted with the Magic style
  # and the OpenRCX rules the spec names
  set style [magicstyle $root]
  set rules [rcxrules $root]
  dict for {c v} $corners {
    set r [dict get $signoff rc [dict get $v rc]]
    apply $cmp "rc [dict get $v rc] magic extract style (sky130A.tech default; no script selects another)" \
        [dict get $r magic] $style
    apply $cmp "rc [dict get $v rc] spef rules (ORFS sky130hs RCX_RULES)" [dict get $r spef] $rules
  }
  return $bad
}

# sdcvalues -- the block SDC's values: the file evaluated in an interpreter
# whose SDC commands record their arguments
proc ::icary::spec::sdcvalues {file} {
  set i [interp create -safe]
  try {
    interp eval $i {
      array set rec {}
      foreach c {create_clock set_input_delay set_output_delay set_load set_driving_cell
                 set_clock_uncertainty set_timing_derate set_max_transition set_max_capacitance
                 set_max_fanout set_dont_touch} {
        proc $c args "lappend ::rec($c) \$args"
      }
      foreach c {get_nets get_ports get_clocks all_inputs all_outputs current_design} { proc $c args { return {} } }
    }
    interp eval $i [::icary::readfile $file]
    set rec [interp eval $i {array get rec}]
  } finally { interp delete $i }
  set v {}
  set opt {{call name} {
    set k [lsearch -exact $call $name]
    return [expr {$k < 0 ? "" : [lindex $call $k+1]}]
  }}
  set one {{rec cmd} {
    if {![dict exists $rec $cmd]} { return {} }
    return [lindex [dict get $rec $cmd] 0]
  }}
  set cc [apply $one $rec create_clock]
  set period [apply $opt $cc -period]
  dict set v period $period
  set in [apply $one $rec set_input_delay]
  set out [apply $one $rec set_output_delay]
  dict set v io_fraction [expr {$period eq "" || [lindex $in 0] eq "" ? "" : [lindex $in 0] / double($period)}]
  if {[lindex $out 0] ne "" && $period ne "" && abs([lindex $out 0] / double($period) - [dict get $v io_fraction]) > 1e-9} {
    dict set v io_fraction "input [lindex $in 0] / output [lindex $out 0] differ"
  }
  dict set v load [lindex [apply $one $rec set_load] 0]
  dict set v driving_cell [apply $opt [apply $one $rec set_driving_cell] -lib_cell]
  dict set v clock_uncertainty [lindex [apply $one $rec set_clock_uncertainty] 0]
  foreach {f flag} {derate_early -early derate_late -late} {
    dict set v $f ""
    if {[dict exists $rec set_timing_derate]} {
      foreach c [dict get $rec set_timing_derate] {
        if {$flag in $c} { dict set v $f [lindex [lsearch -all -inline -regexp $c {^[0-9.]+$}] 0] }
      }
    }
  }
  foreach {f cmd} {max_transition set_max_transition max_capacitance set_max_capacitance max_fanout set_max_fanout} {
    dict set v $f [lindex [apply $one $rec $cmd] 0]
  }
  return $v
}

# magicstyle -- the extract style Magic uses: the first style of the extract
# section of the sky130A tech file with its first variant (e.g. ngspice()),
# or "selected by a script" when one of our scripts runs `extract style`
proc ::icary::spec::magicstyle {root} {
  foreach f [concat [glob -nocomplain [file join $root scripts *.tcl]] [glob -nocomplain [file join $root block *.tcl]] \
      [glob -nocomplain [file join $root tcl icary *.tcl]] [glob -nocomplain [file join $root bank *.tcl]]] {
    if {[regexp -line {^\s*extract\s+style\s} [::icary::readfile $f]]} { return "selected by [file tail $f]" }
  }
  set tech [file join $::env(PDK_ROOT) $::env(PDK) libs.tech magic $::env(PDK).tech]
  set on 0
  foreach l [split [::icary::readfile $tech] \n] {
    if {[regexp {^extract\s*$} $l]} { set on 1; continue }
    if {$on && [regexp {^\s*style\s+(\S+)(?:\s+variants\s+\(([^)]*)\))?} $l -> name var]} {
      return "$name\($var\)"
    }
  }
  return "none found in $tech"
}

# rcxrules -- the OpenRCX rules file of the block's SPEF: the sky130hs
# platform's RCX_RULES unless block/config.mk sets its own
proc ::icary::spec::rcxrules {root} {
  if {[regexp -line {^\s*export\s+RCX_RULES\s*[:?]?=\s*(\S+)} [::icary::readfile [file join $root block config.mk]] -> r]} {
    return [file tail $r]
  }
  set cfg [file join $::env(FLOW_HOME) platforms sky130hs config.mk]
  if {[regexp -line {^\s*export\s+RCX_RULES\s*[:?]?=\s*(\S+)} [::icary::readfile $cfg] -> r]} {
    return [file tail $r]
  }
  return "no RCX_RULES in $cfg"
}
