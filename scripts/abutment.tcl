# scripts/abutment.tcl -- issue 41: every row cell beside every kit hs cell
# edge, both sides, rows N and MX, our cell as drawn and mirrored left-right,
# in both decks (mk/abutment.mk; the KLayout side is scripts/abutment.rb,
# Magic's scripts/abutment_magic.tcl).
#
#   tclsh scripts/abutment.tcl survey PROFILES
#   tclsh scripts/abutment.tcl rows PROFILES BATCH NBATCH DIR
#   tclsh scripts/abutment.tcl klayout DIR
#   tclsh scripts/abutment.tcl magic DIR
#   tclsh scripts/abutment.tcl attribute PROFILES DIR
#   tclsh scripts/abutment.tcl report PROFILES OUT DIR ...
#   tclsh scripts/abutment.tcl mutrows PROFILES CASE DIR      (fault (a), proof (a))
#   tclsh scripts/abutment.tcl mutcheck PROFILES CASE DIR PROOF FAULT
#   tclsh scripts/abutment.tcl oneshape PROFILES CASE OUT      (proof (b))
#   tclsh scripts/abutment.tcl kitlist PROFILES CASE OUT DIR ... (fault (b))
#
# The method.  A kit cell meets ours only within the reach of the kit's
# rules.  Each side edge of every kit cell and of every one of ours is
# reduced to its profile in each rule group below (the shapes within reach
# of what the other side draws near an edge: scripts/abutment.rb survey),
# computed at each run from the kit's GDS and our current GDS; edges
# (left and right pooled) fall into classes of equal profile per group.
# The survey's cover picks kit edges beside our cells so that every pair of
# classes of every group meets at some junction, each shown in islands
# "our tap | kit | ours | kit | our tap" over the same row mirrored about x
# sharing VGND, with our cell as drawn and mirrored.  Every DRC marker is
# attributed to the junction it lies at (within the reach of its rule's
# group), or to the kit when it lies wholly inside kit cells out of every
# window (kept apart: it never makes our cell pass or fail), or to
# latch-up (kept apart where the island's taps stand further apart than
# the flow puts them), or else to the cell it lies in (an error).  A row of
# the report (our cell, side, row, drawn or mirrored) is the junctions that
# stand for its edge, group by group: the kit edges whose class met it in
# every group are counted against the kit's LEF (any kit cell the list
# lacks is "not checked"), the markers there are its errors.  The
# reduction is proven on a sample at each run (mutcheck) and by a probe
# (oneshape).
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require icary
source [file join $::icary::root cells cells.tcl]

namespace eval ::icary::abut {
  # Kit rules that reach across a cell edge, in rule groups: group, name,
  # layer A, layer B, um.  Groups K.* hold rules of KLayout's
  # sky130A_mr.drc, M.* of Magic's drc(full) (the kit's tech file), each
  # named as its deck names it; the rules of one group read only the
  # group's layers.  A layer A&B is the shapes of both (diffusion under
  # nsdm: N-diffusion; diffusion under poly: a gate); L^huge is the deck's
  # metal 3 um wide (sized -1.5 um and back).  Width rules are left out
  # (none is longer than its layer's spacing), and so are enclosure rules
  # (nwell over diffusion and taps, li over licon, metal over contacts): a
  # shape of one cell only adds to the enclosing layer of the other, and a
  # union encloses at least as far as its part.
  variable rules {
    K.nwell nwell.2a          64/20              64/20              1.27
    K.impl  nsdm.1            93/44              93/44              0.38
    K.impl  psdm.1            94/20              94/20              0.38
    K.impl  nsdm_psdm_overlap 93/44              94/20              0
    K.impl  nsdm_psdm_overlap 93/44&94/20        65/20              0
    K.npc   npc.2             95/20              95/20              0.27
    K.npc   licon.4           66/44&65/20        95/20              0.09
    K.npc   licon.4           66/44&65/44        95/20              0.09
    K.fe    difftap.3         65/20              65/20              0.27
    K.fe    difftap.3         65/20              65/44              0.27
    K.fe    difftap.3         65/44              65/44              0.27
    K.fe    poly.2            66/20              66/20              0.21
    K.fe    licon.2           66/44              66/44              0.17
    K.fe    licon.5           66/44              66/20              0
    K.fe    licon.5           66/44              65/20              0
    K.fe    licon.5           66/44              65/44              0
    K.vt    lvtn.2            125/44             125/44             0.38
    K.vt    hvtp.2            78/44              78/44              0.38
    K.li    li.3              67/20              67/20              0.17
    K.li    ct.2              67/44              67/44              0.19
    K.m1    m1.2              68/20              68/20              0.14
    K.m1    m1.3ab            68/20^huge         68/20              0.28
    K.m1    via.2             68/44              68/44              0.17
    K.m2    m2.2              69/20              69/20              0.14
    K.m2    m2.3ab            69/20^huge         69/20              0.28
    K.m2    via2.2            69/44              69/44              0.2
    K.m3    m3.2              70/20              70/20              0.3
    K.m3    m3.3cd            70/20^huge         70/20              0.4
    M.fe    nwell.2a          64/20              64/20              1.27
    M.fe    diff/tap.9        65/20&93/44        64/20              0.34
    M.fe    diff/tap.11       65/44&94/20        64/20              0.13
    M.fe    diff/tap.3        65/20              65/20              0.27
    M.fe    diff/tap.3        65/20              65/44              0.27
    M.fe    diff/tap.3        65/44              65/44              0.27
    M.fe    poly.2            66/20              66/20              0.21
    M.fe    poly.4            66/20              65/20              0.075
    M.fe    licon.2           66/44              66/44              0.17
    M.fe    licon.9           66/44&66/20        65/20&94/20        0.235
    M.fe    licon.14          66/44&66/20        65/20              0.19
    M.fe    lvtn.3a           65/20&66/20&125/44 65/20&66/20        0.36
    M.fe    lvtn.3b           65/20&66/20        65/20&125/44       0.415
    M.fe    lvtn.9            65/20&66/20&125/44 65/20&66/20&78/44  0.74
    M.fe    hvtp.4            65/20&66/20&78/44  65/20&66/20&94/20  0.36
    M.li    li.3              67/20              67/20              0.17
    M.li    li.3              67/20              66/44              0.17
    M.li    li.3              67/20              67/44              0.17
    M.li    licon.2           66/44              66/44              0.17
    M.li    ct.2              67/44              67/44              0.19
    M.m1    met1.2            68/20              68/20              0.14
    M.m1    met1.3a           68/20^huge         68/20              0.28
    M.m1    met1.2            68/20              67/44              0.14
    M.m1    met1.2            68/20              68/44              0.14
    M.m1    ct.2              67/44              67/44              0.19
    M.m1    via.2             68/44              68/44              0.17
    M.m2    met2.2            69/20              69/20              0.14
    M.m2    met2.3a           69/20^huge         69/20              0.28
    M.m2    met2.2            69/20              68/44              0.14
    M.m2    via.2             68/44              68/44              0.17
    M.m2    via2.2            69/44              69/44              0.2
    M.m3    met3.2            70/20              70/20              0.3
    M.m3    met3.3c           70/20^huge         70/20              0.4
  }
  # Magic reads a cell's own devices through these (a layer of the group,
  # read where its base layer is): implants and thresholds make diffusion
  # n or p, low or high Vt; areaid.sc 81/4 makes a gate a standard-cell
  # one, areaid.diode 81/23 a diode; 66/15 is Magic's POLYSHORT, 122/16
  # its substrate pin
  variable markers {
    M.fe 65/20&94/20        65/20
    M.fe 65/44&93/44        65/44
    M.fe 65/20&66/20&81/4   65/20
    M.fe 65/20&81/23        65/20
    M.fe 66/20&66/15        66/20
    M.fe 122/16             64/20
    M.fe 65/20&66/20&125/44 65/20
    M.fe 65/20&66/20&78/44  65/20
  }
  # pin shapes are seen as their drawing layer
  variable aliases {64/16 64/20  67/16 67/20  68/16 68/20  69/16 69/20  70/16 70/20}
  variable tap sky130_icary_sc_hsr__tapkapwrvgnd_1
  # the domain flow's tap distance: ORFS sky130hs tapcell.tcl, -distance 14
  variable tapdist 14.0
}

proc ::icary::abut::kitdir {} {
  if {![info exists ::env(FLOW_HOME)] || $::env(FLOW_HOME) eq ""} {
    ::icary::fail {ABUT ENV FLOW_HOME} "abutment: FLOW_HOME is not set (the kit's hs views lie in \$FLOW_HOME/platforms/sky130hs)"
  }
  return [file join $::env(FLOW_HOME) platforms sky130hs]
}
proc ::icary::abut::kitgds {} { return [file join [kitdir] gds sky130_fd_sc_hs.gds] }
proc ::icary::abut::kitlef {} { return [file join [kitdir] lef sky130_fd_sc_hs_merged.lef] }
proc ::icary::abut::gdsdir {} { return [file join $::icary::root build gds] }

# our row cells: every cell of cells/cells.tcl
proc ::icary::abut::ourcells {} {
  set out {}
  foreach {n f m p} $::icary::cells { lappend out $n }
  return $out
}
proc ::icary::abut::short {c} { regsub {^sky130_(icary_sc_hsr|fd_sc_hs)__} $c {} c; return $c }

# klayout -b -r scripts/abutment.rb with -rd settings, its output kept in LOG
proc ::icary::abut::ruby {log args} {
  set cmd [list klayout -b -r [file join $::icary::root scripts abutment.rb]]
  foreach {k v} $args { lappend cmd -rd $k=$v }
  set r [::icary::tools::_run ::icary::abut::ruby $cmd $log]
  if {[dict get $r rc] != 0 || [regexp -line {^ERROR} [dict get $r out]]} {
    ::icary::fail {ABUT KLAYOUT} "abutment: scripts/abutment.rb failed ([lrange $args 0 1]):\n[::icary::tools::_tail [dict get $r out]]"
  }
  return $r
}

# ---------------------------------------------------------------- survey

proc ::icary::abut::writerules {file} {
  variable rules
  variable aliases
  variable markers
  set t "# kit rules across a cell edge, from scripts/abutment.tcl\n"
  foreach {g n a b um} $rules { append t "rule $g $n $a $b [::icary::nm $um]\n" }
  foreach {g l base} $markers { append t "marker $g $l $base\n" }
  foreach {p d} $aliases { append t "alias $p $d\n" }
  ::icary::writefile $file $t
}

# survey PROFILES ?PROBES? ?OURS?: the edge profiles of the kit and of our
# cells (OURS: a dict cell -> GDS; default every cell of cells/cells.tcl in
# build/gds)
proc ::icary::abut::survey {out {probes ""} {ours ""} {only ""}} {
  if {$ours eq ""} {
    foreach c [ourcells] { dict set ours $c [file join [gdsdir] $c.gds] }
  }
  set list ""
  dict for {c g} $ours {
    if {![file isfile $g]} { ::icary::fail [list ABUT GDS $c] "abutment: $g is missing (make cells)" }
    append list "$c [file normalize $g]\n"
  }
  set out [file normalize $out]
  ::icary::writefile $out.ours $list
  writerules $out.rules
  if {![file isfile [kitgds]]} { ::icary::fail {ABUT KIT} "abutment: the kit GDS [kitgds] is missing" }
  set args [list mode survey kit [kitgds] ours $out.ours rules $out.rules out $out]
  if {$probes ne ""} { lappend args probes [file normalize $probes] }
  if {$only ne ""} { lappend args only [join $only ,] }
  file delete -force $out
  ruby $out.log {*}$args
  return [readprofiles $out]
}

# readprofiles FILE -> dict:
#   zone {group {spec {kitx why oursx why}}}  unread {layer ...}  tall {m {ours kit}}
#   kit {cell {w type}}  ours {cell w}
#   kitedge {{cell side} {whole {group class ...}}}  ouredge (the same)
#   islands {{kitcell side ourcell} ...}  cover {elements islands}  groups {...}
proc ::icary::abut::readprofiles {file} {
  if {![file isfile $file]} { ::icary::fail {ABUT PROFILES MISSING} "abutment: no profile file $file (make abutment)" }
  set p [dict create zone {} unread {} tall {} kit {} ours {} kitedge {} ouredge {} islands {} cover {} groups {}]
  set ln 0
  foreach l [split [::icary::readfile $file] \n] {
    incr ln
    if {$l eq "" || [string match #* $l]} continue
    set w [split $l " "]
    set bad 0
    switch -- [lindex $w 0] {
      zone    { if {[llength $w] == 7} { dict set p zone [lindex $w 1] [lindex $w 2] [lrange $w 3 6] } else { set bad 1 } }
      unread  { if {[llength $w] == 2} { dict lappend p unread [lindex $w 1] } else { set bad 1 } }
      tall    { if {[llength $w] == 4} { dict set p tall [lindex $w 1] [lrange $w 2 3] } else { set bad 1 } }
      kitcell {
        if {[llength $w] == 4 && [string is integer -strict [lindex $w 2]] && [lindex $w 3] in {kit probe}} {
          dict set p kit [lindex $w 1] [lrange $w 2 3]
        } else { set bad 1 }
      }
      ourcell {
        if {[llength $w] == 3 && [string is integer -strict [lindex $w 2]]} { dict set p ours [lindex $w 1] [lindex $w 2] } else { set bad 1 }
      }
      kitedge - ouredge {
        set cls {}
        if {[llength $w] < 5 || [lindex $w 2] ni {L R}} { set bad 1 }
        foreach gc [lrange $w 4 end] {
          if {![regexp {^([A-Za-z][\w.]*)=(\d+)$} $gc -> g c]} { set bad 1; break }
          dict set cls $g $c
        }
        if {!$bad} {
          dict set p [lindex $w 0] [list [lindex $w 1] [lindex $w 2]] [list [lindex $w 3] $cls]
          if {![llength [dict get $p groups]]} { dict set p groups [dict keys $cls] }
          if {[dict keys $cls] ne [dict get $p groups]} { set bad 1 }
        }
      }
      island  { if {[llength $w] == 4 && [lindex $w 2] in {L R}} { dict lappend p islands [lrange $w 1 3] } else { set bad 1 } }
      cover   { if {[llength $w] == 3} { dict set p cover [lrange $w 1 2] } else { set bad 1 } }
      default { set bad 1 }
    }
    if {$bad} { ::icary::fail {ABUT PROFILES FORMAT} "abutment: $file line $ln is not understood: \"$l\"" }
  }
  foreach k {kit ours kitedge ouredge islands} {
    if {![llength [dict get $p $k]]} {
      ::icary::fail {ABUT PROFILES FORMAT} "abutment: $file lists no $k"
    }
  }
  return $p
}

# the reach (nm) of a rule group's zones on either side (the largest of
# all groups for "" and "LU"): the window around a junction within which a
# marker of the group is the junction's
proc ::icary::abut::window {p {g ""}} {
  set w 0
  dict for {gg zs} [dict get $p zone] {
    if {$g ne "" && $g ne "LU" && $gg ne $g} continue
    dict for {spec v} $zs {
      lassign $v xk - xo -
      foreach x [list $xk $xo] { if {$x ne "-" && $x > $w} { set w $x } }
    }
  }
  return $w
}

# ---------------------------------------------------------------- rows

# the rows of a plan: DIR/plan.txt -> DIR/rows.gds, DIR/rows.place
proc ::icary::abut::build {dir plan} {
  set dir [file normalize $dir]
  file mkdir $dir
  ::icary::writefile $dir/plan.txt $plan
  file delete -force $dir/rows.gds $dir/rows.place
  ruby $dir/rows.log mode rows plan $dir/plan.txt out $dir/rows.gds place $dir/rows.place.tmp
  file rename -force $dir/rows.place.tmp $dir/rows.place
}

# plan head: top, tap, the GDS files (our cells from GDS, then the kit)
proc ::icary::abut::planhead {top gdsfiles} {
  variable tap
  set t "top $top\ntap $tap\n"
  foreach g [linsert $gdsfiles 0 [file join [gdsdir] $tap.gds]] {
    if {![file isfile $g]} { ::icary::fail [list ABUT GDS $g] "abutment: $g is missing (make cells)" }
    append t "gds [file normalize $g]\n"
  }
  append t "gds [kitgds]\n"
  return $t
}

# rows PROFILES BATCH NBATCH DIR: batch BATCH of NBATCH of the cover's
# islands (every NBATCH-th), each with our cell as drawn and mirrored
proc ::icary::abut::rows {profiles batch nbatch dir} {
  set p [readprofiles $profiles]
  if {![string is integer -strict $batch] || ![string is integer -strict $nbatch] || $batch < 1 || $batch > $nbatch} {
    ::icary::fail {ABUT ARG batch} "abutment: batch \"$batch\" of \"$nbatch\" is not a batch number"
  }
  set lines {}
  set cells {}
  set i 0
  foreach isl [dict get $p islands] {
    if {[incr i] % $nbatch != $batch % $nbatch} continue
    lassign $isl kit side ours
    foreach m {0 1} { lappend lines "island $ours $m $kit $side" }
    if {$ours ni $cells} { lappend cells $ours }
  }
  if {![llength $lines]} { ::icary::fail {ABUT EMPTY} "abutment: batch $batch of $nbatch has no island" }
  set gds [lmap c $cells { file join [gdsdir] $c.gds }]
  build $dir "[planhead abut_b$batch $gds][join $lines \n]\n"
}

# ---------------------------------------------------------------- decks

proc ::icary::abut::top {dir} {
  set l [lindex [split [::icary::readfile $dir/rows.place] \n] 0]
  if {![regexp {^top (\S+)$} $l -> t]} { ::icary::fail {ABUT PLACE FORMAT} "abutment: $dir/rows.place does not start with its top cell" }
  return $t
}

# KLayout: the kit deck as the project runs it (feol, beol, offgrid; one
# thread) -> DIR/klayout.lyrdb and DIR/klayout.txt (total, rule counts)
proc ::icary::abut::klayout {dir} {
  set dir [file normalize $dir]
  set r [lindex [::icary::tools::klayout_drc_batch [list [list $dir/rows.gds $dir/klayout.lyrdb [top $dir]]] 1] 0]
  set t "total [dict get $r total]\n"
  dict for {k n} [dict get $r rules] { append t "$n\t$k\n" }
  ::icary::writefile $dir/klayout.txt $t
}

# Magic drc(full) -> DIR/magic.txt (scripts/abutment_magic.tcl)
proc ::icary::abut::magic {dir} {
  set dir [file normalize $dir]
  file delete -force $dir/magic.txt
  set r [::icary::tools::_magic ::icary::abut::magic abutment_magic.tcl \
      [dict create ICARY_GDS $dir/rows.gds ICARY_TOP [top $dir] ICARY_REPORT $dir/magic.txt] $dir/magic.txt.log]
  if {[dict get $r rc] != 0 || ![file isfile $dir/magic.txt]} {
    file delete -force $dir/magic.txt
    ::icary::fail {ABUT MAGIC} "abutment: Magic failed on $dir/rows.gds:\n[::icary::tools::_tail [dict get $r out]]"
  }
}

# the markers and report, the damaged copies and proofs (split by concern)
source [file join $::icary::root scripts lib abut_eval.tcl]
source [file join $::icary::root scripts lib abut_faults.tcl]

# ---------------------------------------------------------------- main

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
  try {
    set cmd [lindex $::argv 0]
    set a [lrange $::argv 1 end]
    switch -- $cmd {
      survey    { ::icary::abut::survey {*}$a }
      rows      { ::icary::abut::rows {*}$a }
      klayout   { ::icary::abut::klayout {*}$a }
      magic     { ::icary::abut::magic {*}$a }
      attribute { ::icary::abut::attribute {*}$a }
      report    { ::icary::abut::report {*}$a }
      mutrows   { ::icary::abut::mutrows {*}$a }
      mutcheck  { ::icary::abut::mutcheck {*}$a }
      oneshape  { ::icary::abut::oneshape {*}$a }
      kitlist   { ::icary::abut::kitlist {*}$a }
      default { error "usage: tclsh scripts/abutment.tcl survey|rows|klayout|magic|attribute|report|mutrows|mutcheck|oneshape|kitlist ..." }
    }
  } on error {msg} {
    puts stderr "ERROR abutment.tcl: $msg"
    exit 1
  }
}
