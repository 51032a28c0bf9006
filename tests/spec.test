# spec.test -- the spec (spec/*.tcl) is well-formed data, a malformed entry
# is an error naming it, and every sign-off value equals what the files that
# use it use: char/config.tcl, the committed Liberty headers, mk/sim.mk,
# char/retention.tcl, block/constraint.sdc, block/config.mk, mk/domain.mk,
# scripts/block_check.tcl, the extraction's RC corner.  Each comparison has
# a case just past the spec's value, on the spec's side and on the user's,
# that must be reported; the kit figures of the targets are read again from
# the kit files.
# Run: tclsh tests/spec.test
source [file join [file dirname [file normalize [info script]]] lib testlib.tcl]
source [file join $::t::root tcl icary spec.tcl]

namespace eval ::sp {
  variable tmp [file join $::t::B tmp spec]
  variable n 0
  # a copy of a spec file with one exact text replaced (must occur)
  proc damaged {name from to} {
    variable tmp
    variable n
    set t [::icary::readfile [file join $::t::root spec $name]]
    if {[string first $from $t] < 0} { error "damaged: \"$from\" is not in spec/$name" }
    set f [file join $tmp [incr n]-$name]
    ::icary::writefile $f [string map [list $from $to] $t]
    return $f
  }
  proc err {script} {
    list [catch {uplevel 1 $script} m] $m
  }
  # a scratch repository holding copies of the files ::icary::spec::uses reads
  proc scratchroot {} {
    variable tmp
    variable n
    set r [file join $tmp root[incr n]]
    file mkdir $r
    foreach d {char lib mk block scripts tcl bank} {
      file copy [file join $::t::root $d] [file join $r $d]
    }
    return $r
  }
  proc edit {root rel from to} {
    set f [file join $root $rel]
    set t [::icary::readfile $f]
    if {[string first $from $t] < 0} { error "edit: \"$from\" is not in $rel" }
    ::icary::writefile $f [string map [list $from $to] $t]
  }
  # the names of the mismatches of uses (first element of each)
  proc whats {bad} { lmap b $bad {lindex $b 0} }
  variable S [::icary::spec::signoff]
  variable T [::icary::spec::targets]
}
file delete -force $::sp::tmp
file mkdir $::sp::tmp
::tcltest::temporaryDirectory $::sp::tmp

# ---- the files load and are well-formed
test spec-1.1 {spec/targets.tcl, spec/inventory.tcl and spec/signoff.tcl load and pass their checks} -body {
  list [expr {[dict size [dict get [::icary::spec::targets] targets]] > 20}] \
       [expr {[dict size [dict get [::icary::spec::inventory] inventory]] > 50}] \
       [dict exists [::icary::spec::signoff] block period]
} -result {1 1 1}

test spec-1.2 {every target names its source and every inventory item too} -body {
  set bad {}
  dict for {id t} [dict get $::sp::T targets] { if {![regexp {brief|issue \d+|kit|mission} [dict get $t source]]} { lappend bad $id } }
  dict for {id t} [dict get [::icary::spec::inventory] inventory] { if {![regexp {brief|issue \d+|mission} [dict get $t source]]} { lappend bad $id } }
  set bad
} -result {}

# ---- malformed entries: an error naming the entry and the field
test spec-2.1 {unknown side} -body {
  ::sp::err { ::icary::spec::targets [::sp::damaged targets.tcl "side max limit 4600" "side most limit 4600"] }
} -result {1 {spec: */*-targets.tcl: target header_ronw: side "most" is not one of max, min, range}} -match glob

test spec-2.2 {missing unit} -body {
  ::sp::err { ::icary::spec::targets [::sp::damaged targets.tcl "limit 4600 unit ohm.um" "limit 4600"] }
} -result {1 {spec: *: target header_ronw: missing unit}} -match glob

test spec-2.3 {unknown report} -body {
  ::sp::err { ::icary::spec::targets [::sp::damaged targets.tcl "report headers reader headers" "report header reader headers"] }
} -result {1 {spec: *: target header_ronw: unknown report "header" (known: *)}} -match glob

test spec-2.4 {unknown reader, a limit that is not a number, an unknown field} -body {
  list [::sp::err { ::icary::spec::targets [::sp::damaged targets.tcl "reader floor" "reader flor"] }] \
       [::sp::err { ::icary::spec::targets [::sp::damaged targets.tcl "side max limit 4600" "side max limit 4.6k"] }] \
       [::sp::err { ::icary::spec::targets [::sp::damaged targets.tcl "side max limit 4600" "side max limit 4600 limt 1"] }]
} -result {{1 {spec: *: target ret_floor: unknown reader "flor" (known: *)}} {1 {spec: *: target header_ronw: limit "4.6k" is neither a number nor {key number ...}}} {1 {spec: *: target header_ronw: unknown field "limt" *}}} -match glob

test spec-2.5 {a range limit needs {lo hi}, lo <= hi} -body {
  ::sp::err { ::icary::spec::targets [::sp::damaged targets.tcl "side min limit 99.9" "side range limit {99.9 99}"] }
} -result {1 {spec: *: target block_standby: limit "99.9 99" of side range must be {lo hi} with lo <= hi}} -match glob

test spec-2.6 {inventory: unknown kind, a kind without its field} -body {
  list [::sp::err { ::icary::spec::inventory [::sp::damaged inventory.tcl "kind make target pex" "kind maker target pex"] }] \
       [::sp::err { ::icary::spec::inventory [::sp::damaged inventory.tcl "kind make target pex" "kind make"] }]
} -result {{1 {spec: *: item make.pex: kind "maker" is not one of *}} {1 {spec: *: item make.pex: kind make needs target}}} -match glob

test spec-2.7 {a spec file holding code (exec) is an error, not run} -body {
  ::sp::err { ::icary::spec::targets [::sp::damaged targets.tcl "set reports \{" "exec touch [file join $::sp::tmp ran]\nset reports \{"] }
} -result {1 {spec: * is not plain Tcl data: invalid command name "exec"}} -match glob

test spec-2.8 {signoff: a corner with an RC corner the spec does not define} -body {
  ::sp::err { ::icary::spec::signoff [::sp::damaged signoff.tcl "vdd 1.60 rc nom\}\n    tt_100C" "vdd 1.60 rc max\}\n    tt_100C"] }
} -result {1 {spec: *: corner ss_100C_1v60: rc "max" is not an RC corner of rc}} -match glob

test spec-2.9 {signoff: the standby limits -- each missing, not a number, out of its range or without a source is an error} -body {
  set r {}
  foreach {from to} {
    "standby_min_ratio 10\n" ""
    "standby_off_max_frac 0.5\n" "standby_off_max_frac half\n"
    "standby_on_min_frac 0.98\n" "standby_on_min_frac 1.01\n"
    "standby_step_V 0.02\n" "standby_step_V 0\n"
    "      standby_min_ratio    \"ours" "      standby_min_rat    \"ours"
  } {
    lappend r [lindex [::sp::err { ::icary::spec::signoff [::sp::damaged signoff.tcl $from $to] }] 1]
  }
  set r
} -match glob -result {{spec: *: block: missing standby_min_ratio} {spec: *: block: standby_off_max_frac "half" is not a number in (0, 1]} {spec: *: block: standby_on_min_frac "1.01" is not a number in (0, 1]} {spec: *: block: standby_step_V "0" is not a number in (0, 0.5]} {spec: *: block: no source for standby_min_ratio}}

test spec-2.9.1 {signoff: issue 49's standby values -- each missing, out of its range, without a source, or a refine list not from 1, is an error} -body {
  set r {}
  foreach {from to} {
    "standby_loop_min_frac 0.8\n" ""
    "standby_loop_min_frac 0.8\n" "standby_loop_min_frac 1.2\n"
    "standby_xcheck_i_rel 0.15\n" "standby_xcheck_i_rel 0\n"
    "standby_xcheck_v_abs 0.025\n" "standby_xcheck_v_abs 0.6\n"
    "standby_full_max_devices 6000\n" "standby_full_max_devices many\n"
    "standby_tight_reltol 1e-4\n" "standby_tight_reltol 1e-2\n"
    "      standby_tight_abstol \"ours" "      standby_tight_abst \"ours"
    "standby_refine {1 4 16}\n" "standby_refine {4 16}\n"
    "standby_refine {1 4 16}\n" "standby_refine {1 4.5}\n"
  } {
    lappend r [lindex [::sp::err { ::icary::spec::signoff [::sp::damaged signoff.tcl $from $to] }] 1]
  }
  set r
} -match glob -result {{spec: *: block: missing standby_loop_min_frac} {spec: *: block: standby_loop_min_frac "1.2" is not a number in (0, 1]} {spec: *: block: standby_xcheck_i_rel "0" is not a number in (0, 10]} {spec: *: block: standby_xcheck_v_abs "0.6" is not a number in (0, 0.5]} {spec: *: block: standby_full_max_devices "many" is not a number in (0, 1e7]} {spec: *: block: standby_tight_reltol "1e-2" is not a number in (0, 1e-3]} {spec: *: block: no source for standby_tight_abstol} {spec: *: block: standby_refine "4 16" is not a list of whole numbers starting at 1} {spec: *: block: standby_refine "1 4.5" is not a list of whole numbers starting at 1}}

test spec-2.10 {signoff: the standby limits just inside their ranges load} -body {
  set f [::sp::damaged signoff.tcl "standby_on_min_frac 0.98\n" "standby_on_min_frac 1\n"]
  dict get [::icary::spec::signoff $f] block standby_on_min_frac
} -result 1

# ---- the values in use equal the spec's
test spec-3.1 {char/config.tcl, the Liberty headers, mk/sim.mk, char/retention.tcl, the block SDC, config.mk, STA and standby corners, RC corner: all equal the spec} -body {
  ::icary::spec::uses $::sp::S $::sp::T
} -result {}

test spec-3.2 {the block SDC read by its own commands: every value the spec lists is set} -body {
  set v [::icary::spec::sdcvalues [file join $::t::root block constraint.sdc]]
  lsort [lmap k [dict keys $v] {expr {[dict get $v $k] eq "" ? "$k unset" : $k}}]
} -result {clock_uncertainty derate_early derate_late driving_cell io_fraction load max_capacitance max_fanout max_transition period}

# a spec value moved just past what the files use: each is reported
set ::sp::cases {
  period 5.001 io_fraction 0.201 load 0.0051 driving_cell sky130_fd_sc_hs__buf_4
  clock_uncertainty 0.101 derate_early 0.949 derate_late 1.051 max_transition 1.001
  max_capacitance 1.401 max_fanout 17 place_density 0.61 sta_corner tt_100C_1v80
  slew_margin_pct 41 cap_margin_pct 39
}
set ::sp::i 0
foreach {f v} $::sp::cases {
  test spec-3.3.[incr ::sp::i] "block $f moved to $v in the spec: reported" -body {
    set s $::sp::S
    dict set s block $f $v
    expr {[lsearch -glob [::sp::whats [::icary::spec::uses $s $::sp::T]] "block $f *"] >= 0}
  } -result 1
}

test spec-3.4 {a corner's vdd, temperature or section moved: reported (char/config.tcl and the Liberty header)} -body {
  set r {}
  foreach {f v} {vdd 1.81 temp 26 section ff} {
    set s $::sp::S
    dict set s corners tt_025C_1v80 $f $v
    lappend r [lsort -unique [lmap w [::sp::whats [::icary::spec::uses $s $::sp::T]] {regsub { \(.*} $w {}}]]
  }
  set r
} -result {{{corner tt_025C_1v80 vdd} nom_voltage} {{corner tt_025C_1v80 temp} nom_temperature} {{corner tt_025C_1v80 section}}}

test spec-3.5 {Liberty defaults, simulation corners, retention corners, RC corner moved: reported} -body {
  set r {}
  set s $::sp::S; dict set s liberty default_max_transition 1.51
  lappend r [expr {[llength [::icary::spec::uses $s $::sp::T]] >= 6}]
  set s $::sp::S; dict set s liberty slew_upper 81
  lappend r [expr {[llength [::icary::spec::uses $s $::sp::T]] >= 11}]
  set s $::sp::S; dict set s sim {tt_025C_1v80}
  lappend r [::sp::whats [::icary::spec::uses $s $::sp::T]]
  set s $::sp::S; dict set s retention ss_100C temp 101
  lappend r [::sp::whats [::icary::spec::uses $s $::sp::T]]
  set s $::sp::S; dict set s rc nom magic ngspice(hrhc)
  lappend r [llength [::icary::spec::uses $s $::sp::T]]
  set s $::sp::S; dict set s rc nom spef rcx_patterns_max.rules
  lappend r [llength [::icary::spec::uses $s $::sp::T]]
} -result {1 1 {{sim corners (mk/sim.mk SIM_CORNERS)}} {{retention corners (char/retention.tcl)}} 5 5}

test spec-3.6 {target limits used by the checks moved just past: canary spacing, notch rate, re-simulation tolerance} -body {
  set r {}
  foreach {id v} {canary_spacing 5.1 mm_notch 1.01 resim 10.1} {
    set t $::sp::T
    dict set t targets $id limit $v
    lappend r [::sp::whats [::icary::spec::uses $::sp::S $t]]
  }
  set r
} -result {{{canary_spacing limit mV (char/retention.tcl canary spacing, V)}} {{mm_notch limit % (char/retention.tcl mismatch notch_max)}} {{resim limit % (char/config.tcl resim tolerance)}}}

test spec-3.7 {the user's side moved just past the spec: SDC period, late derate, simulation corners, a corner's vdd, an extract style selected by a script} -body {
  set root [::sp::scratchroot]
  ::sp::edit $root block/constraint.sdc "set period 5.0" "set period 5.001"
  ::sp::edit $root block/constraint.sdc "-late 1.05" "-late 1.06"
  ::sp::edit $root mk/sim.mk "SIM_CORNERS  := tt_025C_1v80 ss_100C_1v60" "SIM_CORNERS  := tt_025C_1v80"
  ::sp::edit $root char/config.tcl "temp 25 vdd 1.80 process" "temp 25 vdd 1.79 process"
  ::sp::edit $root scripts/magic_extract.tcl "  ext2spice lvs\n" "  extract style ngspice(hrhc)\n  ext2spice lvs\n"
  lsort -unique [lmap w [::sp::whats [::icary::spec::uses $::sp::S $::sp::T $root]] {regsub { \(.*} $w {}}]
} -result {{block derate_late} {block period} {corner tt_025C_1v80 vdd} {rc nom magic extract style} {sim corners}}

# ---- the kit figures the limits come from, read again from the kit files
source [file join $::t::root scripts kitcompare.tcl]
proc ::sp::kitvalue {k} {
  lassign [::icary::char::config kitcompare point] slew load
  set cell [dict get $k cell]
  set f [::kitcompare::figures [::kitcompare::libtext [dict get $k lib]] $cell $slew $load]
  switch -- [dict get $k figure] {
    window_r { return [expr {[dict get $f setup_r] + [dict get $f hold_r]}] }
    window_f { return [expr {[dict get $f setup_f] + [dict get $f hold_f]}] }
    default  { return [dict get $f [dict get $k figure]] }
  }
}
# kitok -- the spec's kit value within 0.1 % of the kit file's (the spec
# writes 4-5 digits) and its limit = value x factor within 0.1 %
proc ::sp::kitok {t} {
  set k [dict get $t kit]
  set v [kitvalue $k]
  set s [dict get $k value]
  set lim [dict get $t limit]
  set want [expr {$s * [dict get $k factor]}]
  return [expr {abs($s - $v) <= 1e-3 * abs($v) && abs($lim - $want) <= 1e-3 * abs($want)}]
}
test spec-4.1 {every kit figure of spec/targets.tcl equals the kit file's, and its limit is value x factor} -body {
  set r {}
  dict for {id t} [dict get $::sp::T targets] {
    if {[dict exists $t kit] && ![::sp::kitok $t]} { lappend r $id }
  }
  set r
} -result {}

test spec-4.2 {a kit value 0.2 % off, or a limit 0.2 % off its value x factor, is caught} -body {
  set t [dict get $::sp::T targets ff_area_dfxtp]
  set a $t; dict set a kit value [expr {[dict get $t kit value] * 1.002}]; dict set a limit [expr {[dict get $t limit] * 1.002}]
  set b $t; dict set b limit [expr {[dict get $t limit] * 1.002}]
  set c $t; dict set c limit [expr {[dict get $t limit] * 1.0009}]
  list [::sp::kitok $a] [::sp::kitok $b] [::sp::kitok $c]
} -result {0 0 1}

# ---- the kit: sky130A only
test spec-5.1 {setup with a kit name that is not sky130A (PDK=nokit) stops, naming it} -body {
  set r [catch {exec env PDK=nokit bash [file join $::t::root scripts setup.sh] [file join $::sp::tmp nodeinfo.txt] 2>@1} m]
  list $r [lindex [split $m \n] 0] [file exists [file join $::sp::tmp nodeinfo.txt]]
} -result {1 {setup: PDK=nokit is not supported: ICARY is drawn for sky130A only (set PDK=sky130A or leave it unset)} 0}

test spec-5.2 {the spec's corners are sections of the kit's combined model library} -body {
  set lib [::icary::readfile [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]]
  lmap c [dict keys [dict get $::sp::S corners]] {
    regexp -line "^\.lib [dict get $::sp::S corners $c section]\s*$" $lib
  }
} -result {1 1 1 1 1}

test spec-6.1 {the least core (domain core_min_w, core_min_h) is what block/pdn.tcl's met4 and met5 straps need: offset + the nets' widths + the spacings between them} -body {
  set p [::icary::readfile [file join $::t::root block pdn.tcl]]
  set need {}
  foreach layer {met4 met5} {
    regexp -line "^add_pdn_stripe -grid grid -layer $layer -width (\\S+) -pitch \\S+ -offset (\\S+) -spacing (\\S+) -nets \\{(\[^\}\]+)\\}" $p -> w o s nets
    set n [llength $nets]
    lappend need [format %.2f [expr {$o + $n * $w + ($n - 1) * $s}]]
  }
  set d [dict get [::icary::spec::signoff] domain]
  list $need [format %.2f [dict get $d core_min_w]] [format %.2f [dict get $d core_min_h]]
} -result {{28.74 18.60} 28.74 18.60}

foreach f [glob -nocomplain -directory $::sp::tmp *] { file delete -force $f }
::t::finish
