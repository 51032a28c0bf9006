# scripts/check.tcl -- one check on one layout, report to a file (tclsh).
#   tclsh scripts/check.tcl ACTION GDS TOP REPORT
# ACTION: magic-drc | klayout-drc | lvs | cuts | minedges | wellbias
# Reports are short text ("key value" lines first, then detail); the verdict
# is always read from the tool's own report (see tcl/icary/tools.tcl).
# Exit 0 when the report was written (whatever it says), 1 on a tool error.
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require icary
source [file join $::icary::root cells cells.tcl]

proc usage {} {
  return "usage: tclsh scripts/check.tcl magic-drc|klayout-drc|lvs|cuts|minedges|wellbias GDS TOP REPORT\n       tclsh scripts/check.tcl klayout-drc-batch GDS TOP REPORT ..."
}

# The rule mode a layout was drawn in: every generator writes it beside
# the GDS (<name>.mode).
proc layout_mode {gds} {
  set f [file rootname $gds].mode
  if {![file isfile $f]} { return -code error "no rule-mode file $f beside $gds" }
  return [string trim [::icary::readfile $f]]
}

# The reference netlist of a layout: primitives -> written from their
# parameters next to the GDS; cells -> the LVS schematic; a canary bank ->
# its netlist written from bank/banks.tcl next to its GDS.
proc reference {gds top} {
  foreach {n f m p} $::icary::cells {
    if {$n eq $top} { return [file join $::icary::root cells $f $n.spice] }
  }
  # a canary bank's own cell: its LVS schematic beside the library's
  source [file join $::icary::root tcl icary bank.tcl]
  foreach {n f p} [::icary::bank::cells] {
    if {$n eq $top} { return [file join $::icary::root cells $f $n.spice] }
  }
  return [file rootname $gds].ref.spice
}

# Device tally {model w l} -> count from a SPICE netlist (X lines).
proc tally {file} {
  set t {}
  foreach line [split [::icary::readfile $file] \n] {
    if {![regexp {^[XxMm]\S*\s.*?(sky130_fd_pr__\S+)(.*)$} $line -> model rest]} continue
    regexp {\mw=(\S+)} $rest -> w
    regexp {\ml=(\S+)} $rest -> l
    dict incr t [list $model [format %.3f $w] [format %.3f $l]]
  }
  return $t
}

# Device tally of subckt TOP in a hierarchical netlist (a canary bank's
# reference: .include of the cells' schematics, X lines of subckts): every
# device of TOP and of the subckts it instantiates, counted through.
proc reftally {file top} {
  set subs {}
  set files [list $file]
  set text ""
  while {[llength $files]} {
    set f [lindex $files 0]; set files [lrange $files 1 end]
    set x [string map [list "\n+" " "] [::icary::readfile $f]]
    append text $x\n
    foreach {- inc} [regexp -all -inline -line {^\.include\s+"?([^"\s]+)"?} $x] { lappend files $inc }
  }
  set cur ""
  foreach line [split $text \n] {
    if {[regexp {^\.subckt\s+(\S+)} $line -> cur]} { dict set subs $cur {} ; continue }
    if {[regexp {^\.ends} $line]} { set cur ""; continue }
    if {$cur ne "" && [regexp {^[Xx]} $line]} { dict lappend subs $cur $line }
  }
  proc _t {subs c} {
    set t {}
    foreach line [dict get $subs $c] {
      if {[regexp {^[XxMm]\S*\s.*?(sky130_fd_pr__\S+)(.*)$} $line -> model rest]} {
        regexp {\mw=(\S+)} $rest -> w
        regexp {\ml=(\S+)} $rest -> l
        dict incr t [list $model [format %.3f $w] [format %.3f $l]]
      } elseif {[dict exists $subs [lindex $line end]]} {
        dict for {k n} [_t $subs [lindex $line end]] { dict incr t $k $n }
      }
    }
    return $t
  }
  if {![dict exists $subs $top]} { return -code error "no .subckt $top in $file" }
  return [_t $subs $top]
}

# Port names of cell TOP in a SPICE file (.subckt line with + continuations).
proc ports {file top} {
  set text [string map [list "\n+" " "] [::icary::readfile $file]]
  if {![regexp -line "^\\.subckt\\s+[string map {. \\.} $top]\\s+(.*)$" $text -> p]} {
    return -code error "no .subckt $top in $file"
  }
  return [lsort [regexp -all -inline {\S+} $p]]
}

proc kv {d} {
  set s ""
  dict for {k v} $d { append s "$k $v\n" }
  return $s
}

proc table {d} {
  set s ""
  dict for {k v} $d { append s "$v\t$k\n" }
  return $s
}

# the text of a DRC report (both decks): "total N", then count<TAB>rule
proc drctext {r} {
  return "total [dict get $r total]\n[table [dict get $r rules]]"
}

# klayout-drc-batch GDS TOP REPORT ...: klayout-drc of every triple in one
# KLayout process (the reports as klayout-drc writes them)
if {[lindex $argv 0] eq "klayout-drc-batch"} {
  set trip [lrange $argv 1 end]
  if {![llength $trip] || [llength $trip] % 3} { puts stderr "usage: tclsh scripts/check.tcl klayout-drc-batch GDS TOP REPORT ..."; exit 2 }
  try {
    set jobs [lmap {gds top report} $trip {list $gds $report.lyrdb $top}]
    set res [::icary::tools::klayout_drc_batch $jobs]
    foreach {gds top report} $trip r $res {
      ::icary::writefile $report [drctext $r]
    }
  } on error {m} {
    puts stderr "check.tcl klayout-drc-batch: $m"
    foreach {gds top report} $trip { file delete -force $report }
    exit 1
  }
  exit 0
}
if {[llength $argv] != 4} { puts stderr [usage]; exit 2 }
lassign $argv action gds top report
try {
  switch -- $action {
    magic-drc {
      set r [::icary::tools::magic_drc $gds $top $report.raw]
      file delete $report.raw
      set text [drctext $r]
    }
    klayout-drc {
      set r [::icary::tools::klayout_drc $gds $report.lyrdb $top]
      set text [drctext $r]
    }
    lvs {
      set ext [::icary::tools::extract $gds $top [file join $::icary::root build ext $top] 0 0]
      set ref [reference $gds $top]
      set tl [tally [dict get $ext lvs]]
      set tr [reftally $ref $top]
      set same [expr {[lsort -stride 2 $tl] eq [lsort -stride 2 $tr]}]
      if {[dict size $tr] == 0} {
        # no devices: netgen has nothing to compare ("Not checked"), so compare
        # the port sets -- a short merges two labels into one port, a lost
        # label drops one; opens inside a net are the cut check's job
        set pl [ports [dict get $ext lvs] $top]
        set pr [ports $ref $top]
        set ok [expr {$pl eq $pr && [dict size $tl] == 0}]
        set r [dict create match $ok devices {0 0} nets [list [llength $pl] [llength $pr]] \
          reason [expr {$ok ? "no devices; ports equal: $pl" : "ports differ: layout {$pl} reference {$pr}"}]]
      } else {
        set r [::icary::tools::lvs [dict get $ext lvs] $top $ref $top [file rootname $report].netgen]
      }
      set text "match [dict get $r match]\ntally $same\nreason [dict get $r reason]\n"
      append text "devices [dict get $r devices]\nnets [dict get $r nets]\n"
      append text "# model w l : extracted reference\n"
      foreach k [lsort -unique [concat [dict keys $tl] [dict keys $tr]]] {
        set a [expr {[dict exists $tl $k] ? [dict get $tl $k] : 0}]
        set b [expr {[dict exists $tr $k] ? [dict get $tr $k] : 0}]
        append text "$k : $a $b\n"
      }
    }
    cuts {
      set need [expr {[layout_mode $gds] eq "relaxed" ? [set ::icary::rules::relaxed_min_cuts] : 1}]
      set flat [::icary::gds::flatten [::icary::gds::read $gds] $top]
      set all [::icary::check::cuts $flat]
      set few [::icary::check::cuts $flat $need]
      set text "mincuts $need\nnodes [llength $all]\nfew [llength $few]\n[::icary::check::report $few]\n"
    }
    wellbias {
      # gated-row well bias: every pfet's body (its nwell) must be on KAPWR,
      # and KAPWR must stay a net of its own, apart from VPWR (some pfet
      # source/drain on VPWR shows the two were not merged through the well)
      set ext [::icary::tools::extract $gds $top [file join $::icary::root build ext $top] 1 0]
      set text [string map [list "\n+" " "] [::icary::readfile [dict get $ext lvs]]]
      set pf 0; set onk 0; set vp 0; set bad {}
      foreach line [split $text \n] {
        if {![regexp {^[Xx]\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__pfet\S*)} $line -> d g sr b model]} continue
        incr pf
        if {$b eq "KAPWR"} { incr onk } else { lappend bad "$model body on $b" }
        if {$d eq "VPWR" || $sr eq "VPWR"} { incr vp }
      }
      set ok [expr {$pf > 0 && $onk == $pf && $vp > 0}]
      set text "ok $ok\npfets $pf\nbody_kapwr $onk\nvpwr_terminals $vp\n[join [lsort -unique $bad] \n]\n"
    }
    minedges {
      set flat [::icary::gds::flatten [::icary::gds::read $gds] $top]
      set r [::icary::check::minedges $flat]
      set text "mode [layout_mode $gds]\nexact [llength [dict get $r exact]]\nbelow [llength [dict get $r below]]\n"
      append text "# exact\n[::icary::check::report [dict get $r exact]]\n# below\n[::icary::check::report [dict get $r below]]\n"
    }
    default { puts stderr [usage]; exit 2 }
  }
  ::icary::writefile $report $text
} on error {msg opts} {
  puts stderr "ERROR check.tcl $action $top: $msg"
  exit 1
}
exit 0
