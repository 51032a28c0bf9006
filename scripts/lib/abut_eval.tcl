# scripts/lib/abut_eval.tcl -- the abutment check's markers and report:
# DRC markers read from both decks, placed at the junction, kit cell or
# island they lie in, and the rows of reports/abutment.txt (sourced by
# scripts/abutment.tcl; the method is stated there).

# ---------------------------------------------------------------- markers

# the items of a KLayout report database: list of {rule cell x1 y1 x2 y2}
# (nm, in the coordinates of the item's cell) and the cells it names
# (cell -> its layout cell); an error if the file is not a whole database
proc ::icary::abut::lyrdb {file} {
  if {![file isfile $file]} { ::icary::fail {ABUT LYRDB MISSING} "abutment: no KLayout report $file" }
  set x [::icary::readfile $file]
  if {[string first <report-database> $x] < 0 || [string first </report-database> $x] < 0} {
    ::icary::fail {ABUT LYRDB FORMAT} "abutment: $file is not a complete KLayout report database"
  }
  set ci [string first <categories> $x]
  set ii [string first <items> $x]
  if {$ci < 0 || $ii < 0 || ![regexp {<category>\s*<name>} [string range $x $ci $ii]]} {
    ::icary::fail {ABUT LYRDB FORMAT} "abutment: $file lists no rule category (the deck ran no rule)"
  }
  set cells {}
  set i [string first <cells> $x]
  set j [string first </cells> $x]
  if {$i >= 0 && $j > $i} {
    foreach {- n ln} [regexp -all -inline {<cell>\s*<name>([^<]*)</name>\s*<variant[^>]*>(?:[^<]*</variant>)?\s*(?:<layout-name>([^<]*)</layout-name>|<layout-name/>)} [string range $x $i $j]] {
      dict set cells $n [expr {$ln eq "" ? $n : $ln}]
    }
  }
  set items {}
  set i [string first <item> $x $ii]
  while {$i >= 0} {
    set j [string first </item> $x $i]
    if {$j < 0} { ::icary::fail {ABUT LYRDB FORMAT} "abutment: an <item> in $file is not closed" }
    set it [string range $x $i $j]
    if {![regexp {<category>'?([^<']*)'?</category>} $it -> cat] || ![regexp {<cell>([^<]*)</cell>} $it -> cell]} {
      ::icary::fail {ABUT LYRDB FORMAT} "abutment: an <item> in $file has no category or cell"
    }
    set xs {}; set ys {}
    foreach {- vx vy} [regexp -all -inline {(-?[0-9.]+(?:e-?[0-9]+)?),(-?[0-9.]+(?:e-?[0-9]+)?)} [join [regexp -all -inline {<value>[^<]*</value>} $it]]] {
      lappend xs [expr {round($vx * 1000)}]
      lappend ys [expr {round($vy * 1000)}]
    }
    if {![llength $xs]} { ::icary::fail {ABUT LYRDB FORMAT} "abutment: an <item> ($cat) in $file has no shape" }
    lappend items [list $cat $cell [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
    set i [string first <item> $x $j]
  }
  return [list $items $cells]
}

# Magic's boxes: list of {why x1 y1 x2 y2} (nm, top cell); total checked
proc ::icary::abut::magicboxes {file} {
  if {![file isfile $file]} { ::icary::fail {ABUT MAGIC MISSING} "abutment: no Magic report $file" }
  set lines [split [string trimright [::icary::readfile $file] \n] \n]
  if {![regexp {^total (\d+)$} [lindex $lines 0] -> total]} {
    ::icary::fail {ABUT MAGIC FORMAT} "abutment: $file line 1 is \"[lindex $lines 0]\"; expected \"total N\""
  }
  set out {}
  set ln 1
  foreach l [lrange $lines 1 end] {
    incr ln
    if {![regexp {^box\t(-?\d+) (-?\d+) (-?\d+) (-?\d+)\t(.+)$} $l -> x1 y1 x2 y2 why]} {
      ::icary::fail {ABUT MAGIC FORMAT} "abutment: $file line $ln is \"$l\"; expected \"box<TAB>x1 y1 x2 y2<TAB>why\""
    }
    lappend out [list $why $x1 $y1 $x2 $y2]
  }
  if {[llength $out] != $total} {
    ::icary::fail {ABUT MAGIC FORMAT} "abutment: $file says total $total but lists [llength $out] boxes"
  }
  return $out
}

# the rule group of a marker: KLayout by its category, Magic by the rule
# named in its message; "LU" for latch-up; "" for a rule in no group
proc ::icary::abut::group {deck rule} {
  if {$deck eq "klayout"} {
    switch -regexp -- $rule {
      {_OFFGRID$|_angle$}                   { return "" }
      {^nwell\.}                            { return K.nwell }
      {^(nsdm|psdm)\.|^nsdm_psdm_overlap}   { return K.impl }
      {^npc\.|^licon\.4}                    { return K.npc }
      {^(difftap|poly|licon)\.}             { return K.fe }
      {^(lvtn|hvtp|hvtr)\.}                 { return K.vt }
      {^(li|ct)\.}                          { return K.li }
      {^(m1|via)\.|^791_m1}                 { return K.m1 }
      {^(m2|via2)\.}                        { return K.m2 }
      {^(m3|via3)\.}                        { return K.m3 }
    }
    return ""
  }
  if {![regexp {\(([^()]+)\)\s*$} $rule -> name]} { return "" }
  switch -regexp -- $name {
    {^LU\.}            { return LU }
    {^(li|ct)\.}       { return M.li }
    {^(met1|via)\.}    { return M.m1 }
    {^(met2|via2)\.}   { return M.m2 }
    {^(met3|via3)\.}   { return M.m3 }
    {^(nwell|diff/tap|poly|licon|lvtn|hvtp|nsd|psd|npc|hvi|hvntm|var|nsm)\.} { return M.fe }
  }
  return ""
}

# the rows' instances and junctions from DIR/rows.place
#   islands: id -> {ours mirror kit edge x0 y0 x1 y1}
#   insts:   list of {island row role cell flip x0 x1 y0 y1}
#   junctions: list of {id island row pos xj ourcell mirror ouredge role kitcell kitedge}
#     pos: where the kit cell stands, left or right of ours; ouredge and
#     kitedge: the edge (of the cell as drawn) at the junction
proc ::icary::abut::place {dir} {
  set file $dir/rows.place
  if {![file isfile $file]} { ::icary::fail {ABUT PLACE MISSING} "abutment: no placement $file" }
  set islands {}
  set insts {}
  set ln 0
  foreach l [split [::icary::readfile $file] \n] {
    incr ln
    if {$l eq "" || [string match "top *" $l]} continue
    set w [split $l " "]
    if {[lindex $w 0] eq "island" && [llength $w] == 10} {
      dict set islands [lindex $w 1] [lrange $w 2 end]
    } elseif {[lindex $w 0] eq "inst" && [llength $w] == 10 && [lindex $w 3] in {tap kit ours}} {
      lappend insts [lrange $w 1 end]
    } else {
      ::icary::fail {ABUT PLACE FORMAT} "abutment: $file line $ln is not understood: \"$l\""
    }
  }
  set junctions {}
  set byrow {}
  foreach in $insts { dict lappend byrow [lrange $in 0 1] $in }
  set n 0
  dict for {k list} $byrow {
    set list [lsort -integer -index 5 $list]
    for {set i 0} {$i < [llength $list] - 1} {incr i} {
      set a [lindex $list $i]
      set b [lindex $list $i+1]
      set ra [lindex $a 2]; set rb [lindex $b 2]
      if {($ra eq "kit") == ($rb eq "kit")} continue
      if {$ra eq "kit"} { set kin $a; set oin $b; set pos left } else { set kin $b; set oin $a; set pos right }
      lassign $oin - - role ocell oflip
      lassign $kin - - - kcell kflip
      # the kit cell left of ours shows its right side (as drawn: its left
      # edge when flipped), ours its left side; and the other way round
      if {$pos eq "left"} {
        set oe [expr {$oflip ? "R" : "L"}]; set ke [expr {$kflip ? "L" : "R"}]
      } else {
        set oe [expr {$oflip ? "L" : "R"}]; set ke [expr {$kflip ? "R" : "L"}]
      }
      lappend junctions [list [incr n] [lindex $a 0] [lindex $a 1] $pos [lindex $b 5] \
          $ocell [dict get $islands [lindex $a 0]] $oe $role $kcell $ke]
    }
  }
  # the island's mirror state (field 1 of its line) for our cell; taps are
  # never mirrored
  set js {}
  foreach j $junctions {
    lassign $j id isl row pos xj ocell idata oe role kcell ke
    set m [expr {$role eq "tap" ? 0 : [lindex $idata 1]}]
    lappend js [list $id $isl $row $pos $xj $ocell $m $oe $role $kcell $ke]
  }
  return [dict create islands $islands insts $insts junctions $js]
}

# attribute PROFILES DIR: every marker of both decks to a junction (within
# the window), to the kit (wholly inside kit cells, out of every window),
# to latch-up (apart, where the taps stand further apart than the flow
# puts them), or to the cell it lies in -> DIR/junctions.txt
proc ::icary::abut::attribute {profiles dir} {
  variable tapdist
  variable tap
  set dir [file normalize $dir]
  set p [readprofiles $profiles]
  set pl [place $dir]
  set islands [dict get $pl islands]
  lassign [lyrdb $dir/klayout.lyrdb] kitems kcells
  set ktotal [lindex [regexp -inline -line {^total (\d+)$} [::icary::readfile $dir/klayout.txt]] 1]
  if {$ktotal eq "" || $ktotal != [llength $kitems]} {
    ::icary::fail {ABUT LYRDB FORMAT} "abutment: $dir/klayout.lyrdb holds [llength $kitems] items, $dir/klayout.txt says \"$ktotal\""
  }
  set mboxes [magicboxes $dir/magic.txt]
  set top [top $dir]
  # instances by island
  set byisl {}
  foreach in [dict get $pl insts] { dict lappend byisl [lindex $in 0] $in }
  set jbyisl {}
  foreach j [dict get $pl junctions] { dict lappend jbyisl [lindex $j 1] $j }
  # every cell of the rows: its role and width; the islands holding it
  set cellw {}
  set cellisl {}
  foreach in [dict get $pl insts] {
    lassign $in isl - role cell - x0 x1
    dict set cellw $cell [list $role [expr {$x1 - $x0}]]
    if {![dict exists $cellisl $cell] || $isl ni [dict get $cellisl $cell]} { dict lappend cellisl $cell $isl }
  }
  set markers {}
  foreach it $kitems {
    lassign $it rule cell x1 y1 x2 y2
    lappend markers [list klayout $rule [expr {$cell eq $top ? "" : [dict exists $kcells $cell] ? [dict get $kcells $cell] : $cell}] $x1 $y1 $x2 $y2]
  }
  foreach b $mboxes { lappend markers [list magic {*}[lrange $b 0 0] "" {*}[lrange $b 1 4]] }
  set hits {}; set kit {}; set other {}; set lu {}; set stray {}
  foreach mk $markers {
    lassign $mk deck rule ctx x1 y1 x2 y2
    set g [group $deck $rule]
    set W [window $p $g]
    if {$ctx ne ""} {
      # an item KLayout reports in a cell's own context stands at every
      # instance of the cell: the kit's if it lies in a kit cell out of the
      # window of both its edges; else at every junction of the edge(s)
      # whose window it touches (or the cell's own, for ours far inside)
      if {![dict exists $cellw $ctx]} { dict incr stray [list $deck $rule "in $ctx"]; continue }
      lassign [dict get $cellw $ctx] role w
      set es {}
      if {$x1 < $W} { lappend es L }
      if {$x2 > $w - $W} { lappend es R }
      if {![llength $es]} {
        if {$role eq "kit"} {
          dict incr kit [list $deck $rule $ctx]
        } else {
          foreach isl [dict get $cellisl $ctx] { dict incr other [list $deck $rule $isl $ctx] }
        }
        continue
      }
      set hit 0
      foreach j [dict get $pl junctions] {
        lassign $j id - - - - ocell - oe jrole kcell ke
        if {($role eq "kit" && $kcell eq $ctx && $ke in $es) || ($role ne "kit" && $ocell eq $ctx && $oe in $es)} {
          dict incr hits [list $id $deck $rule]
          set hit 1
        }
      }
      if {!$hit} { dict incr stray [list $deck $rule "in $ctx"] }
      continue
    }
    set isl ""
    dict for {id d} $islands {
      lassign $d - - - - ix0 iy0 ix1 iy1
      if {$x2 >= $ix0 && $x1 <= $ix1 && $y2 >= $iy0 && $y1 <= $iy1} { set isl $id; break }
    }
    if {$isl eq ""} { dict incr stray [list $deck $rule "off the islands"]; continue }
    if {$g eq "LU"} {
      # the taps of an island stand at its two ends
      lassign [dict get $islands $isl] - - - - ix0 - ix1 -
      set tp [lsearch -inline -index 3 [dict get $byisl $isl] $tap]
      set dist [expr {$ix1 - $ix0 - ([lindex $tp 6] - [lindex $tp 5])}]
      if {$dist > 2 * [::icary::nm $tapdist]} {
        dict incr lu [list $deck $rule $isl $dist]
        continue
      }
    }
    set hit {}
    foreach j [dict get $jbyisl $isl] {
      lassign $j id - row - xj
      set in [lsearch -inline -index 1 -all [dict get $byisl $isl] $row]
      set ry0 [lindex $in 0 7]; set ry1 [lindex $in 0 8]
      if {$y2 < $ry0 || $y1 > $ry1} continue
      if {$x2 >= $xj - $W && $x1 <= $xj + $W} { lappend hit $id }
    }
    if {[llength $hit]} {
      foreach id $hit { dict incr hits [list $id $deck $rule] }
      continue
    }
    # wholly inside the island's kit cells (both rows) and out of every window
    set inkit ""
    set cx [expr {($x1 + $x2) / 2}]; set cy [expr {($y1 + $y2) / 2}]
    set kx0 ""; set kx1 ""
    foreach in [dict get $byisl $isl] {
      lassign $in - - role cell - ix0 ix1 iy0 iy1
      if {$role ne "kit"} continue
      if {$x1 >= $ix0 && $x2 <= $ix1} {
        if {$kx0 eq "" || $iy0 < $kx0} { set kx0 $iy0 }
        if {$kx1 eq "" || $iy1 > $kx1} { set kx1 $iy1 }
        if {$cx >= $ix0 && $cx <= $ix1 && $cy >= $iy0 && $cy <= $iy1} { set inkit $cell }
      }
    }
    if {$inkit ne "" && $y1 >= $kx0 && $y2 <= $kx1} {
      dict incr kit [list $deck $rule $inkit]
      continue
    }
    set where "between cells"
    foreach in [dict get $byisl $isl] {
      lassign $in - - role cell - ix0 ix1 iy0 iy1
      if {$cx >= $ix0 && $cx <= $ix1 && $cy >= $iy0 && $cy <= $iy1} { set where $cell }
    }
    dict incr other [list $deck $rule $isl $where]
  }
  # how far apart each island's taps stand (centre to centre)
  set tapd {}
  dict for {isl d} $islands {
    lassign $d - - - - ix0 - ix1 -
    set tp [lsearch -inline -index 3 [dict get $byisl $isl] $tap]
    dict set tapd $isl [expr {$ix1 - $ix0 - ([lindex $tp 6] - [lindex $tp 5])}]
  }
  set t "# abutment markers of $dir: windows [join [lmap g [concat [dict get $p groups] (unmapped)] { string cat $g = [::icary::um [window $p [expr {$g eq "(unmapped)" ? "" : $g}]]] }] { }] um\n"
  append t "decks klayout [llength $kitems] magic [llength $mboxes]\n"
  dict for {isl dist} $tapd { append t "island $isl $dist\n" }
  foreach j [dict get $pl junctions] { append t "junction [join $j { }]\n" }
  dict for {k n} $hits { lassign $k id deck rule; append t "hit $id $deck $n [list $rule]\n" }
  dict for {k n} $kit { lassign $k deck rule cell; append t "kit $deck $cell $n [list $rule]\n" }
  dict for {k n} $other { lassign $k deck rule isl where; append t "other $deck $isl $where $n [list $rule]\n" }
  dict for {k n} $lu { lassign $k deck rule isl dist; append t "lu $deck $isl $dist $n [list $rule]\n" }
  dict for {k n} $stray { lassign $k deck rule where; append t "stray $deck $n [list $where] [list $rule]\n" }
  ::icary::writefile $dir/junctions.txt $t
}

# readjunctions FILE -> dict islands {id tapdist} junctions {id {...}} hits {{id deck rule} n}
#   kit {{deck cell rule} n} other {{deck isl where rule} n} lu {...} stray {...} decks {...}
proc ::icary::abut::readjunctions {file} {
  if {![file isfile $file]} { ::icary::fail {ABUT JUNCTIONS MISSING} "abutment: no marker file $file" }
  set d [dict create islands {} junctions {} hits {} kit {} other {} lu {} stray {} decks {}]
  set ln 0
  foreach l [split [::icary::readfile $file] \n] {
    incr ln
    if {$l eq "" || [string match #* $l]} continue
    set ok 1
    if {[catch {
      switch -- [lindex $l 0] {
        decks    { if {[llength $l] != 5} { set ok 0 } else { dict set d decks [lrange $l 1 end] } }
        island   { if {[llength $l] != 3 || ![string is integer -strict [lindex $l 2]]} { set ok 0 } else { dict set d islands [lindex $l 1] [lindex $l 2] } }
        junction { if {[llength $l] != 12} { set ok 0 } else { dict set d junctions [lindex $l 1] [lrange $l 2 end] } }
        hit      { if {[llength $l] != 5 || ![string is integer -strict [lindex $l 3]]} { set ok 0 } else { dict set d hits [list [lindex $l 1] [lindex $l 2] [lindex $l 4]] [lindex $l 3] } }
        kit      { if {[llength $l] != 5} { set ok 0 } else { dict set d kit [list [lindex $l 1] [lindex $l 2] [lindex $l 4]] [lindex $l 3] } }
        other    { if {[llength $l] != 6} { set ok 0 } else { dict set d other [list [lindex $l 1] [lindex $l 2] [lindex $l 3] [lindex $l 5]] [lindex $l 4] } }
        lu       { if {[llength $l] != 6} { set ok 0 } else { dict set d lu [list [lindex $l 1] [lindex $l 2] [lindex $l 3] [lindex $l 5]] [lindex $l 4] } }
        stray    { if {[llength $l] != 5} { set ok 0 } else { dict set d stray [list [lindex $l 1] [lindex $l 3] [lindex $l 4]] [lindex $l 2] } }
        default  { set ok 0 }
      }
    }]} { set ok 0 }
    if {!$ok} { ::icary::fail {ABUT JUNCTIONS FORMAT} "abutment: $file line $ln is not understood: \"$l\"" }
  }
  if {![llength [dict get $d decks]]} { ::icary::fail {ABUT JUNCTIONS FORMAT} "abutment: $file has no decks line" }
  if {![dict size [dict get $d junctions]]} { ::icary::fail {ABUT JUNCTIONS FORMAT} "abutment: $file lists no junction" }
  return $d
}

# ---------------------------------------------------------------- report

# the kit's cells as its merged LEF lists them: name -> width (nm)
proc ::icary::abut::lefcells {} {
  set f [kitlef]
  if {![file isfile $f]} { ::icary::fail {ABUT KIT LEF} "abutment: the kit LEF $f is missing" }
  set out {}
  set m ""
  foreach l [split [::icary::readfile $f] \n] {
    if {[regexp {^MACRO\s+(\S+)} $l -> m]} continue
    if {$m ne "" && [regexp {^\s+SIZE\s+(\S+)\s+BY\s+(\S+)} $l -> w h]} {
      dict set out $m [::icary::nm $w]
      set m ""
    }
  }
  if {![dict size $out]} { ::icary::fail {ABUT KIT LEF} "abutment: no MACRO with a SIZE in $f" }
  return $out
}

# our edge facing side (left/right) of a cell placed drawn or mirrored
proc ::icary::abut::edgeof {side mirror} {
  if {$mirror eq "drawn"} { return [expr {$side eq "left" ? "L" : "R"}] }
  return [expr {$side eq "left" ? "R" : "L"}]
}

# evaluate PROFILES against the marker files of DIRS: dict
#   rows {{cell side row ours} {edges E total T profiles P ptotal Q klayout {rule n} magic {rule n} verdict V}}
#   kit {{deck cell rule} n}  lu {count N islands I widest W}  stray {...}
#   notchecked {cell ...}  mismatch {cell ...}  decks {klayout N magic N}
proc ::icary::abut::evaluate {p dirs {lef ""}} {
  if {$lef eq ""} { set lef [lefcells] }
  set groups [dict get $p groups]
  # the kit cells the check knows, against the kit's LEF
  set notchecked {}
  set mismatch {}
  dict for {c w} $lef {
    if {![dict exists $p kit $c] || [lindex [dict get $p kit $c] 1] ne "kit" \
        || ![dict exists $p kitedge [list $c L]] || ![dict exists $p kitedge [list $c R]]} {
      lappend notchecked $c
    } elseif {[lindex [dict get $p kit $c] 0] != $w} {
      lappend mismatch $c
    }
  }
  set kedges {}
  dict for {e v} [dict get $p kitedge] {
    set c [lindex $e 0]
    if {[dict exists $lef $c] && $c ni $notchecked && $c ni $mismatch} { dict set kedges $e $v }
  }
  set total [expr {2 * [dict size $lef]}]
  # the listed kit edges by whole profile: its classes and how many edges
  set kwhole {}
  dict for {e v} $kedges {
    lassign $v kw kc
    if {[dict exists $kwhole $kw]} { dict set kwhole $kw [list $kc [expr {[lindex [dict get $kwhole $kw] 1] + 1}]] } else { dict set kwhole $kw [list $kc 1] }
  }
  set wholes {}
  dict for {e v} [dict get $p kitedge] {
    if {[lindex [dict get $p kit [lindex $e 0]] 1] eq "kit"} { dict set wholes [lindex $v 0] 1 }
  }
  set ptotal [dict size $wholes]
  # junctions of every run, their classes
  set cover {}
  set jinfo {}
  set hits {}; set kit {}; set lu {}; set stray {}; set other {}
  set decks {klayout 0 magic 0}
  set isl2 {}
  set taps {}
  foreach dir $dirs {
    set d [readjunctions [file join $dir junctions.txt]]
    dict for {isl dist} [dict get $d islands] { lappend taps $dist }
    foreach {k n} [dict get $d decks] { dict incr decks $k $n }
    dict for {id j} [dict get $d junctions] {
      lassign $j isl row pos xj ocell m oe role kcell ke
      if {![dict exists $p ouredge [list $ocell $oe]]} {
        ::icary::fail {ABUT JUNCTIONS CLASS} "abutment: $dir junction $id joins $ocell:$oe, an edge the profiles do not class"
      }
      # a kit cell the list lacks stands for nothing
      if {![dict exists $p kitedge [list $kcell $ke]]} continue
      lassign [dict get $p kitedge [list $kcell $ke]] kw kc
      lassign [dict get $p ouredge [list $ocell $oe]] ow oc
      dict set jinfo "$dir:$id" [list $pos $row $oc $ow]
      foreach g $groups {
        dict set cover [list $pos $row $g [dict get $oc $g]] [dict get $kc $g] 1
      }
      if {$role eq "ours"} { dict set isl2 "$dir:$isl" [list $ocell [expr {$m ? "mirrored" : "drawn"}]] }
    }
    dict for {k n} [dict get $d hits] { lassign $k id deck rule; dict incr hits [list "$dir:$id" $deck $rule] $n }
    dict for {k n} [dict get $d kit] { dict incr kit $k $n }
    dict for {k n} [dict get $d lu] { lassign $k deck isl dist rule; dict lappend lu "$dir:$isl" [list $dist $n] }
    dict for {k n} [dict get $d stray] { dict incr stray $k $n }
    dict for {k n} [dict get $d other] { lassign $k deck isl where rule; dict incr other [list "$dir:$isl" $deck $where $rule] $n }
  }
  set rows {}
  foreach c [dict keys [dict get $p ours]] {
    foreach side {left right} {
      foreach row {N MX} {
        foreach ours {drawn mirrored} {
          set e [list $c [edgeof $side $ours]]
          lassign [dict get $p ouredge $e] fw fc
          set S {}
          foreach g $groups {
            set k [list $side $row $g [dict get $fc $g]]
            dict set S $g [expr {[dict exists $cover $k] ? [dict get $cover $k] : {}}]
          }
          set n 0
          set pw {}
          dict for {kw x} $kwhole {
            lassign $x kc cnt
            set ok 1
            foreach g $groups { if {![dict exists $S $g [dict get $kc $g]]} { set ok 0; break } }
            if {$ok} { incr n $cnt; dict set pw $kw 1 }
          }
          set err {klayout {} magic {}}
          dict for {k cnt} $hits {
            lassign $k jid deck rule
            if {![dict exists $jinfo $jid]} continue
            lassign [dict get $jinfo $jid] jpos jrow joc jow
            if {$jpos ne $side || $jrow ne $row} continue
            set g [group $deck $rule]
            if {$g in $groups} {
              if {[dict get $joc $g] != [dict get $fc $g]} continue
            } elseif {$jow ne $fw} continue
            dict set err $deck $rule [expr {[dict exists $err $deck $rule] ? [dict get $err $deck $rule] + $cnt : $cnt}]
          }
          dict for {k cnt} $other {
            lassign $k isl deck where rule
            if {[dict exists $isl2 $isl] && [dict get $isl2 $isl] eq [list $c $ours]} {
              dict set err $deck $rule [expr {[dict exists $err $deck $rule] ? [dict get $err $deck $rule] + $cnt : $cnt}]
            }
          }
          dict for {k cnt} $stray {
            lassign $k deck where rule
            dict set err $deck $rule [expr {[dict exists $err $deck $rule] ? [dict get $err $deck $rule] + $cnt : $cnt}]
          }
          set nerr 0
          foreach deck {klayout magic} { dict for {r cnt} [dict get $err $deck] { incr nerr $cnt } }
          set v [expr {$n < $total ? "not checked" : $nerr ? "errors" : "clean"}]
          dict set rows [list $c $side $row $ours] [list edges $n total $total profiles [dict size $pw] ptotal $ptotal \
              klayout [dict get $err klayout] magic [dict get $err magic] verdict $v]
        }
      }
    }
  }
  set lusum [dict create count 0 islands 0 widest 0 narrowest ""]
  dict for {isl l} $lu {
    dict incr lusum islands
    foreach x $l {
      lassign $x dist n
      dict incr lusum count $n
      if {$dist > [dict get $lusum widest]} { dict set lusum widest $dist }
      if {[dict get $lusum narrowest] eq "" || $dist < [dict get $lusum narrowest]} { dict set lusum narrowest $dist }
    }
  }
  return [dict create rows $rows kit $kit lu $lusum stray $stray notchecked $notchecked mismatch $mismatch decks $decks \
      taps [list [tcl::mathfunc::min {*}$taps] [tcl::mathfunc::max {*}$taps] [llength $taps]]]
}

proc ::icary::abut::rulelist {d} {
  if {![dict size $d]} { return 0 }
  return [join [lmap {r n} $d { string cat [string map {" " _} [expr {[regexp {\(([^()]+)\)\s*$} $r -> nm] ? $nm : $r}]] : $n }] ,]
}

# report PROFILES OUT DIR...: reports/abutment.txt
proc ::icary::abut::report {profiles out args} {
  variable rules
  variable markers
  variable tapdist
  variable tap
  set p [readprofiles $profiles]
  set ev [evaluate $p $args]
  set nk [llength [lmap {c v} [dict get $p kit] { expr {[lindex $v 1] eq "kit" ? $c : [continue]} }]]
  set lef [lefcells]
  set t "# Abutment beside every kit hs cell edge (issue 41): make abutment (mk/abutment.mk, scripts/abutment.tcl)\n"
  append t "# Kit: sky130_fd_sc_hs, GDS and merged LEF of ORFS's sky130hs platform, read where they lie:\n"
  append t "#   [dict size $lef] cells in the LEF, [expr {2 * [dict size $lef]}] side edges; $nk cells profiled from the GDS\n"
  append t "#   (prBoundary 236/0 width = LEF SIZE: [expr {[llength [dict get $ev mismatch]] ? "not for [join [dict get $ev mismatch] {, }]" : "every cell"}]).\n"
  append t "# Ours: every cell of cells/cells.tcl, from build/gds.\n"
  append t "# Rows: islands \"our tap | kit | ours | kit | our tap\" (row N) over the same row mirrored\n"
  append t "#   about x (MX) below it sharing VGND, assembled by KLayout from the cells' own GDS\n"
  append t "#   (scripts/abutment.rb), with our cell as drawn and mirrored left-right; the kit cell is\n"
  append t "#   mirrored so that the kit edge under test faces our cell on both sides.\n"
  append t "# Decks: KLayout sky130A_mr.drc (feol, beol, offgrid; one thread, as ::icary::tools::klayout_drc_batch\n"
  append t "#   runs it) and Magic drc(full) (as scripts/magic_drc.tcl runs it, error boxes kept).\n"
  append t "# Edge profile (scripts/abutment.rb survey): per rule group below, the shapes of a cell within\n"
  append t "#   the reach of the group's rules of anything the other side draws near an edge (every one of\n"
  append t "#   its cells, both edges, N and MX rows), x inward from the edge; kit edges are classed by\n"
  append t "#   profile in each group, so are ours.  Rules (group: name layer-layer um); reach of each layer\n"
  append t "#   into a kit cell / into ours, in um:\n"
  set byg {}
  foreach {g n a b um} $rules { dict lappend byg $g "$n $a-$b $um" }
  dict for {g l} $byg {
    set z {}
    if {[dict exists $p zone $g]} {
      dict for {spec v} [dict get $p zone $g] {
        lassign $v xk - xo -
        lappend z "$spec [expr {$xk eq "-" ? "-" : [::icary::um $xk]}]/[expr {$xo eq "-" ? "-" : [::icary::um $xo]}]"
      }
    }
    append t "#   $g: [join $l {; }]\n#     reach: [join $z {; }]\n"
  }
  set mk {}
  foreach {g l b} $markers { lappend mk "$l (as $b)" }
  append t "#   Magic device markers in M.fe: [join $mk {; }]\n"
  append t "#   Pins (x/16) as their drawing layer; layers drawn that no group reads (reach of every zone): [expr {[llength [dict get $p unread]] ? [join [dict get $p unread] {, }] : "none"}].\n"
  set tall {}
  set talltoo {}
  dict for {m v} [dict get $p tall] {
    lappend tall "$m [::icary::um [lindex $v 0]]/[::icary::um [lindex $v 1]]"
    if {[lindex $v 0] >= 3000 && [lindex $v 1] >= 3000} { lappend talltoo $m }
  }
  append t "#   Tallest metal at an edge, ours/kit, um: [join $tall {; }] (a 3 um wide metal needs 3 um on both sides to cross an edge).\n"
  lassign [dict get $p cover] nel nisl
  append t "# Cover: $nel pairs (kit class, our class) over all groups, shown by $nisl kit edges beside one of our cells\n"
  append t "#   each ([expr {2 * $nisl}] islands: ours drawn and mirrored).  A row below counts the kit edges whose class\n"
  append t "#   in every group met our edge's class at a junction on that side in that row (edges), the\n"
  append t "#   whole kit profiles among them (profiles), and the markers at those junctions by rule.\n"
  lassign [dict get $ev taps] tmin tmax tn
  append t "# Taps: our tap ([short $tap]) at both ends of every island: the taps of the $tn islands stand\n"
  append t "#   [::icary::um $tmin] to [::icary::um $tmax] um apart (kit + ours + kit + 0.48 um, centre to centre);\n"
  append t "#   the domain flow places taps by ORFS sky130hs tapcell.tcl (tapcell -distance [format %g $tapdist]).  Latch-up (Magic LU.2,\n"
  append t "#   LU.3: diffusion within 15 um of a tap) is a matter of that tap spacing, not of the edge: its\n"
  append t "#   markers count as errors in an island whose taps stand at most 2 x [format %g $tapdist] um apart, and are listed\n"
  append t "#   apart (below) in the wider ones.\n"
  append t "# A marker wholly inside kit cells, out of every junction's window (the reach of its rule group),\n"
  append t "#   is the kit's: listed below, it never makes our cell pass or fail.\n"
  append t [format "%-16s %-5s %-3s %-8s %-9s %-9s %-10s %-10s %s\n" cell side row ours edges profiles KLayout Magic verdict]
  set nclean 0
  dict for {k v} [dict get $ev rows] {
    lassign $k c side row ours
    if {$talltoo ne "" && [dict get $v verdict] eq "clean"} { dict set v verdict "not checked" }
    if {[dict get $v verdict] eq "clean"} { incr nclean }
    append t [format "%-16s %-5s %-3s %-8s %-9s %-9s %-10s %-10s %s\n" [short $c] $side $row $ours \
        [dict get $v edges]/[dict get $v total] [dict get $v profiles]/[dict get $v ptotal] \
        [rulelist [dict get $v klayout]] [rulelist [dict get $v magic]] [dict get $v verdict]]
  }
  append t "# kit-internal markers (the kit's, not counted): deck cell count rule\n"
  if {![dict size [dict get $ev kit]]} { append t "kit none\n" }
  dict for {k n} [dict get $ev kit] {
    lassign $k deck cell rule
    append t "kit $deck [short $cell] $n [expr {[regexp {\(([^()]+)\)\s*$} $rule -> nm] ? $nm : $rule}]\n"
  }
  set lu [dict get $ev lu]
  append t "latch-up apart: [dict get $lu count] Magic LU markers in [dict get $lu islands] islands whose taps stand [expr {[dict get $lu islands] ? "[::icary::um [dict get $lu narrowest]] to [::icary::um [dict get $lu widest]]" : "-"}] um apart\n"
  append t "not checked: [expr {[llength [dict get $ev notchecked]] ? [join [lmap c [dict get $ev notchecked] { short $c }] { }] : "none"}]\n"
  append t "summary: [dict size [dict get $p ours]] cells, [dict size [dict get $ev rows]] rows, $nclean clean\n"
  ::icary::writefile $out $t
  return $ev
}
