# unmet.tcl -- reports/unmet.txt: every figure of spec/targets.tcl not met
# and every item of spec/inventory.tcl not built, computed from the reports
# and the build (never typed).
#
#   ::icary::unmet::compute ?-option value ...?  -> dict
#       figures {{id key measured limit side unit what source} ...}  (not met)
#       items   {{id what missing source} ...}                      (not built)
#       nfig nmeasured nitems ninv
#     options (each defaults to the repository's file):
#       -root DIR  -targets FILE  -inventory FILE  -signoff FILE  -cells FILE
#   ::icary::unmet::text RESULT -> the text of reports/unmet.txt
#
# A report that is missing, or that its reader cannot read, is an error
# (the run fails): it is never a row.  A row is a figure measured and not
# met, or an item probed and not built.

namespace eval ::icary::unmet {
  variable lib sky130_icary_sc_hsr
  variable o
}
namespace eval ::icary::unmet::read {}
namespace eval ::icary::unmet::probe {}

proc ::icary::unmet::short {cell} {
  variable lib
  return [string map [list ${lib}__ {}] $cell]
}

# bad -- a report that cannot be read: an error naming it
proc ::icary::unmet::bad {path msg} {
  variable o
  set rel [string map [list [dict get $o -root]/ {}] $path]
  return -code error -level 2 "unmet: $rel: $msg"
}

proc ::icary::unmet::lines {path} {
  if {![file exists $path]} { bad $path "missing (a figure of the spec cannot be measured)" }
  return [split [::icary::readfile $path] \n]
}

proc ::icary::unmet::num {path v what} {
  if {![string is double -strict $v]} { bad $path "$what \"$v\" is not a number" }
  return $v
}

# ---------------------------------------------------------------- readers
# Each: read::NAME paths args -> {key value ...}; paths: the targets' reports.

# headers -- reports/headers.txt: a column of every header at a corner.
proc ::icary::unmet::read::headers {paths a} {
  set col [dict get {W 1 ron 3 ronw 8 extsch 10} [dict get $a column]]
  set out {}
  foreach l [::icary::unmet::lines [lindex $paths 0]] {
    if {![string match sky130_* $l]} continue
    set tk [regexp -all -inline {\S+} $l]
    if {[lindex $tk 2] ne [dict get $a corner]} continue
    dict set out [::icary::unmet::short [lindex $tk 0]] \
        [::icary::unmet::num [lindex $paths 0] [lindex $tk $col] "[dict get $a column] of [lindex $tk 0]"]
  }
  if {![dict size $out]} { ::icary::unmet::bad [lindex $paths 0] "no header at [dict get $a corner]" }
  return $out
}

# header_density -- pfet width (reports/headers.txt) / cell area (LEF SIZE)
proc ::icary::unmet::read::header_density {paths a} {
  lassign $paths hp lef
  set w [headers [list $hp] {column W corner tt_025C_1v80}]
  set t [join [::icary::unmet::lines $lef] \n]
  set out {}
  dict for {c wv} $w {
    set m "MACRO ${::icary::unmet::lib}__$c"
    set i [string first "$m\n" $t]
    if {$i < 0 || ![regexp -start $i {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $t -> sw sh]} {
      ::icary::unmet::bad $lef "no SIZE of $c"
    }
    dict set out $c [format %.3f [expr {$wv / ($sw * $sh)}]]
  }
  return $out
}

# kitsections -- reports/kit-compare.txt: cell -> {label {value ...} ...}
proc ::icary::unmet::kitsections {path} {
  set secs {}
  set cur ""
  foreach l [lines $path] {
    if {[regexp {^(sky130_icary_sc_hsr__\S+) \(} $l -> c]} { set cur [short $c]; continue }
    if {$l eq "" || [string index $l 0] ne " "} { set cur ""; continue }
    if {$cur eq ""} continue
    set tk [regexp -all -inline {\S+} $l]
    set i 0
    while {$i < [llength $tk] && ![regexp {^(-|-?[0-9.]+(e[-+]?\d+)?)$} [lindex $tk $i]]} { incr i }
    dict set secs $cur [join [lrange $tk 0 $i-1] " "] [lrange $tk $i end]
  }
  return $secs
}

# kitrow -- a row of each cell's section: args cells, row (the row label, a
# regexp), col (ours: our figure, kit1 / ratio1: the first kit cell's
# figure / ratio)
proc ::icary::unmet::read::kitrow {paths a} {
  set p [lindex $paths 0]
  set secs [::icary::unmet::kitsections $p]
  set idx [dict get {ours 0 kit1 1 ratio1 2} [dict get $a col]]
  set out {}
  foreach c [dict get $a cells] {
    if {![dict exists $secs $c]} { ::icary::unmet::bad $p "no section of $c" }
    set hit {}
    dict for {lab vs} [dict get $secs $c] {
      if {[regexp -- "^[dict get $a row]\$" $lab]} { lappend hit $lab $vs }
    }
    if {[llength $hit] != 2} { ::icary::unmet::bad $p "$c: not one row \"[dict get $a row]\" ([expr {[llength $hit] / 2}] found)" }
    set v [string trimleft [lindex $hit 1 $idx] x]
    dict set out $c [::icary::unmet::num $p $v "$c [lindex $hit 0] [dict get $a col]"]
  }
  return $out
}

# window -- setup + hold of D for the edge (r|f), each cell
proc ::icary::unmet::read::window {paths a} {
  set e [dict get $a edge]
  set s [kitrow $paths [dict create cells [dict get $a cells] row "setup D $e ps" col ours]]
  set h [kitrow $paths [dict create cells [dict get $a cells] row "hold D $e ps" col ours]]
  set out {}
  dict for {c v} $s { dict set out $c [format %.1f [expr {$v + [dict get $h $c]}]] }
  return $out
}

# rettable -- reports/retention.txt, the summary table: rows of tokens
proc ::icary::unmet::rettable {path} {
  set rows {}
  set on 0
  foreach l [lines $path] {
    if {[regexp {^cell\s+corner\s+ret\s+hold1\s+hold0} $l]} { set on 1; continue }
    if {!$on} continue
    if {$l eq ""} break
    lappend rows [regexp -all -inline {\S+} $l]
  }
  if {![llength $rows]} { bad $path "no summary table (cell corner ret hold1 hold0 ...)" }
  return $rows
}

# balance -- |hold1 - hold0| of cells at corner (a d figure as published)
proc ::icary::unmet::read::balance {paths a} {
  set p [lindex $paths 0]
  set out {}
  foreach tk [::icary::unmet::rettable $p] {
    set c [::icary::unmet::short [lindex $tk 0]]
    if {$c ni [dict get $a cells] || [lindex $tk 1] ne [dict get $a corner]} continue
    set h1 [::icary::unmet::num $p [string trimright [lindex $tk 3] d] "hold1 of $c"]
    set h0 [::icary::unmet::num $p [string trimright [lindex $tk 4] d] "hold0 of $c"]
    dict set out $c [expr {abs($h1 - $h0)}]
  }
  foreach c [dict get $a cells] {
    if {![dict exists $out $c]} { ::icary::unmet::bad $p "no row of $c at [dict get $a corner]" }
  }
  return $out
}

# floor -- retention voltage / loop floor of every row
proc ::icary::unmet::read::floor {paths a} {
  set p [lindex $paths 0]
  set out {}
  foreach tk [::icary::unmet::rettable $p] {
    set c [::icary::unmet::short [lindex $tk 0]]
    set r [::icary::unmet::num $p [lindex $tk 2] "ret of $c"]
    set f [::icary::unmet::num $p [lindex $tk 7] "floor of $c"]
    if {$f <= 0} { ::icary::unmet::bad $p "floor of $c [lindex $tk 1] is $f" }
    dict set out "$c [lindex $tk 1]" [format %.2f [expr {double($r) / $f}]]
  }
  return $out
}

# ladder -- the smallest gap of every canary ladder point (retention.txt and
# retention-corners.txt canary tables); a point in both keeps the smaller
proc ::icary::unmet::read::ladder {paths a} {
  set out {}
  foreach p $paths {
    set on 0
    set n 0
    foreach l [::icary::unmet::lines $p] {
      if {[regexp {^core\s+state\s+(corner|point)\s+core\s+steps\s+gaps\s+order} $l]} { set on 1; continue }
      if {!$on} continue
      if {$l eq "" || [string index $l 0] eq "#"} { set on 0; continue }
      set tk [regexp -all -inline {\S+} $l]
      if {[llength $tk] < 7} { ::icary::unmet::bad $p "ladder row \"$l\"" }
      set gaps [split [lindex $tk 5] /]
      foreach g $gaps { ::icary::unmet::num $p $g "gap" }
      set k "[::icary::unmet::short [lindex $tk 0]] [lindex $tk 1] [lindex $tk 2]"
      set m [tcl::mathfunc::min {*}$gaps]
      if {![dict exists $out $k] || $m < [dict get $out $k]} { dict set out $k $m }
      incr n
    }
    if {!$n} { ::icary::unmet::bad $p "no canary ladder table" }
  }
  return $out
}

# notch -- reports/mismatch.txt order notches: percent of every pair
proc ::icary::unmet::read::notch {paths a} {
  set p [lindex $paths 0]
  set out {}
  set on 0
  foreach l [::icary::unmet::lines $p] {
    if {[regexp {^corner\s+core\s+state\s+pair\s+notch} $l]} { set on 1; continue }
    if {!$on} continue
    if {$l eq ""} break
    set tk [regexp -all -inline {\S+} $l]
    dict set out "[lindex $tk 0] [::icary::unmet::short [lindex $tk 1]] [lindex $tk 2] [lindex $tk 3]" \
        [::icary::unmet::num $p [string trimright [lindex $tk 4] %] notch]
  }
  if {![dict size $out]} { ::icary::unmet::bad $p "no order-notch table" }
  return $out
}

# drv -- reports/mismatch.txt at a corner: column sd or mean (the DRV
# mean/sd/min/max of each cell) or N=... (the block table); cells whose name
# matches an exclude glob (canaries) are left out
proc ::icary::unmet::read::drv {paths a} {
  set p [lindex $paths 0]
  set corner [dict get $a corner]
  set col [dict get $a column]
  set excl [expr {[dict exists $a exclude] ? [dict get $a exclude] : {*c[01]s[0-9]_* *c[01]b[0-9]_*}}]
  set out {}
  set sec ""
  set hdr {}
  foreach l [::icary::unmet::lines $p] {
    if {[regexp {^# (\S+_\d+C)$} $l -> sec]} continue
    if {[regexp {^corner\s+cell\s+max\s+N=} $l]} { set hdr [regexp -all -inline {\S+} $l]; set sec block; continue }
    if {![string match sky130_* $l] && ![regexp {^\S+_\d+C\s+sky130_} $l]} continue
    set tk [regexp -all -inline {\S+} $l]
    if {$col in {sd mean} && $sec eq $corner && [string match sky130_* $l]} {
      set c [lindex $tk 0]
      set i [dict get {mean 0 sd 1} $col]
      set v [lindex [split [lindex $tk end] /] $i]
    } elseif {$sec eq "block" && [lindex $tk 0] eq $corner && [set j [lsearch -exact $hdr $col]] >= 0} {
      set c [lindex $tk 1]
      set v [lindex $tk $j]
    } else {
      continue
    }
    set skip 0
    foreach g $excl { if {[string match $g $c]} { set skip 1 } }
    if {$skip} continue
    dict set out [::icary::unmet::short $c] [::icary::unmet::num $p $v "$col of $c at $corner"]
  }
  if {![dict size $out]} { ::icary::unmet::bad $p "no $col of any cell at $corner" }
  return $out
}

# loop -- reports/closed-loop.txt: xopen of a policy, every corner (or one)
proc ::icary::unmet::read::loop {paths a} {
  set p [lindex $paths 0]
  set out {}
  foreach l [::icary::unmet::lines $p] {
    if {$l eq "" || [string index $l 0] eq "#" || [string match corner* $l]} continue
    set tk [regexp -all -inline {\S+} $l]
    if {[lindex $tk 1] ne [dict get $a policy]} continue
    if {[dict exists $a corner] && [lindex $tk 0] ne [dict get $a corner]} continue
    dict set out [lindex $tk 0] [::icary::unmet::num $p [lindex $tk end] "xopen of [lindex $tk 0]"]
  }
  if {![dict size $out]} { ::icary::unmet::bad $p "no row of policy [dict get $a policy]" }
  return $out
}

# standby -- reports/block-standby.txt: reduction (%) at a corner
proc ::icary::unmet::read::standby {paths a} {
  set p [lindex $paths 0]
  foreach l [::icary::unmet::lines $p] {
    set tk [regexp -all -inline {\S+} $l]
    if {[lindex $tk 0] eq [dict get $a corner]} {
      return [list [dict get $a corner] [::icary::unmet::num $p [lindex $tk 5] "reduct_% at [dict get $a corner]"]]
    }
  }
  ::icary::unmet::bad $p "no row of [dict get $a corner]"
}

# citime -- reports/ci-times.txt: "clean_clone_s <s>" (make + make test on a
# clean clone, 2 cores), in minutes
proc ::icary::unmet::read::citime {paths a} {
  set p [lindex $paths 0]
  foreach l [::icary::unmet::lines $p] {
    if {[regexp {^clean_clone_s\s+(\S+)} $l -> s]} {
      return [list clean_clone [format %.1f [expr {[::icary::unmet::num $p $s clean_clone_s] / 60.0}]]]
    }
  }
  ::icary::unmet::bad $p "no clean_clone_s line (make ci-record writes it)"
}

# resim -- build/reports/char/resim.txt: the worst error (%) over the
# re-simulated arcs of each corner ("<cell>.<corner> pass worst  1.23 %")
proc ::icary::unmet::read::resim {paths a} {
  set p [lindex $paths 0]
  set out {}
  foreach l [::icary::unmet::lines $p] {
    if {[regexp {^\S+\.(\S+)\s+(pass|FAIL)\s+worst\s+(\S+)\s*%} $l -> corner - v]} {
      ::icary::unmet::num $p $v "worst of $corner"
      if {![dict exists $out $corner] || $v > [dict get $out $corner]} { dict set out $corner $v }
    }
  }
  if {![dict size $out]} { ::icary::unmet::bad $p "no \"<cell>.<corner> pass|FAIL worst N %\" line" }
  return $out
}

# ---------------------------------------------------------------- probes
# Each: probe::KIND item -> "" when built, else what is missing.

proc ::icary::unmet::path {rel} { variable o; return [file join [dict get $o -root] $rel] }
proc ::icary::unmet::B {args} { variable o; return [file join [dict get $o -root] build {*}$args] }

proc ::icary::unmet::total0 {f} {
  if {![file exists $f]} { return 0 }
  return [regexp -line {^total 0$} [::icary::readfile $f]]
}
# drcclean -- both decks' reports of a layout say total 0
proc ::icary::unmet::drcclean {name} {
  return [expr {[total0 [B reports drc $name.magic.txt]] && [total0 [B reports drc $name.klayout.txt]]}]
}
proc ::icary::unmet::keyline {f re} {
  if {![file exists $f]} { return 0 }
  return [regexp -line $re [::icary::readfile $f]]
}

# cellnames -- the cells of cells/cells.tcl (or the -cells copy)
proc ::icary::unmet::cellnames {} {
  variable o
  variable cellcache
  if {![info exists cellcache]} {
    set i [interp create]
    try {
      interp eval $i {namespace eval ::icary {}}
      interp eval $i [list source [dict get $o -cells]]
      set cellcache [lmap {n f m p} [interp eval $i {set ::icary::cells}] {list $n $f}]
    } finally { interp delete $i }
  }
  return [lmap c $cellcache {lindex $c 0}]
}

# cellclass -- the class of a cell's definition (cells/<family>/definition.tcl)
proc ::icary::unmet::cellclass {cell} {
  variable cellcache
  cellnames
  foreach c $cellcache {
    if {[lindex $c 0] eq $cell} {
      set d [::icary::spec::load [path cells/[lindex $c 1]/definition.tcl] definition]
      return [dict get $d class]
    }
  }
  return ""
}

# libs -- the committed Liberty text of every corner: corner -> text
proc ::icary::unmet::libs {} {
  variable o
  variable libcache
  variable lib
  if {![info exists libcache]} {
    set libcache {}
    foreach c [dict keys [dict get $o signoff corners]] {
      set f [path lib/${lib}__$c.lib]
      dict set libcache $c [expr {[file exists $f] ? [::icary::readfile $f] : ""}]
    }
  }
  return $libcache
}

# views -- the cells the committed LEF and Verilog models hold (read once):
#   lef: its MACROs; v / pp: the modules of cells/*/*.functional.v / .pp.v
proc ::icary::unmet::views {} {
  variable viewcache
  variable lib
  if {![info exists viewcache]} {
    set lef [path lef/$lib.lef]
    set m [expr {[file exists $lef] ? [regexp -all -inline -line {^\s*MACRO (\S+)\s*$} [::icary::readfile $lef]] : {}}]
    set viewcache [dict create lef [lmap {- n} $m {set n}] v {} pp {}]
    foreach f [glob -nocomplain [path cells]/*/*.v] {
      set kind [expr {[string match *.functional.pp.v $f] ? "pp" : [string match *.functional.v $f] ? "v" : ""}]
      if {$kind eq ""} continue
      foreach {- n} [regexp -all -inline -line {^module (\S+) \(} [::icary::readfile $f]] { dict lappend viewcache $kind $n }
    }
  }
  return $viewcache
}

# abutcells -- the cells placed in the abutment row (its GDS structures)
proc ::icary::unmet::abutcells {} {
  variable abutcache
  if {![info exists abutcache]} {
    set f [B gds row_abut.gds]
    set abutcache [expr {[file exists $f] ? [dict keys [dict get [::icary::gds::read $f] cells]] : {}}]
  }
  return $abutcache
}

# abutrows -- reports/abutment.txt (issue 41): the rows of one cell, each
# {side row ours edges total klayout magic verdict}; a missing report or a
# line that is not understood is an error, never a pass
proc ::icary::unmet::abutrows {cell} {
  set f [path reports/abutment.txt]
  if {![file exists $f]} { bad $f "missing (make abutment)" }
  set rows {}
  set head 0
  set ln 0
  foreach l [split [::icary::readfile $f] \n] {
    incr ln
    if {$l eq "" || [string match #* $l]} continue
    if {[regexp {^cell\s+side\s+row\s+ours\s+edges\s+profiles\s+KLayout\s+Magic\s+verdict$} $l]} { set head 1; continue }
    if {[regexp {^(kit none|kit (klayout|magic) \S+ \d+ \S.*|latch-up apart: .*|not checked: .*|summary: .*)$} $l]} continue
    if {!$head || ![regexp {^(\S+)\s+(left|right)\s+(N|MX)\s+(drawn|mirrored)\s+(\d+)/(\d+)\s+\d+/\d+\s+(\S+)\s+(\S+)\s+(clean|errors|not checked)$} $l -> c side row ours e t k m v]} {
      bad $f "line $ln is not understood: \"$l\""
    }
    if {$c eq [short $cell]} { lappend rows [list $side $row $ours $e $t $k $m $v] }
  }
  if {!$head} { bad $f "no table header" }
  return $rows
}

# abutclean -- every side, row and drawn/mirrored state of the cell is in
# reports/abutment.txt, every kit edge checked, no marker in either deck
proc ::icary::unmet::abutclean {cell} {
  set rows [abutrows $cell]
  set seen {}
  foreach r $rows {
    lassign $r side row ours e t k m v
    if {$v ne "clean" || $e != $t || $k ne "0" || $m ne "0"} { return 0 }
    dict set seen [list $side $row $ours] 1
  }
  return [expr {[dict size $seen] == 8}]
}

# routed -- the routed blocks' reports that list the cell
proc ::icary::unmet::routed {cell} {
  variable o
  set in {}
  foreach r [dict get $o blocks] {
    set f [path $r]
    if {[file exists $f] && [regexp -line "^\\s*$cell\\s+\\d+" [::icary::readfile $f]]} { lappend in $r }
  }
  return $in
}

proc ::icary::unmet::probe::k_cell {it} {
  set c [dict get $it name]
  if {$c ni [::icary::unmet::cellnames]} { return "not in cells/cells.tcl" }
  set miss {}
  if {![file exists [::icary::unmet::B gds $c.gds]]} { lappend miss GDS }
  if {![::icary::unmet::drcclean tapped_$c]} { lappend miss DRC }
  if {![::icary::unmet::keyline [::icary::unmet::B reports lvs $c.txt] {^match 1$}]} { lappend miss LVS }
  if {[::icary::unmet::cellclass $c] eq "tap"} {
    # no devices, no logic: its stated DC test is the well-bias check of
    # a row of our taps (tests/wellbias.test)
    if {![::icary::unmet::keyline [::icary::unmet::B reports wellbias row_template.txt] {^ok 1$}]} {
      lappend miss "well-bias check"
    }
  } else {
    foreach k [dict get $::icary::unmet::o signoff sim] {
      if {![::icary::unmet::keyline [::icary::unmet::B reports sim $c.$k.txt] {^ok 1$}]} { lappend miss "extracted simulation $k" }
    }
  }
  if {$c ni [::icary::unmet::abutcells] || ![::icary::unmet::drcclean row_abut]} { lappend miss abutment }
  if {![::icary::unmet::abutclean $c]} { lappend miss "abutment beside kit cells" }
  if {![llength [::icary::unmet::routed $c]]} { lappend miss "routed block" }
  set views [::icary::unmet::views]
  if {$c ni [dict get $views lef]} { lappend miss LEF }
  dict for {k t} [::icary::unmet::libs] {
    if {[string first "cell (\"$c\")" $t] < 0} { lappend miss "Liberty $k" }
  }
  foreach {kind what} {v Verilog pp "Verilog with power pins"} {
    if {$c ni [dict get $views $kind]} { lappend miss $what }
  }
  if {![llength [glob -nocomplain [::icary::unmet::path cells]/*/$c.spice]]} { lappend miss "SPICE schematic" }
  if {[llength $miss]} { return "not passing or missing: [join $miss {, }]" }
  return ""
}

proc ::icary::unmet::probe::k_cells {it} {
  set m [lsearch -all -inline -glob [::icary::unmet::cellnames] [dict get $it pattern]]
  set bad {}
  foreach c $m {
    set r [k_cell [dict create name $c]]
    if {$r ne ""} { lappend bad "[::icary::unmet::short $c] $r" }
  }
  set ok [expr {[llength $m] - [llength $bad]}]
  if {$ok >= [dict get $it count]} { return "" }
  set s "$ok built of [dict get $it count] needed"
  if {[llength $bad]} { append s " ([join $bad {; }])" }
  return $s
}

proc ::icary::unmet::probe::k_bank {it} {
  set b [dict get $it name]
  set miss {}
  if {![::icary::unmet::drcclean $b]} { lappend miss DRC }
  if {![::icary::unmet::keyline [::icary::unmet::B reports lvs $b.txt] {^match 1$}]} { lappend miss LVS }
  foreach k [dict keys [dict get $::icary::unmet::o signoff retention]] {
    if {![::icary::unmet::keyline [::icary::unmet::B reports bank $b.$k.order.txt] {^ok 1$}]} { lappend miss "order $k" }
  }
  if {![file exists [::icary::unmet::path lef/$b.lef]]} { lappend miss LEF }
  if {![llength [::icary::unmet::routed $b]]} { lappend miss "routed block" }
  if {[llength $miss]} { return "not passing or missing: [join $miss {, }]" }
  return ""
}

proc ::icary::unmet::probe::k_file {it} {
  set f [::icary::unmet::path [dict get $it path]]
  if {[::file exists $f] && [::file size $f] > 0} { return "" }
  return "no [dict get $it path]"
}

proc ::icary::unmet::probe::k_glob {it} {
  set n [llength [::glob -nocomplain [::icary::unmet::path [dict get $it pattern]]]]
  if {$n >= [dict get $it count]} { return "" }
  return "$n of [dict get $it count] files [dict get $it pattern]"
}

proc ::icary::unmet::probe::k_grep {it} {
  set f [::icary::unmet::path [dict get $it path]]
  if {![::file exists $f]} { return "no [dict get $it path]" }
  if {[regexp -line -- [dict get $it match] [::icary::readfile $f]]} { return "" }
  return "[dict get $it path] has no \"[dict get $it match]\""
}

# make -- the targets of the Makefile, from make's database (one run)
# (make's database takes 2 s to print: it is kept a process for the same
# root and the same Makefile and mk/*.mk -- names, sizes, times)
proc ::icary::unmet::probe::k_make {it} {
  variable targets
  variable makedb
  if {![info exists targets]} {
    set root [dict get $::icary::unmet::o -root]
    set stamp [list $root]
    foreach f [lsort [concat [glob -nocomplain -directory $root Makefile] [glob -nocomplain -directory [file join $root mk] *.mk]]] {
      lappend stamp $f [file size $f] [file mtime $f]
    }
    if {[info exists makedb] && [lindex $makedb 0] eq $stamp} {
      set targets [lindex $makedb 1]
    } else {
      set env [array get ::env]
      foreach v {MAKEFLAGS MAKELEVEL MFLAGS} { catch {unset ::env($v)} }
      try {
        catch {exec make -C $root -pRrq -j1 .ICARY_NO_SUCH_TARGET 2>/dev/null} db
      } finally { array set ::env $env }
      set targets {}
      foreach l [split $db \n] {
        if {[regexp {^([A-Za-z][A-Za-z0-9_.-]*):} $l -> t]} { dict set targets $t 1 }
      }
      if {![dict exists $targets test]} {
        return -code error "unmet: make's database lists no target \"test\": the Makefile cannot be read"
      }
      set makedb [list $stamp $targets]
    }
  }
  if {[dict exists $targets [dict get $it target]]} { return "" }
  return "no make target [dict get $it target]"
}

proc ::icary::unmet::probe::k_fault {it} {
  set f [::icary::unmet::path reports/mutants.txt]
  if {![::file exists $f]} { return -code error "unmet: reports/mutants.txt is missing" }
  foreach l [split [::icary::readfile $f] \n] {
    if {[regexp {^(.*?)\s{2,}(\S.*?)\s{2,}(yes|no)(\s|$)} $l -> dmg chk caught]
        && [regexp -- [dict get $it match] $dmg] && $caught eq "yes"} { return "" }
  }
  return "no damaged copy caught in reports/mutants.txt"
}

# libcell -- the parsed cell group of a Liberty text ("" if absent)
proc ::icary::unmet::libcell {text cell} {
  if {[string first "cell (\"$cell\")" $text] < 0} { return "" }
  return [::icary::char::parse [::icary::char::cellsection $text $cell]]
}

proc ::icary::unmet::probe::k_libpin {it} {
  set miss {}
  dict for {k t} [::icary::unmet::libs] {
    set cg [::icary::unmet::libcell $t [dict get $it cell]]
    set ok 0
    if {$cg ne ""} {
      foreach p [::icary::char::groups $cg pin [dict get $it pin]] {
        if {[llength [::icary::char::groups $p [dict get $it group]]]} { set ok 1 }
      }
    }
    if {!$ok} { lappend miss $k }
  }
  if {![llength $miss]} { return "" }
  return "no [dict get $it group] in pin [dict get $it pin] of [::icary::unmet::short [dict get $it cell]] in the Liberty [join $miss {, }]"
}

proc ::icary::unmet::probe::k_libattr {it} {
  set miss {}
  dict for {k t} [::icary::unmet::libs] {
    set cg [::icary::unmet::libcell $t [dict get $it cell]]
    set gs [expr {$cg eq "" ? {} : [::icary::char::groups $cg [dict get $it group]]}]
    set ok [llength $gs]
    foreach g $gs {
      if {[::icary::char::attr $g [dict get $it attr]] eq ""} { set ok 0 }
    }
    if {!$ok} { lappend miss $k }
  }
  if {![llength $miss]} { return "" }
  return "[dict get $it group] of [::icary::unmet::short [dict get $it cell]] without [dict get $it attr] in the Liberty [join $miss {, }]"
}

# ---------------------------------------------------------------- compute

# check -- is a measured value within its limit?
proc ::icary::unmet::met {side lim v} {
  switch -- $side {
    max   { return [expr {$v <= $lim}] }
    min   { return [expr {$v >= $lim}] }
    range { return [expr {$v >= [lindex $lim 0] && $v <= [lindex $lim 1]}] }
  }
}

proc ::icary::unmet::compute {args} {
  variable o
  variable cellcache
  variable libcache
  catch {unset cellcache}
  catch {unset libcache}
  catch {unset ::icary::unmet::abutcache}
  catch {unset ::icary::unmet::viewcache}
  catch {unset ::icary::unmet::probe::targets}
  set root $::icary::root
  set o [dict create -root $root -targets [file join $root spec targets.tcl] \
      -inventory [file join $root spec inventory.tcl] -signoff [file join $root spec signoff.tcl] \
      -cells [file join $root cells cells.tcl]]
  foreach {k v} $args {
    if {![dict exists $o $k]} {
      return -code error "unmet: unknown option \"$k\" (allowed: [join [dict keys $o] {, }])"
    }
    dict set o $k $v
  }
  set t [::icary::spec::targets [dict get $o -targets]]
  set inv [::icary::spec::inventory [dict get $o -inventory]]
  dict set o signoff [::icary::spec::signoff [dict get $o -signoff]]
  dict set o blocks [dict get $inv blocks]
  set reports [dict get $t reports]
  set figs {}
  set nmeas 0
  dict for {id tg} [dict get $t targets] {
    set paths [lmap r [dict get $tg report] {file join [dict get $o -root] [dict get $reports $r path]}]
    set a [expr {[dict exists $tg args] ? [dict get $tg args] : {}}]
    set vals [read::[dict get $tg reader] $paths $a]
    if {![dict size $vals]} { return -code error "unmet: target $id: its reader found no value" }
    if {[dict exists $tg best]} {
      set bk ""
      dict for {k v} $vals {
        if {$bk eq "" || ([dict get $tg best] eq "min" ? $v < $bv : $v > $bv)} { set bk $k; set bv $v }
      }
      set vals [list "best of [dict size $vals] ($bk)" $bv]
    }
    set side [dict get $tg side]
    set lim [dict get $tg limit]
    dict for {k v} $vals {
      incr nmeas
      set l $lim
      if {$side ne "range" && ![string is double -strict $lim]} {
        if {![dict exists $lim $k]} { return -code error "unmet: target $id: no limit for $k in \"$lim\"" }
        set l [dict get $lim $k]
      }
      if {![met $side $l $v]} {
        lappend figs [list $id $k $v $l $side [dict get $tg unit] [dict get $tg what] [dict get $tg source]]
      }
    }
  }
  set items {}
  dict for {id it} [dict get $inv inventory] {
    set r [probe::k_[dict get $it kind] $it]
    if {$r ne ""} { lappend items [list $id [dict get $it what] $r [dict get $it source]] }
  }
  return [dict create figures $figs items $items nfig [dict size [dict get $t targets]] \
      nmeasured $nmeas nitems [llength $items] ninv [dict size [dict get $inv inventory]]]
}

# format -- the text of reports/unmet.txt
proc ::icary::unmet::text {res} {
  set L {}
  lappend L "# reports/unmet.txt -- every figure not met and every item not built (make unmet)." \
      "# Computed by tcl/icary/unmet.tcl from spec/targets.tcl (each figure read from its" \
      "# report), spec/inventory.tcl (each item probed in the repository and the build)" \
      "# and spec/signoff.tcl; never typed.  A row is not a failure; make release refuses" \
      "# while the list holds one.  side max: measured must be <= limit; min: >=."
  set figs [dict get $res figures]
  lappend L "" "figures not met: [llength $figs] (of [dict get $res nmeasured] measured, [dict get $res nfig] targets)"
  if {[llength $figs]} {
    lappend L [::format "%-18s %-36s %10s %4s %-8s %-8s  %s" id key measured side limit unit "what \[source\]"]
  }
  foreach f $figs {
    lassign $f id k v l side unit what src
    lappend L [::format "%-18s %-36s %10s %4s %-8s %-8s  %s" $id $k $v $side $l $unit "$what \[$src\]"]
  }
  set items [dict get $res items]
  lappend L "" "items not built: [llength $items] (of [dict get $res ninv] in the inventory)"
  if {[llength $items]} {
    lappend L [::format "%-22s %s" id "what \[source\]: what is missing"]
  }
  foreach it $items {
    lassign $it id what miss src
    lappend L [::format "%-22s %s" $id "$what \[$src\]: $miss"]
  }
  lappend L "" "unmet rows: [expr {[llength $figs] + [llength $items]}]"
  return "[join $L \n]\n"
}
