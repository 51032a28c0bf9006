# abutment.test -- issue 41: every row cell beside every kit hs cell edge,
# both sides, rows N and MX, our cell as drawn and mirrored, in both decks
# (make abutment: reports/abutment.txt and build/reports/abutment/): the
# report's table; the reduction to edge profiles computed from the kit and
# our current cells and proven on a sample (same class, same verdict) and
# by a probe (one shape more, a class and an island of its own); the two
# faults (an nsdm band 0.005 um short fails beside nand4_1, the undamaged
# cell passes; a kit cell missing from the list is "not checked"); a
# missing or garbled input fails; a marker inside a kit cell is the kit's;
# the unmet list's cell probe reads the report.
# Run: tclsh tests/abutment.test
source [file join [file dirname [file normalize [info script]]] lib testlib.tcl]
::t::need reports/abutment.txt build/reports/abutment/proof-sample.txt build/reports/abutment/proof-oneshape.txt \
    build/reports/abutment/fault-nsdm.txt build/reports/abutment/fault-kitlist.txt
source [file join $::t::root scripts abutment.tcl]
source [file join $::t::root tcl icary spec.tcl]
source [file join $::t::root tcl icary unmet.tcl]

namespace eval ::ab {
  variable AB [file join $::t::B abutment]
  variable ABR [file join $::t::B reports abutment]
  variable tmp [file join $::t::B tmp abutment]
  variable n 0
  variable profiles [file join $AB profiles.txt]
  variable p [::icary::abut::readprofiles $profiles]
  variable dirs [lsort [glob -directory $AB -type d {b[0-9]*}]]
  file delete -force $tmp
  file mkdir $tmp
  proc err {script} { list [catch {uplevel 1 $script} m] $m }
  # the report's table rows: {cell side row ours} -> {edges profiles klayout magic verdict}
  proc table {text} {
    set rows {}
    foreach l [split $text \n] {
      if {[regexp {^(\S+)\s+(left|right)\s+(N|MX)\s+(drawn|mirrored)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(clean|errors|not checked)$} $l -> c s r o e pr k m v]} {
        dict set rows [list $c $s $r $o] [list $e $pr $k $m $v]
      }
    }
    return $rows
  }
  # a fresh copy of a run folder (rows, markers) to damage
  proc copydir {dir} {
    variable tmp
    variable n
    set d [file join $tmp [incr n]-[file tail $dir]]
    file mkdir $d
    foreach f {rows.place klayout.lyrdb klayout.txt magic.txt} { file copy [file join $dir $f] [file join $d $f] }
    return $d
  }
  # plant one item into a copy's KLayout report: RULE in CELL (the top if
  # ""), box in um; the report's count follows
  proc plant {d rule cell x1 y1 x2 y2} {
    set f [file join $d klayout.lyrdb]
    set x [::icary::readfile $f]
    set top [::icary::abut::top $d]
    if {$cell eq ""} { set cell $top }
    set item "  <item>\n   <tags/>\n   <category>'$rule'</category>\n   <cell>$cell</cell>\n   <visited>false</visited>\n   <multiplicity>1</multiplicity>\n   <comment/>\n   <image/>\n   <values>\n    <value>box: ($x1,$y1;$x2,$y2)</value>\n   </values>\n  </item>\n"
    if {$cell ne $top} {
      set c "  <cell>\n   <name>$cell</name>\n   <variant/>\n   <layout-name>$cell</layout-name>\n   <references>\n   </references>\n  </cell>\n"
      set x [string map [list " </cells>" "$c </cells>"] $x]
    }
    if {[string first " <items>\n </items>" $x] >= 0} {
      set x [string map [list " <items>\n </items>" " <items>\n$item </items>"] $x]
    } elseif {[string first "<items/>" $x] >= 0} {
      set x [string map [list "<items/>" "<items>\n$item </items>"] $x]
    } else {
      set x [string map [list " </items>" "$item </items>"] $x]
    }
    ::icary::writefile $f $x
    set k [::icary::readfile [file join $d klayout.txt]]
    regexp {^total (\d+)} $k -> tot
    ::icary::writefile [file join $d klayout.txt] "total [expr {$tot + 1}]\n[regsub {^total \d+\n} $k {}]1\t$rule\n"
  }
  # the place file of a run folder
  proc pl {d} { ::icary::abut::place $d }
}

# ---- the report
test abutment-1.1 {the committed reports/abutment.txt is what the check writes from this build} -body {
  ::icary::abut::report $::ab::profiles [file join $::ab::tmp report.txt] {*}$::ab::dirs
  string equal [::icary::readfile [file join $::ab::tmp report.txt]] [::icary::readfile [file join $::t::root reports abutment.txt]]
} -result 1

test abutment-1.2 {every cell of cells/cells.tcl: both sides, N and MX, drawn and mirrored; every kit edge of the LEF; 0 markers; clean} -body {
  set rows [::ab::table [::icary::readfile [file join $::t::root reports abutment.txt]]]
  set lef [::icary::abut::lefcells]
  set want {}
  set bad {}
  foreach c [::icary::abut::ourcells] {
    foreach s {left right} { foreach r {N MX} { foreach o {drawn mirrored} {
      set k [list [::icary::abut::short $c] $s $r $o]
      lappend want $k
      if {![dict exists $rows $k]} { lappend bad "$k missing"; continue }
      lassign [dict get $rows $k] e pr kl mg v
      if {$e ne "[expr {2 * [dict size $lef]}]/[expr {2 * [dict size $lef]}]" || $kl ne "0" || $mg ne "0" || $v ne "clean"} { lappend bad "$k: [dict get $rows $k]" }
      if {![regexp {^(\d+)/(\d+)$} $pr -> a b] || $a != $b} { lappend bad "$k profiles $pr" }
    } } }
  }
  list [llength $want] [dict size $rows] [dict size $lef] $bad \
      [regexp -line "^summary: [llength [::icary::abut::ourcells]] cells, [llength $want] rows, [llength $want] clean$" [::icary::readfile [file join $::t::root reports abutment.txt]]]
} -result {176 176 390 {} 1}

test abutment-1.3 {the header names the profile's rules of both decks, the tap spacing and latch-up; nothing is left unchecked} -body {
  set t [::icary::readfile [file join $::t::root reports abutment.txt]]
  lmap re {{nsdm\.1 93/44-93/44 0\.38} {npc\.2 95/20-95/20 0\.27} {nwell\.2a 64/20-64/20 1\.27} {diff/tap\.9 65/20&93/44-64/20 0\.34}
           {li\.3 67/20-67/20 0\.17} {reach: .*93/44 0\.38/0\.38} {tapcell -distance 14} {LU\.2,\n#\s+LU\.3} {not of the edge}
           {\nnot checked: none\n} {\nkit none\n|\nkit (klayout|magic) }} { regexp -- $re $t }
} -result {1 1 1 1 1 1 1 1 1 1 1}

test abutment-1.4 {the kit list is the kit's: every LEF macro profiled from the kit GDS where it lies, its width its SIZE; no kit GDS in the repository} -body {
  set lef [::icary::abut::lefcells]
  set bad {}
  dict for {c w} $lef {
    if {![dict exists $::ab::p kit $c] || [dict get $::ab::p kit $c] ne [list $w kit]} { lappend bad $c }
    foreach s {L R} { if {![dict exists $::ab::p kitedge [list $c $s]]} { lappend bad $c:$s } }
  }
  list $bad [regexp -line "^# abutment survey: kit [::icary::abut::kitgds], 390 kit cells" [::icary::readfile $::ab::profiles]] \
      [llength [lsearch -all -glob [split [exec git -C $::t::root ls-files] \n] *sky130_fd_sc_hs*.gds]]
} -result {{} 1 0}

test abutment-1.5 {the rows are built as a placer would: our tap | kit | ours | kit | our tap over its MX row sharing VGND, the kit edge facing ours on both sides, ours drawn and mirrored} -body {
  set bad {}
  set seen {}
  foreach d $::ab::dirs {
    set pl [::ab::pl $d]
    set byisl {}
    foreach in [dict get $pl insts] { dict lappend byisl [lindex $in 0] $in }
    dict for {isl d2} [dict get $pl islands] {
      lassign $d2 ours m kit edge x0 y0 x1 y1
      dict set seen [list $ours $kit $edge $m] 1
      foreach {row yb} [list MX $y0 N [expr {$y0 + 3330}]] {
        set r [lsort -integer -index 5 [lsearch -all -inline -index 1 [dict get $byisl $isl] $row]]
        if {[lmap i $r { lindex $i 2 }] ne {tap kit ours kit tap} || [lsort -unique [lmap i $r { lindex $i 7 }]] ne $yb} { lappend bad "$isl $row" }
      }
    }
    foreach j [dict get $pl junctions] {
      lassign $j id isl row pos xj ocell m oe role kcell ke
      if {$role eq "ours" && $ke ne [lindex [dict get $pl islands $isl] 3]} { lappend bad "junction $id" }
    }
  }
  set unpaired 0
  dict for {k -} $seen { if {![dict exists $seen [lreplace $k 3 3 [expr {1 - [lindex $k 3]}]]]} { incr unpaired } }
  list $bad $unpaired [expr {[dict size $seen] == 2 * [llength [dict get $::ab::p islands]]}]
} -result {{} 0 1}

test abutment-1.6 {the reduction is computed at each run from the kit GDS and our current GDS: a changed cell or kit redoes the survey} -body {
  set out {}
  foreach f [list build/gds/sky130_icary_sc_hsr__bufkapwr_2.gds [::icary::abut::kitgds] scripts/abutment.rb] {
    set saved [array get ::env]
    foreach v {MAKEFLAGS MAKELEVEL MFLAGS} { catch {unset ::env($v)} }
    try { set r [exec make -C $::t::root -n -W $f build/abutment/profiles.txt 2>@1] } finally { array set ::env $saved }
    lappend out [regexp {scripts/abutment.tcl survey} $r]
  }
  set out
} -result {1 1 1}

# ---- the faults
test abutment-2.1 {fault (a): the copy whose nsdm band ends 0.005 um short fails beside nand4_1 (nsdm.1), the undamaged cell passes there} -body {
  set f [::icary::readfile [file join $::ab::ABR fault-nsdm.txt]]
  list [regexp -line {^damaged bufkapwr_2_dmg rows failing 8 of 8 \(nsdm\.1\)$} $f] \
       [regexp -line {^undamaged bufkapwr_2 rows failing 0 of 8$} $f] [regexp -line {^caught 1$} $f]
} -result {1 1 1}

test abutment-2.2 {fault (a) is a copy: the case says it is a deliberate test bug; the copy's nsdm ends 5 nm short of both edges, the cell's reaches them} -body {
  set case [::icary::readfile [file join $::t::root tests cases abutment nsdm_short.tcl]]
  set g [::icary::gds::read [file join $::ab::AB mut damaged.gds]]
  lassign [lindex [dict get [::icary::gds::flatten $g sky130_icary_sc_hsr__bufkapwr_2_dmg] 93/44] 0] a - b -
  set o [::icary::gds::read [file join $::t::B gds sky130_icary_sc_hsr__bufkapwr_2.gds]]
  set f [::icary::gds::flatten $o sky130_icary_sc_hsr__bufkapwr_2]
  lassign [lindex [dict get $f 93/44] 0] c - d -
  lassign [lindex [dict get $f 235/4] 0] l - r -
  list [string match "# DELIBERATE TEST BUG*" $case] [expr {$a - $l}] [expr {$r - $b}] [expr {$c - $l}] [expr {$r - $d}]
} -result {1 5 5 0 0}

test abutment-2.3 {fault (b): a copy of the kit list without nand4_1 leaves nand4_1 not checked and no row clean} -body {
  set f [::icary::readfile [file join $::ab::ABR fault-kitlist.txt]]
  list [regexp -line {^not checked 1 \(nand4_1\)$} $f] [regexp -line {^rows clean 0 of 176$} $f] [regexp -line {^caught 1$} $f] \
       [string match "# DELIBERATE TEST BUG*" [::icary::readfile [file join $::t::root tests cases abutment kitlist_missing.tcl]]]
} -result {1 1 1 1}

test abutment-2.4 {fault (b) again, another kit cell dropped from a fresh copy: named not checked, its rows never clean} -body {
  set case [file join $::ab::tmp drop.tcl]
  ::icary::writefile $case "set damage {kit cell missing from the abutment check's list}\nset drop sky130_fd_sc_hs__decap_4\n"
  set out [file join $::ab::tmp drop.txt]
  ::icary::abut::kitlist $::ab::profiles $case $out {*}$::ab::dirs
  set f [::icary::readfile $out]
  list [regexp -line {^not checked 1 \(decap_4\)$} $f] [regexp -line {^rows clean 0 of 176$} $f] [regexp -line {^caught 1$} $f]
} -result {1 1 1}

test abutment-2.5 {the damaged copies are in the table of faults, under the texts the inventory's probes match} -body {
  set t [::icary::readfile [file join $::t::root scripts mutants_report.tcl]]
  set inv [::icary::spec::load [file join $::t::root spec inventory.tcl] inventory]
  lmap k {fault.abutnsdm fault.abutlist} {
    set re [dict get $inv $k match]
    llength [lmap l [split $t \n] { expr {[regexp {^\s+"([^"]*)"\s+\$R/abutment/fault-} $l -> d] && [regexp -- $re $d] ? $d : [continue]} }]
  }
} -result {1 1}

# ---- a missing or garbled input fails, never passes
test abutment-3.1 {a run folder without its KLayout report, or with a truncated one, is an error} -body {
  set d [::ab::copydir [lindex $::ab::dirs 0]]
  file delete [file join $d klayout.lyrdb]
  set a [::ab::err { ::icary::abut::attribute $::ab::profiles $d }]
  set d [::ab::copydir [lindex $::ab::dirs 0]]
  set x [::icary::readfile [file join $d klayout.lyrdb]]
  ::icary::writefile [file join $d klayout.lyrdb] [string range $x 0 [expr {[string length $x] / 2}]]
  set b [::ab::err { ::icary::abut::attribute $::ab::profiles $d }]
  list [lindex $a 0] [string match "*no KLayout report*" [lindex $a 1]] [lindex $b 0] [string match "*not a complete KLayout report*" [lindex $b 1]]
} -result {1 1 1 1}

test abutment-3.2 {a KLayout report whose items disagree with its count, or a Magic report without its boxes, is an error} -body {
  set d [::ab::copydir [lindex $::ab::dirs 0]]
  ::icary::writefile [file join $d klayout.txt] "total 1\n1\tnsdm.1\n"
  set a [::ab::err { ::icary::abut::attribute $::ab::profiles $d }]
  set d [::ab::copydir [lindex $::ab::dirs 0]]
  set m [split [string trimright [::icary::readfile [file join $d magic.txt]] \n] \n]
  ::icary::writefile [file join $d magic.txt] [join [lrange $m 0 end-1] \n]\n
  set b [::ab::err { ::icary::abut::attribute $::ab::profiles $d }]
  set d [::ab::copydir [lindex $::ab::dirs 0]]
  file delete [file join $d magic.txt]
  set c [::ab::err { ::icary::abut::attribute $::ab::profiles $d }]
  list [lindex $a 0] [lindex $b 0] [string match "*says total*" [lindex $b 1]] [lindex $c 0] [string match "*no Magic report*" [lindex $c 1]]
} -result {1 1 1 1 1}

test abutment-3.3 {a garbled line of the profiles or of a marker file is an error naming it} -body {
  set f [file join $::ab::tmp profiles.txt]
  ::icary::writefile $f [string map {"kitedge sky130_fd_sc_hs__nand4_1 L" "kitedge sky130_fd_sc_hs__nand4_1 Q"} [::icary::readfile $::ab::profiles]]
  set a [::ab::err { ::icary::abut::readprofiles $f }]
  set d [file join $::ab::tmp junctions]
  file mkdir $d
  ::icary::writefile [file join $d junctions.txt] "[::icary::readfile [file join [lindex $::ab::dirs 0] junctions.txt]]hit x\n"
  set b [::ab::err { ::icary::abut::readjunctions [file join $d junctions.txt] }]
  list [lindex $a 0] [string match "*line * is not understood*nand4_1 Q*" [lindex $a 1]] [lindex $b 0] [string match "*is not understood: \"hit x\"" [lindex $b 1]]
} -result {1 1 1 1}

# ---- the reduction, proven
test abutment-4.1 {proof (a): kit edges of one class (whole, or in one group on its rules) and our two damaged cells of one class give the same verdicts, markers included} -body {
  set f [::icary::readfile [file join $::ab::ABR proof-sample.txt]]
  regexp -line {^comparisons (\d+), differing (\d+), with markers (\d+)$} $f -> n d m
  set kinds [lsort -unique [regexp -all -inline -line {^(?:whole|group|twin)} $f]]
  list [expr {$n >= 10}] $d [expr {$m > 0}] $kinds [regexp -line {^verdict pass$} $f] \
      [llength [regexp -all -line {equal 8/8} $f]] $n
} -match glob -result {1 0 1 {group twin whole} 1 * *}

test abutment-4.2 {proof (a)'s sample is what the profiles say: whole mates share the whole profile, group mates the group class only; each twin is compared on the groups where it shares the cell's classes} -body {
  set bad {}
  foreach l [split [::icary::readfile [file join $::ab::AB mut sample.txt]] \n] {
    if {![regexp {^sample (\S+) (\S+) ([LR]) (\S+) ([LR]) (\S+)$} $l -> k a as e es g]} continue
    lassign [dict get $::ab::p kitedge [list $a $as]] aw ac
    lassign [dict get $::ab::p kitedge [list $e $es]] ew ec
    switch $k {
      anchor { if {$aw ne $ew} { lappend bad $l } }
      whole  { if {$aw ne $ew || "$a $as" eq "$e $es"} { lappend bad $l } }
      group  { if {$aw eq $ew || [dict get $ac $g] != [dict get $ec $g]} { lappend bad $l } }
    }
  }
  # each twin's groups are those where both its edges share the cell's classes
  set c [::icary::abut::readcase [file join $::t::root tests cases abutment nsdm_short.tcl] {cell twins}]
  set cell [dict get $c cell]
  set tw {}
  foreach l [split [::icary::readfile [file join $::ab::AB mut sample.txt]] \n] {
    if {[regexp {^twin (\S+)_dmg (\S+)$} $l -> x gs]} { dict set tw $x $gs }
  }
  foreach x [dict get $c twins] {
    set gs {}
    foreach g [dict get $::ab::p groups] {
      if {[dict get [lindex [dict get $::ab::p ouredge [list $cell L]] 1] $g] == [dict get [lindex [dict get $::ab::p ouredge [list $x L]] 1] $g]
          && [dict get [lindex [dict get $::ab::p ouredge [list $cell R]] 1] $g] == [dict get [lindex [dict get $::ab::p ouredge [list $x R]] 1] $g]} { lappend gs $g }
    }
    if {[llength $gs] == [llength [dict get $::ab::p groups]]} { set gs all }
    if {![dict exists $tw $x] || [dict get $tw $x] ne [join $gs ,]} { lappend bad "twin $x" }
  }
  list $bad [dict get $tw sky130_icary_sc_hsr__bufkapwr_4] [expr {"K.impl" in [split [dict get $tw sky130_icary_sc_hsr__srdfxtp_1] ,]}]
} -result {{} all 1}

test abutment-4.3 {proof (b): one shape more at nand4_1's left edge gives that edge a class and an island of its own; the same shape far inside changes no class} -body {
  set f [::icary::readfile [file join $::ab::ABR proof-oneshape.txt]]
  list [regexp -line {^edge nand4_1_near:L .* own class in \S+, members 1, expected new$} $f] \
       [regexp -all -line {same class, expected same$} $f] \
       [regexp -line {^islands of nand4_1_near: .*L beside } $f] [regexp -line {^verdict pass$} $f]
} -result {1 3 1 1}

# ---- a marker inside a kit cell is the kit's
test abutment-5.1 {a marker planted wholly inside a kit cell (in the rows, or in the kit cell's own context) is the kit's: listed apart, no row fails; planted at a junction it fails the rows it stands for} -body {
  set src [lindex $::ab::dirs 0]
  set pl [::ab::pl $src]
  # the widest kit cell of the N rows, and a junction of our cell
  set best ""
  foreach in [dict get $pl insts] {
    lassign $in isl row role cell - x0 x1 y0 y1
    if {$role eq "kit" && $row eq "N" && ($best eq "" || $x1 - $x0 > [lindex $best 6] - [lindex $best 5])} { set best $in }
  }
  lassign $best isl row role kcell - x0 x1 y0 y1
  set cx [expr {($x0 + $x1) / 2000.0}]; set cy [expr {($y0 + $y1) / 2000.0}]
  set d [::ab::copydir $src]
  ::ab::plant $d lvtn.2 "" [expr {$cx - 0.05}] [expr {$cy - 0.05}] [expr {$cx + 0.05}] [expr {$cy + 0.05}]
  ::ab::plant $d lvtn.2 $kcell [expr {($x1 - $x0) / 2000.0 - 0.05}] 1.6 [expr {($x1 - $x0) / 2000.0 + 0.05}] 1.7
  ::icary::abut::attribute $::ab::profiles $d
  set j [::icary::abut::readjunctions [file join $d junctions.txt]]
  set ev [::icary::abut::evaluate $::ab::p [concat [lrange $::ab::dirs 1 end] [list $d]]]
  set clean1 0
  dict for {k v} [dict get $ev rows] { if {[dict get $v verdict] eq "clean"} { incr clean1 } }
  # the same marker at a junction of that island
  set jn [lsearch -inline -index 8 [lsearch -all -inline -index 1 [dict get $pl junctions] $isl] ours]
  lassign $jn - - jrow - xj ocell
  set ry [expr {$jrow eq "N" ? $cy : $cy - 3.33}]
  set d2 [::ab::copydir $src]
  ::ab::plant $d2 lvtn.2 "" [expr {$xj / 1000.0 - 0.05}] [expr {$ry - 0.05}] [expr {$xj / 1000.0 + 0.05}] [expr {$ry + 0.05}]
  ::icary::abut::attribute $::ab::profiles $d2
  set ev2 [::icary::abut::evaluate $::ab::p [concat [lrange $::ab::dirs 1 end] [list $d2]]]
  set failed {}
  dict for {k v} [dict get $ev2 rows] { if {[dict get $v verdict] eq "errors" && [dict exists [dict get $v klayout] lvtn.2]} { lappend failed [lindex $k 0] } }
  list [dict get [dict get $j kit] [list klayout $kcell lvtn.2]] [dict size [dict get $j hits]] [dict size [dict get $j other]] [dict size [dict get $j stray]] \
      $clean1 [expr {$ocell in $failed}] [expr {[llength $failed] > 0 && [llength $failed] < 176}]
} -result {2 0 0 0 176 1 1}

# ---- the unmet list
test abutment-6.1 {the cell probe of the unmet list: built with this report; not built, naming the abutment, when a row of the cell is not clean; a missing report or a garbled line is an error} -body {
  set real [file join $::t::root reports abutment.txt]
  set ::icary::unmet::o [dict create -root $::t::root]
  set ok [lmap c [::icary::abut::ourcells] { ::icary::unmet::abutclean $c }]
  set tmproot [file join $::ab::tmp root]
  file mkdir [file join $tmproot reports]
  set ::icary::unmet::o [dict create -root $tmproot]
  set t [::icary::readfile $real]
  ::icary::writefile [file join $tmproot reports abutment.txt] [regsub -line {^(bufkapwr_4 +left +N +drawn +\S+ +\S+ +)0( +0 +)clean$} $t {\1nsdm.1:3\2errors}]
  set one [list [::icary::unmet::abutclean sky130_icary_sc_hsr__bufkapwr_4] [::icary::unmet::abutclean sky130_icary_sc_hsr__bufkapwr_2]]
  ::icary::writefile [file join $tmproot reports abutment.txt] [regsub -line {^(bufkapwr_8 +right +MX +mirrored) .*$} $t {\1 garbled}]
  set g [::ab::err { ::icary::unmet::abutclean sky130_icary_sc_hsr__bufkapwr_2 }]
  file delete [file join $tmproot reports abutment.txt]
  set m [::ab::err { ::icary::unmet::abutclean sky130_icary_sc_hsr__bufkapwr_2 }]
  set src [::icary::readfile [file join $::t::root tcl icary unmet.tcl]]
  list [lsort -unique $ok] $one [lindex $g 0] [string match "*line * is not understood*garbled*" [lindex $g 1]] \
      [lindex $m 0] [string match "*reports/abutment.txt: missing*" [lindex $m 1]] \
      [regexp {abutclean \$c\]\} \{ lappend miss "abutment beside kit cells" \}} $src]
} -cleanup { catch {unset ::icary::unmet::o} } -result {1 {0 1} 1 1 1 1 1}

::t::finish
