# scripts/xor.tcl -- KLayout XOR of every ICARY cell against every kit cell of
# the same width: no ICARY cell may be a kit cell (renamed or not).
#   tclsh scripts/xor.tcl library OUT            every cell of cells/cells.tcl
#   tclsh scripts/xor.tcl mutant SPEC OUT        a renamed copy of a kit cell
#                                                (tests/cases/mutants-views/xor_*.tcl; with
#                                                `set library 1` the library cells too),
#                                                built here in build/xor; it must come out equal
# For each ICARY cell (its GDS in build/gds) and each cell of the kit hs GDS
# ($FLOW_HOME/platforms/sky130hs/gds) and hd GDS ($PDK_ROOT/sky130A/libs.ref/
# sky130_fd_sc_hd/gds) whose width is the same -- plus the kit cells named in
# the `compare` field of any definition of the cell's class, whatever their
# width -- KLayout's strmxor
# XORs diffusion 65/20, poly 66/20 and met1 68/20 (-l: a layer missing on one
# side is all difference).  A pair is equal when no layer differs.
# Widths: kit cells from the kit LEF SIZE; ICARY cells from prBoundary 235/4
# (areaid.sc 81/4 when there is none, as in a kit cell's copy).
# All pairs go through one strmxor run (KLayout starts once): pair j sits in
# its own slot of two top cells written by ::icary::gds in build/xor, and the
# XOR output is binned back to the pairs by slot.
# Report: "key value" lines (cells, kit_hs, kit_hd, pairs, equal) and a line
# per ICARY cell; rc 0 when the check ran (the verdict is in the report).
if {[catch {
  lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
  package require icary
  set root $::icary::root
  source [file join $root cells cells.tcl]
  set LAYERS {65/20 66/20 68/20}
  set KIT [dict create \
    hs [list gds $::env(FLOW_HOME)/platforms/sky130hs/gds/sky130_fd_sc_hs.gds \
             lef $::env(FLOW_HOME)/platforms/sky130hs/lef/sky130_fd_sc_hs_merged.lef] \
    hd [list gds $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds \
             lef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef]]
  lassign $argv mode
  # scratch files of this run (one directory per report: runs may go in parallel)
  set work [file join $root build xor [file rootname [file tail [lindex $argv end]]]]
  file delete -force $work
  file mkdir $work
  # The library cells: dict name -> {gds file, compare names}.  A cell is
  # compared with the kit cells named in the `compare` field of every
  # definition of its class ({drive} = the cell's drive), so each flip-flop
  # meets both kit dfxtp_1 and dfrtp_1, hs and hd.
  proc libcells {} {
    set root $::icary::root
    set bycls {}; set defs {}
    foreach {cell func m p} $::icary::cells {
      namespace eval ::xordef [list source [file join $root cells $func definition.tcl]]
      set d $::xordef::definition
      namespace delete ::xordef
      dict set defs $cell $d
      dict lappend bycls [dict get $d class] {*}[dict get $d compare]
    }
    set ours {}
    dict for {cell d} $defs {
      set drive [expr {[regexp {_(\d+)$} $cell -> n] ? $n : 1}]
      set cmp {}
      foreach {lib name} [dict get $bycls [dict get $d class]] {
        set name [string map [list \{drive\} $drive] $name]
        set seen 0
        foreach {l n} $cmp { if {$l eq $lib && $n eq $name} { set seen 1 } }
        if {!$seen} { lappend cmp $lib $name }
      }
      dict set ours $cell [list gds [file join $root build gds $cell.gds] compare $cmp]
    }
    return $ours
  }
  # ours: dict name -> {gds file, compare names}
  set ours {}
  set kitgds {}
  switch -- $mode {
    library {
      lassign $argv - out
      if {$out eq ""} { error "usage: xor.tcl library OUT" }
      set ours [libcells]
      set tag library
    }
    mutant {
      lassign $argv - spec out
      if {$out eq ""} { error "usage: xor.tcl mutant SPEC OUT" }
      # the spec sets kitcopy {lib hs|hd cell KITCELL as NEWNAME}
      source $spec
      set lib [dict get $kitcopy lib]
      set src [dict get $kitcopy cell]
      set new [dict get $kitcopy as]
      set g [::icary::gds::read [dict get $KIT $lib gds]]
      if {![dict exists $g cells $src]} { error "xor.tcl: $spec: no cell $src in the $lib kit GDS" }
      # the copy, flattened to rectangles under its new name
      set copy [file join $work mut_[file rootname [file tail $spec]].gds]
      ::icary::gds::write $copy $new [::icary::gds::flatten $g $src]
      # `library 1` in the spec: the library cells go through the same run
      # (the copy must still be found among wide cells and many slots)
      if {[info exists library] && $library} { set ours [libcells] }
      dict set ours $new [list gds $copy compare {}]
      dict set kitgds $lib $g
      set tag "mutant [file tail $spec]: $src copied as $new"
      if {[info exists library] && $library} { append tag ", with the library cells" }
    }
    default { error "usage: xor.tcl library OUT | mutant SPEC OUT" }
  }

  # kit widths (nm) from the LEF SIZE lines
  set kitw {}
  foreach lib {hs hd} {
    set macro ""
    foreach line [split [::icary::readfile [dict get $KIT $lib lef]] \n] {
      if {[regexp {^MACRO\s+(\S+)} $line -> macro]} continue
      if {$macro ne "" && [regexp {^\s+SIZE\s+(\S+)\s+BY} $line -> w]} {
        dict set kitw $lib $macro [::icary::nm $w]
        set macro ""
      }
    }
  }
  # ICARY widths from the GDS
  proc bboxw {shapes} {
    foreach key {235/4 81/4} {
      if {[dict exists $shapes $key]} {
        set x1 {}; set x2 {}
        foreach r [dict get $shapes $key] { lappend x1 [lindex $r 0]; lappend x2 [lindex $r 2] }
        return [expr {[tcl::mathfunc::max {*}$x2] - [tcl::mathfunc::min {*}$x1]}]
      }
    }
    return ""
  }
  set pairs {}
  dict for {cell d} $ours {
    set g [::icary::gds::read [dict get $d gds]]
    set w [bboxw [::icary::gds::flatten $g $cell]]
    if {$w eq ""} { error "xor.tcl: $cell has neither prBoundary 235/4 nor areaid.sc 81/4" }
    dict set ours $cell width $w
    foreach lib {hs hd} {
      set with {}
      dict for {k kw} [dict get $kitw $lib] { if {$kw == $w} { lappend with $k } }
      foreach {cl cn} [dict get $d compare] {
        if {$cl eq $lib && $cn ni $with} {
          if {![dict exists $kitw $lib $cn]} { error "xor.tcl: $cell: compare names $cn, not in the $lib kit" }
          lappend with $cn
        }
      }
      foreach k $with { lappend pairs [list $cell $lib $k] }
    }
  }
  # One strmxor run for all pairs: pair j gets slot j (a 20 x 10 um grid
  # square, wider for wide cells); top cell A places the ICARY cell there, top cell B the kit cell.
  # The XOR output is read back (::icary::gds) and its shapes binned by slot:
  # an empty slot is an equal pair.  Each side's file holds the cells it
  # places (kit cells copied with what they reference).
  # The slot is at least 20 um wide, and 4 um wider than the widest cell of
  # any pair (wells and rails overhang the outline), rounded up to 1 um.
  set maxw 0
  foreach p $pairs {
    lassign $p cell lib k
    set maxw [expr {max($maxw, [dict get $ours $cell width], [dict get $kitw $lib $k])}]
  }
  set PX [expr {max(20000, (($maxw + 4000 + 999) / 1000) * 1000)}]
  set PY 10000; set NX 20
  # the cell origin sits 2 um into its slot (rails and wells reach below and left of it)
  proc slot {j} { list [expr {($j % $::NX) * $::PX + 2000}] [expr {($j / $::NX) * $::PY + 2000}] }
  proc withrefs {g names} {
    set keep {}
    set todo [lsort -unique $names]
    while {[llength $todo]} {
      set todo [lassign $todo n]
      if {[dict exists $keep $n]} continue
      set c [dict get $g cells $n]
      dict set keep $n $c
      foreach r [dict get $c refs] { lappend todo [lindex $r 0] }
      foreach r [dict get $c arefs] { lappend todo [lindex $r 0] }
    }
    return $keep
  }
  set acells {}
  dict for {cell d} $ours {
    set g [::icary::gds::read [dict get $d gds]]
    if {[dict get $g dbu] != 1} { error "xor.tcl: [dict get $d gds]: dbu is not 1 nm" }
    dict for {n c} [withrefs $g [list $cell]] {
      if {[dict exists $acells $n] && [dict get $acells $n] ne $c} { error "xor.tcl: two different cells named $n" }
      dict set acells $n $c
    }
  }
  set bcells {}
  foreach lib {hs hd} {
    set names [lmap p $pairs {expr {[lindex $p 1] eq $lib ? [lindex $p 2] : [continue]}}]
    if {![llength $names]} continue
    if {![dict exists $kitgds $lib]} { dict set kitgds $lib [::icary::gds::read [dict get $KIT $lib gds]] }
    set g [dict get $kitgds $lib]
    if {[dict get $g dbu] != 1} { error "xor.tcl: $lib kit GDS: dbu is not 1 nm" }
    set bcells [dict merge $bcells [withrefs $g $names]]
  }
  set arefs {}; set brefs {}
  set j 0
  foreach p $pairs {
    lassign $p cell lib k
    lassign [slot $j] x y
    lappend arefs [list $cell $x $y 0 0 1]
    lappend brefs [list $k $x $y 0 0 1]
    incr j
  }
  dict set acells XOR_TOP [dict create refs $arefs]
  dict set bcells XOR_TOP [dict create refs $brefs]
  set fa [file join $work xor_a.gds]
  set fb [file join $work xor_b.gds]
  set fx [file join $work xor_out.gds]
  ::icary::gds::writedict $fa [dict create dbu 1 cells $acells]
  ::icary::gds::writedict $fb [dict create dbu 1 cells $bcells]
  file delete -force $fx
  set map [join $LAYERS " "]
  set rc [catch {exec strmxor -l -ta XOR_TOP -tb XOR_TOP -am $map -as -bm $map -bs $fa $fb $fx 2>@1} text opts]
  set same [string match "*No differences found*" $text]
  if {!(($rc == 0 && $same) || ($rc != 0 && !$same && [dict get $opts -errorcode] ne "NONE" && [lindex [dict get $opts -errorcode] 0] eq "CHILDSTATUS"))} {
    error "xor.tcl: strmxor failed (rc $rc):\n$text"
  }
  set result {}
  foreach p $pairs { dict set result $p {} }
  if {!$same} {
    set gx [::icary::gds::read $fx]
    set tops [dict keys [dict get $gx cells]]
    if {[llength $tops] != 1} { error "xor.tcl: $fx: expected one cell, got $tops" }
    dict for {key rects} [::icary::gds::flatten $gx [lindex $tops 0]] {
      if {$key ni $LAYERS} { error "xor.tcl: $fx: unexpected output layer $key" }
      foreach r $rects {
        lassign $r x1 y1 x2 y2
        set c [expr {$x1 / $PX}]; set rr [expr {$y1 / $PY}]
        if {$x1 < 0 || $y1 < 0 || $c >= $NX || ($x2 - 1) / $PX != $c || ($y2 - 1) / $PY != $rr} {
          error "xor.tcl: $fx: difference $key $r lies outside one slot"
        }
        set j [expr {$rr * $NX + $c}]
        if {$j >= [llength $pairs]} { error "xor.tcl: $fx: difference $key $r in an unused slot" }
        set p [lindex $pairs $j]
        set d [dict get $result $p]; dict incr d $key; dict set result $p $d
      }
    }
  }

  set nequal 0
  set body ""
  set cnt {hs {} hd {}}
  dict for {cell d} $ours {
    set line "[format %-36s $cell] w [::icary::um [dict get $d width]]:"
    foreach lib {hs hd} {
      set n 0; set eq {}
      foreach p $pairs {
        lassign $p c l k
        if {$c ne $cell || $l ne $lib} continue
        incr n
        dict set cnt $lib $k 1
        if {![dict size [dict get $result $p]]} { lappend eq $k; incr nequal }
      }
      append line " $lib $n"
      if {[llength $eq]} { append line " EQUAL to [join $eq ,]" }
    }
    set named [lmap {l k} [dict get $d compare] {string map {sky130_fd_sc_ ""} $k}]
    if {[llength $named]} { append line " named [join $named ,]" }
    append body $line \n
  }
  set hdr "cells [dict size $ours]\nkit_hs [dict size [dict get $cnt hs]]\nkit_hd [dict size [dict get $cnt hd]]\n"
  append hdr "pairs [llength $pairs]\nequal $nequal\n"
  append hdr "# $tag: XOR of [join $LAYERS { }] (strmxor -l) with every kit cell of the same width\n"
  append hdr "# and the kit cells named (compare) by the definitions of its class; per cell: width,\n"
  append hdr "# pairs per kit, the named kit cells\n"
  ::icary::writefile $out $hdr$body
} msg]} {
  puts stderr "ERROR xor.tcl: $msg\n$::errorInfo"
  exit 1
}
exit 0
