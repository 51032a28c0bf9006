# scripts/lib/abut_faults.tcl -- the abutment check's damaged copies and
# the proofs of its reduction (sourced by scripts/abutment.tcl; the
# cases are tests/cases/abutment/*.tcl).

# ---------------------------------------------------------------- faults and proofs

# a case file of tests/cases/abutment: its variables as a dict
proc ::icary::abut::readcase {file need} {
  if {![file isfile $file]} { ::icary::fail {ABUT CASE MISSING} "abutment: no case file $file" }
  set i [interp create -safe]
  try {
    $i invokehidden source $file
    set d {}
    foreach v $need {
      if {![$i eval [list info exists $v]]} { ::icary::fail {ABUT CASE FORMAT} "abutment: $file does not set $v" }
      dict set d $v [$i eval [list set $v]]
    }
  } finally { interp delete $i }
  return $d
}

# members of kit classes: the narrowest cells first (then by name, L before R)
proc ::icary::abut::members {p pred} {
  set out {}
  dict for {e v} [dict get $p kitedge] {
    set c [lindex $e 0]
    if {[lindex [dict get $p kit $c] 1] ne "kit"} continue
    if {[{*}$pred $e $v]} { lappend out [list [lindex [dict get $p kit $c] 0] {*}$e] }
  }
  return [lmap x [lsort -index 0 -integer [lsort -index 2 [lsort -index 1 $out]]] { lrange $x 1 2 }]
}

# mutrows PROFILES CASE DIR: the damaged copies (nsdm_short.tcl) beside a
# sample of kit edges, the undamaged cell beside the fault's kit cell
proc ::icary::abut::mutrows {profiles case dir} {
  set p [readprofiles $profiles]
  set c [readcase $case {damage cell twins layer pull kit anchors mates groups}]
  dict with c {}
  set dir [file normalize $dir]
  file mkdir $dir
  # the groups in which each twin shares the cell's classes (both edges)
  set tg {}
  foreach x $twins {
    set gs {}
    foreach g [dict get $p groups] {
      set same 1
      foreach s {L R} {
        if {[dict get [lindex [dict get $p ouredge [list $cell $s]] 1] $g] != [dict get [lindex [dict get $p ouredge [list $x $s]] 1] $g]} { set same 0 }
      }
      if {$same} { lappend gs $g }
    }
    if {![llength $gs]} { ::icary::fail {ABUT CASE TWIN} "abutment: $case: twin $x shares no class with $cell" }
    dict set tg ${x}_dmg [expr {[llength $gs] == [llength [dict get $p groups]] ? "all" : $gs}]
  }
  set d1 ${cell}_dmg
  set ins [list [file join [gdsdir] $cell.gds]]
  foreach x $twins { lappend ins [file join [gdsdir] $x.gds] }
  ruby $dir/mutate.log mode mutate in [join $ins ,] cell [join [concat [list $cell] $twins] ,] \
      name [join [lmap x [concat [list $cell] $twins] { string cat $x _dmg }] ,] layer $layer pull [::icary::nm $pull] out $dir/damaged.gds
  # the sample: each anchor edge, up to $mates more of its whole profile,
  # one of each sampled group's class of another whole profile
  set sample {}
  set whole {}
  foreach a $anchors {
    foreach s {L R} {
      set ae [list $a $s]
      if {![dict exists $p kitedge $ae]} { ::icary::fail {ABUT CASE ANCHOR} "abutment: $case: no kit edge $a $s" }
      lassign [dict get $p kitedge $ae] aw ac
      lappend sample [list anchor $ae $ae -]
      set n 0
      foreach e [members $p [list apply {{aw ae e v} { expr {[lindex $v 0] eq $aw && $e ne $ae} }} $aw $ae]] {
        if {[incr n] > $mates} break
        lappend sample [list whole $ae $e -]
      }
      foreach g $groups {
        set m [members $p [list apply {{g gc aw e v} { expr {[dict get [lindex $v 1] $g] == $gc && [lindex $v 0] ne $aw} }} $g [dict get $ac $g] $aw]]
        if {[llength $m]} { lappend sample [list group $ae [lindex $m 0] $g] }
      }
    }
  }
  set lines {}
  set done {}
  foreach x $sample {
    lassign $x kind ae e g
    foreach ours [concat [list $d1] [expr {$kind ne "group" ? [dict keys $tg] : {}}]] {
      if {[dict exists $done [list $ours $e]]} continue
      dict set done [list $ours $e] 1
      foreach m {0 1} { lappend lines "island $ours $m [join $e { }]" }
    }
  }
  foreach s {L R} { foreach m {0 1} { lappend lines "island $cell $m $kit $s" } }
  set t "# sample of [file tail $case]: kind anchor edge group\n"
  foreach x $sample { append t "sample [join $x { }]\n" }
  append t "damaged $d1\n"
  dict for {x gs} $tg { append t "twin $x [join $gs ,]\n" }
  append t "undamaged $cell\n"
  ::icary::writefile $dir/sample.txt $t
  build $dir "[planhead abut_mut [list $dir/damaged.gds [file join [gdsdir] $cell.gds]]][join $lines \n]\n"
}

# the verdicts of a run: {ourcell kitcell kitedge pos row ours} -> set of
# "deck rule" (markers at that junction), every junction listed
proc ::icary::abut::verdicts {d} {
  set v {}
  set byid {}
  dict for {id j} [dict get $d junctions] {
    lassign $j isl row pos xj ocell m oe role kcell ke
    if {$role ne "ours"} continue
    set k [list $ocell $kcell $ke $pos $row [expr {$m ? "mirrored" : "drawn"}]]
    if {![dict exists $v $k]} { dict set v $k {} }
    dict set byid $id $k
  }
  dict for {h n} [dict get $d hits] {
    lassign $h id deck rule
    if {![dict exists $byid $id]} continue
    set k [dict get $byid $id]
    set r [list $deck $rule]
    if {$r ni [dict get $v $k]} { dict set v $k [lsort [concat [dict get $v $k] [list $r]]] }
  }
  return $v
}

# mutcheck PROFILES CASE DIR PROOF FAULT: proof (a) and fault (a)
proc ::icary::abut::mutcheck {profiles case dir proof fault} {
  set p [readprofiles $profiles]
  set c [readcase $case {damage cell kit}]
  set dir [file normalize $dir]
  set d [readjunctions $dir/junctions.txt]
  set sample {}
  set twins {}
  foreach l [split [::icary::readfile $dir/sample.txt] \n] {
    if {[regexp {^sample (\S+) (\S+) ([LR]) (\S+) ([LR]) (\S+)$} $l -> kind a as e es g]} { lappend sample [list $kind [list $a $as] [list $e $es] $g] }
    if {[regexp {^twin (\S+) (\S+)$} $l -> x gs]} { dict set twins $x [split $gs ,] }
    regexp {^damaged (\S+)$} $l -> d1
  }
  if {![llength $sample] || ![info exists d1] || ![dict size $twins]} { ::icary::fail {ABUT SAMPLE FORMAT} "abutment: $dir/sample.txt holds no sample" }
  set v [verdicts $d]
  set configs {}
  foreach pos {left right} { foreach row {N MX} { foreach ours {drawn mirrored} { lappend configs [list $pos $row $ours] } } }
  # proof (a): a sampled edge against its anchor, for the damaged copy;
  # the twin copy against the copy, for the whole-profile edges
  set t "# Proof (a) of the reduction, issue 41 ([file tail $case], make abutment): verdicts (rules with markers) per\n"
  append t "# junction: side, row, ours drawn/mirrored.  whole: a kit edge of the anchor's whole profile; group G: of\n"
  append t "# the anchor's class in group G only (compared on G's rules); twin: two damaged cells of ours, one kit\n"
  append t "# edge (compared on the rules of the groups where their edges share a class: all, or N groups).\n"
  dict for {x gs} $twins { append t "# twin [short $x]: [expr {$gs eq "all" ? "every group" : [join $gs {, }]}]\n" }
  set ncmp 0; set ndiff 0; set nerr 0
  foreach x $sample {
    lassign $x kind ae e g
    set pairs {}
    if {$kind ne "anchor"} { lappend pairs [list $kind $d1 $ae $d1 $e $g] }
    if {$kind ne "group"} {
      dict for {x gs} $twins { lappend pairs [list twin $d1 $e $x $e $gs] }
    }
    foreach pr $pairs {
      lassign $pr k o1 e1 o2 e2 gg
      set same 0; set err 0
      foreach cf $configs {
        set k1 [list $o1 {*}$e1 {*}$cf]
        set k2 [list $o2 {*}$e2 {*}$cf]
        if {![dict exists $v $k1] || ![dict exists $v $k2]} {
          ::icary::fail {ABUT SAMPLE MISSING} "abutment: no junction $k1 or $k2 in $dir"
        }
        set a1 [dict get $v $k1]; set a2 [dict get $v $k2]
        if {$gg ni {- all}} {
          set a1 [lmap r $a1 { expr {[group {*}$r] in $gg ? $r : [continue]} }]
          set a2 [lmap r $a2 { expr {[group {*}$r] in $gg ? $r : [continue]} }]
        }
        if {$a1 eq $a2} { incr same }
        if {[llength $a1] || [llength $a2]} { incr err }
      }
      incr ncmp
      if {$same != [llength $configs]} { incr ndiff }
      if {$err} { incr nerr }
      set rl [lsort -unique [concat {*}[lmap cf $configs { dict get $v [list $o1 {*}$e1 {*}$cf] }]]]
      append t [format "%-6s %-7s %-24s %-26s %-26s equal %d/%d  rules %s\n" $k [expr {[llength $gg] > 1 ? "[llength $gg]groups" : $gg}] [short $o1]/[short $o2] \
          [short [lindex $e1 0]]:[lindex $e1 1] [short [lindex $e2 0]]:[lindex $e2 1] $same [llength $configs] \
          [expr {[llength $rl] ? [join [lmap r $rl { lindex [split [rulelist [dict create [lindex $r 1] 1]] :] 0 }] ,] : "none"}]]
    }
  }
  append t "comparisons $ncmp, differing $ndiff, with markers $nerr\n"
  append t "verdict [expr {$ndiff == 0 && $nerr > 0 ? "pass" : "fail"}]\n"
  ::icary::writefile $proof $t
  # fault (a): the damaged copy and the undamaged cell beside the kit cell
  set kit [dict get $c kit]
  set cell [dict get $c cell]
  set f "# Fault (a), issue 41: [dict get $c damage] ([short $cell], [file tail $case]), beside [short $kit]\n"
  set bad {}
  foreach o [list $d1 $cell] {
    set n 0; set rl {}
    foreach cf $configs {
      set fails 0
      foreach s {L R} {
        set k [list $o $kit $s {*}$cf]
        if {![dict exists $v $k]} { ::icary::fail {ABUT SAMPLE MISSING} "abutment: no junction $k in $dir" }
        if {[llength [dict get $v $k]]} { set fails 1; set rl [lsort -unique [concat $rl [dict get $v $k]]] }
      }
      incr n $fails
    }
    dict set bad $o $n
    append f "[expr {$o eq $cell ? "undamaged" : "damaged"}] [short $o] rows failing $n of [llength $configs][expr {[llength $rl] ? " ([join [lmap r $rl { lindex $r 1 }] ,])" : ""}]\n"
  }
  set others [expr {[dict size [dict get $d other]] + [dict size [dict get $d stray]]}]
  append f "markers off the junctions $others\n"
  append f "caught [expr {[dict get $bad $d1] > 0 && [dict get $bad $cell] == 0 && $others == 0 ? 1 : 0}]\n"
  ::icary::writefile $fault $f
}

# oneshape PROFILES CASE OUT: proof (b), a probe copy of a kit cell with one
# shape more gets its own class and island; one with the shape out of reach
# does not
proc ::icary::abut::oneshape {profiles case out} {
  set c [readcase $case {cell layer near far}]
  dict with c {}
  set out [file normalize $out]
  set dir [file rootname $out].d
  file mkdir $dir
  set nn ${cell}_near
  set fn ${cell}_far
  ruby $dir/probe.log mode probe kit [kitgds] cell $cell near $nn far $fn layer $layer \
      box [join [lmap v $near { ::icary::nm [expr {$v / 1000.0}] }] ,] fbox [join [lmap v $far { ::icary::nm [expr {$v / 1000.0}] }] ,] out $dir/probe.gds
  set ours {}
  foreach x [ourcells] { dict set ours $x [file join [gdsdir] $x.gds] }
  set q [survey $dir/profiles.txt $dir/probe.gds $ours $cell]
  set t "# Proof (b) of the reduction, issue 41 ([file tail $case], make abutment): kit [short $cell] and two\n"
  append t "# copies with one $layer shape more, near its left edge ([join $near ,] nm) and far inside\n"
  append t "# ([join $far ,] nm), profiled with our cells (scripts/abutment.rb survey).\n"
  set ok 1
  foreach {x s ref want} [list $nn L $cell new $nn R $cell same $fn L $cell same $fn R $cell same] {
    lassign [dict get $q kitedge [list $x $s]] xw xc
    lassign [dict get $q kitedge [list $ref $s]] rw rc
    set diff [lmap g [dict get $q groups] { expr {[dict get $xc $g] != [dict get $rc $g] ? $g : [continue]} }]
    set alone [llength [lmap {e v} [dict get $q kitedge] { expr {[lindex $v 0] eq $xw ? $e : [continue]} }]]
    set got [expr {$xw ne $rw ? "new" : "same"}]
    if {$got ne $want || ($want eq "new" && $alone != 1)} { set ok 0 }
    append t "edge [short $x]:$s profile $xw ([short $ref]:$s $rw) [expr {$got eq "new" ? "own class in [join $diff ,], members $alone" : "same class"}], expected $want\n"
  }
  set isl [lsearch -all -inline -index 0 [dict get $q islands] $nn]
  append t "islands of [short $nn]: [expr {[llength $isl] ? [join [lmap i $isl { string cat [lindex $i 1] " beside " [short [lindex $i 2]] }] {; }] : "none"}]\n"
  if {![llength [lsearch -all -index 1 $isl L]]} { set ok 0 }
  append t "verdict [expr {$ok ? "pass" : "fail"}]\n"
  ::icary::writefile $out $t
}

# kitlist PROFILES CASE OUT DIR...: fault (b), the check run with a copy of
# its kit list lacking one cell
proc ::icary::abut::kitlist {profiles case out args} {
  set c [readcase $case {damage drop}]
  set drop [dict get $c drop]
  set out [file normalize $out]
  set copy [file rootname $out].profiles.txt
  set n 0
  set t ""
  foreach l [split [string trimright [::icary::readfile $profiles] \n] \n] {
    if {[regexp {^(kitcell|kitedge) (\S+) } $l -> - x] && $x eq $drop} { incr n; continue }
    append t $l\n
  }
  if {!$n} { ::icary::fail {ABUT CASE DROP} "abutment: $drop is not in the kit list $profiles" }
  ::icary::writefile $copy $t
  set ev [evaluate [readprofiles $copy] $args]
  set clean 0
  dict for {k v} [dict get $ev rows] { if {[dict get $v verdict] eq "clean"} { incr clean } }
  set nc [dict get $ev notchecked]
  set f "# Fault (b), issue 41: [dict get $c damage] ([short $drop], [file tail $case]): $n lines dropped from a copy\n"
  append f "not checked [llength $nc] ([join [lmap x $nc { short $x }] { }])\n"
  append f "rows clean $clean of [dict size [dict get $ev rows]]\n"
  append f "caught [expr {$drop in $nc && $clean == 0 ? 1 : 0}]\n"
  ::icary::writefile $out $f
}
