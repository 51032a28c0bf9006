# scripts/lefcheck.tcl -- check the library LEF.
#   openroad -no_init -no_splash -exit scripts/lefcheck.tcl
#       ICARY_LEF     the LEF to check (lef/sky130_icary_sc_hsr.lef or a damaged copy)
#       ICARY_GDSDIR  the cells' GDS (build/gds/<cell>.gds)
#       ICARY_OUT     the report to write
#     OpenROAD reads the kit's hs tech LEF and ours; for every cell of
#     cells/cells.tcl the master must exist with SITE unit, height 3.33, a width
#     that is a whole number of 0.48 sites, ORIGIN 0 0, SYMMETRY X Y, the class
#     of its definition (logic/switch CORE, tap CORE_WELLTAP, tie CORE_TIEHIGH/
#     CORE_TIELOW), and exactly the pins of its definition.tcl (`pins` and
#     `power`) with their direction and use (power roles: *_power and nwell
#     POWER, primary_ground and pwell GROUND; power pins INOUT).  No other
#     macro may be in the file.  Then, in Tcl, every pin rectangle of the LEF
#     text must lie on real geometry of its net in the cell's GDS: wholly
#     covered by the connected shapes, on the pin's layer, that carry the pin's
#     label (LEF nwell/pwell pins: the hs tech LEF has no such layers, so
#     OpenROAD keeps them without shapes; they are checked here from the text).
#     The LEF text is cross-checked against OpenROAD's shapes on routing layers
#     (pins and OBS).  Every drawn li1/met1/met2/met3 shape of the GDS must be
#     covered by the LEF (pin or OBS rectangles of its layer): internal
#     routing, e.g. a flip-flop's met2, is an obstruction to the router.
#     Report: "key value" lines (macros pins rects obs gds_shapes errors) then one line per
#     error and per cell.  Exit 0 when the check ran, 1 on a script error.
#   tclsh scripts/lefcheck.tcl damage SPEC IN OUT
#     Write a damaged copy of LEF IN to OUT as tests/cases/mutants-views/lef_*.tcl
#     SPEC says: `set damage {cell C pin P shift {dx dy}}` (um; every RECT of
#     the pin), `set damage {cell C pin P direction D}`, `set damage {cell C
#     pin OBS dropobs LAYER}` (the OBS rectangles on LAYER removed) or
#     `set damage {cell C pin P addpin {LAYER x1 y1 x2 y2}}` (a new INOUT
#     signal pin P, e.g. an internal node's label, inserted before the OBS)
#     or `set damage {cell C pin OBS addobs {LAYER x1 y1 x2 y2}}` (a rectangle
#     added at the top of the OBS).
if {[catch {
  lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
  package require icary
  set root $::icary::root

  namespace eval ::icary::lefcheck {}
  # Connectivity of a cell's GDS: conductors li1 - mcon - met1 - via - met2 -
  # via2 - met3 (a cut joins the conductors below and above that it
  # overlaps), and nwell and the pwell pin shape each on their own.
  # Returns {nodes comp}: nodes a list of {layer/dt rect}, comp a list of the
  # component id of each node.
  variable ::icary::lefcheck::STACK {67/20 67/44 68/20 68/44 69/20 69/44 70/20}
  proc ::icary::lefcheck::touch {r q strict} {
    lassign $r a b c e; lassign $q p u v w
    set ox [expr {min($c, $v) - max($a, $p)}]
    set oy [expr {min($e, $w) - max($b, $u)}]
    if {$strict} { return [expr {$ox > 0 && $oy > 0}] }
    return [expr {$ox >= 0 && $oy >= 0 && ($ox > 0 || $oy > 0)}]
  }
  # union-find root of node I in the caller's `parent` list
  proc ::icary::lefcheck::find {i} {
    upvar parent parent
    while {[lindex $parent $i] != $i} { set i [lindex $parent $i] }
    return $i
  }
  proc ::icary::lefcheck::connect {shapes} {
    variable STACK
    set nodes {}
    foreach key [concat $STACK {64/20 122/16}] {
      if {![dict exists $shapes $key]} continue
      foreach r [dict get $shapes $key] { lappend nodes [list $key $r] }
    }
    set n [llength $nodes]
    set parent {}
    for {set i 0} {$i < $n} {incr i} { lappend parent $i }
    for {set i 0} {$i < $n} {incr i} {
      lassign [lindex $nodes $i] ki ri
      set li [lsearch -exact $STACK $ki]
      for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
        lassign [lindex $nodes $j] kj rj
        set lj [lsearch -exact $STACK $kj]
        if {$ki eq $kj} {
          set ok [touch $ri $rj 0]
        } elseif {$li >= 0 && $lj >= 0 && abs($li - $lj) == 1} {
          # one of the two is a cut (odd index): overlap with area
          set ok [touch $ri $rj 1]
        } else { set ok 0 }
        if {$ok} {
          set a [find $i]; set b [find $j]
          if {$a != $b} { lset parent $a $b }
        }
      }
    }
    set comp {}
    for {set i 0} {$i < $n} {incr i} { lappend comp [find $i] }
    return [list $nodes $comp]
  }
  # the rectangles on layer DL of the net(s) holding a label TEXT: a label on
  # layer/dt L picks the node of drawing layer DRAW(L) under its point
  proc ::icary::lefcheck::netshapes {conn labels labelmap dl text} {
    lassign $conn nodes comp
    set ids {}
    foreach lab $labels {
      lassign $lab l d x y str
      if {$str ne $text || ![dict exists $labelmap $l/$d]} continue
      set draw [dict get $labelmap $l/$d]
      foreach nd $nodes c $comp {
        lassign $nd k r
        lassign $r a b cc e
        if {$k eq $draw && $x >= $a && $x <= $cc && $y >= $b && $y <= $e} { dict set ids $c 1 }
      }
    }
    set out {}
    foreach nd $nodes c $comp {
      if {[lindex $nd 0] eq $dl && [dict exists $ids $c]} { lappend out [lindex $nd 1] }
    }
    return $out
  }
  # area (nm2) of rectangle R not covered by the union of RECTS
  proc ::icary::lefcheck::uncovered {r rects} {
    lassign $r x1 y1 x2 y2
    set xs [list $x1 $x2]; set ys [list $y1 $y2]
    foreach q $rects {
      lassign $q a b c d
      foreach v [list $a $c] { if {$v > $x1 && $v < $x2} { lappend xs $v } }
      foreach v [list $b $d] { if {$v > $y1 && $v < $y2} { lappend ys $v } }
    }
    set xs [lsort -integer -unique $xs]; set ys [lsort -integer -unique $ys]
    set area 0
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
      set xa [lindex $xs $i]; set xb [lindex $xs $i+1]
      for {set j 0} {$j < [llength $ys] - 1} {incr j} {
        set ya [lindex $ys $j]; set yb [lindex $ys $j+1]
        set cov 0
        foreach q $rects {
          lassign $q a b c d
          if {$a <= $xa && $c >= $xb && $b <= $ya && $d >= $yb} { set cov 1; break }
        }
        if {!$cov} { incr area [expr {($xb - $xa) * ($yb - $ya)}] }
      }
    }
    return $area
  }

  # LEF layer -> {drawing layer/dt, label layer/dt} in the GDS Magic writes
  # (pwell has no drawing layer in sky130: Magic writes its pin shape 122/16)
  set GDSLAYER {
    li1   {67/20 67/5}
    met1  {68/20 68/5}
    met2  {69/20 69/5}
    met3  {70/20 70/5}
    nwell {64/20 64/5}
    pwell {122/16 64/59}
  }
  # label layer/dt -> the drawing layer/dt it names
  set LABELMAP {}
  dict for {k v} $GDSLAYER { dict set LABELMAP [lindex $v 1] [lindex $v 0] }

  # parse a LEF text: dict macro -> dict pin -> {{layer x1 y1 x2 y2} ...} (nm)
  # plus macro -> direction dict (from the text, used by `damage`)
  # (the OBS rectangles go to ::obs: macro -> {{layer x1 y1 x2 y2} ...})
  proc parselef {text} {
    set ::obs {}
    set out {}
    set macro ""; set pin ""; set layer ""; set inobs 0
    foreach line [split $text \n] {
      set w [regexp -all -inline {\S+} $line]
      switch -- [lindex $w 0] {
        MACRO { set macro [lindex $w 1]; dict set out $macro {} }
        PIN { set pin [lindex $w 1]; dict set out $macro $pin {} }
        OBS { set inobs 1 }
        LAYER { set layer [lindex $w 1] }
        RECT {
          if {$inobs} {
            lassign [lrange $w 1 4] a b c d
            dict lappend ::obs $macro [list $layer [::icary::nm $a] [::icary::nm $b] [::icary::nm $c] [::icary::nm $d]]
            continue
          }
          if {$pin eq ""} continue
          lassign [lrange $w 1 4] a b c d
          set rs [dict get $out $macro $pin]
          lappend rs [list $layer [::icary::nm $a] [::icary::nm $b] [::icary::nm $c] [::icary::nm $d]]
          dict set out $macro $pin $rs
        }
        END {
          set what [lindex $w 1]
          if {$what eq $pin && $pin ne ""} { set pin "" }
          if {$what eq $macro && $macro ne ""} { set macro ""; set inobs 0 }
          if {$what eq "" && $inobs} { set inobs 0 }
        }
      }
    }
    return $out
  }

  if {[lindex $argv 0] eq "damage"} {
    lassign $argv - spec in out
    source $spec
    set cell [dict get $damage cell]
    set pin [dict get $damage pin]
    set lines [split [::icary::readfile $in] \n]
    set state 0; set n 0
    set res {}
    foreach line $lines {
      if {[regexp "^MACRO $cell\$" $line]} { set state 1 }
      if {$state == 1 && [dict exists $damage addpin] && $line eq "  OBS"} {
        lassign [dict get $damage addpin] l a b c d
        lappend res "  PIN $pin" "    DIRECTION INOUT ;" "    USE SIGNAL ;" "    PORT" "      LAYER $l ;" \
          [format "        RECT %.3f %.3f %.3f %.3f ;" $a $b $c $d] "    END" "  END $pin"
        incr n
        set state 3
      }
      if {$state == 1 && [dict exists $damage addobs] && $line eq "  OBS"} {
        lassign [dict get $damage addobs] l a b c d
        lappend res $line "      LAYER $l ;" [format "        RECT %.3f %.3f %.3f %.3f ;" $a $b $c $d]
        incr n
        set state 3
        continue
      }
      if {$state == 1 && [dict exists $damage dropobs] && $line eq "  OBS"} { set state 4; set ol "" }
      if {$state == 4} {
        if {[regexp {^\s+LAYER (\S+) ;} $line -> ol]} {}
        if {$ol eq [dict get $damage dropobs] && [regexp {^\s+RECT } $line]} { incr n; continue }
        if {$line eq "  END"} { set state 3 }
      }
      if {$state == 1 && [regexp "^  PIN $pin\$" $line]} { set state 2 }
      if {$state == 2 && [regexp "^  END $pin\$" $line]} { set state 3 }
      if {$state == 2} {
        if {[dict exists $damage shift] && [regexp {^(\s+RECT )(\S+) (\S+) (\S+) (\S+)( ;.*)$} $line -> pre a b c d post]} {
          lassign [dict get $damage shift] dx dy
          set line $pre[format "%.3f %.3f %.3f %.3f" [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c + $dx}] [expr {$d + $dy}]]$post
          incr n
        }
        if {[dict exists $damage direction] && [regexp {^(\s+DIRECTION )\S+( ;)$} $line -> pre post]} {
          set line $pre[dict get $damage direction]$post
          incr n
        }
      }
      lappend res $line
    }
    if {!$n} { error "lefcheck.tcl: $spec: nothing to damage in $cell pin $pin of $in" }
    ::icary::writefile $out [join $res \n]
    exit 0
  }

  foreach v {ICARY_LEF ICARY_GDSDIR ICARY_OUT} {
    if {![info exists ::env($v)] || $::env($v) eq ""} { error "lefcheck.tcl: $v is not set" }
  }
  if {[info commands read_lef] eq ""} { error "lefcheck.tcl: run me under openroad (or: tclsh lefcheck.tcl damage ...)" }
  set lef $::env(ICARY_LEF)
  source [file join $root cells cells.tcl]
  read_lef $::env(FLOW_HOME)/platforms/sky130hs/lef/sky130_fd_sc_hs.tlef
  read_lef $lef
  set db [ord::get_db]
  set tech [$db getTech]
  set dbu [$tech getDbUnitsPerMicron]
  proc um2db {v} { return [expr {round($v * $::dbu)}] }
  set text [parselef [::icary::readfile $lef]]
  set errors {}
  set lines {}
  set npins 0; set nrects 0; set nobs 0; set nshapes 0
  proc err {msg} { lappend ::errors $msg }

  set mine [lmap {n f m p} $::icary::cells {set n}]
  foreach lib [$db getLibs] {
    foreach m [$lib getMasters] {
      set n [$m getName]
      if {[string match sky130_fd_sc_* $n]} continue
      if {$n ni $mine} { err "$n: macro in $lef but not in cells/cells.tcl" }
    }
  }
  foreach {cell func mode params} $::icary::cells {
    namespace eval ::lcdef [list source [file join $root cells $func definition.tcl]]
    set def $::lcdef::definition
    namespace delete ::lcdef
    set m [$db findMaster $cell]
    if {$m eq "" || $m eq "NULL"} { err "$cell: no macro"; continue }
    set site [$m getSite]
    set sname [expr {$site eq "NULL" || $site eq "" ? "none" : [$site getName]}]
    if {$sname ne "unit"} { err "$cell: SITE $sname, want unit" }
    set w [$m getWidth]; set h [$m getHeight]
    if {$h != [um2db 3.33]} { err "$cell: height [expr {$h / double($dbu)}], want 3.33" }
    if {$w <= 0 || $w % [um2db 0.48]} { err "$cell: width [expr {$w / double($dbu)}] is not a multiple of 0.48" }
    lassign [$m getOrigin] ox oy
    if {$ox != 0 || $oy != 0} { err "$cell: ORIGIN $ox $oy, want 0 0" }
    if {![$m getSymmetryX] || ![$m getSymmetryY]} { err "$cell: SYMMETRY is not X Y" }
    set class [dict get $def class]
    set pins [dict get $def pins]
    switch -- $class {
      logic - switch - seq { set want CORE }
      tap { set want CORE_WELLTAP }
      tie {
        set fns [lmap {p a} $pins {expr {[dict exists $a function] ? [dict get $a function] : ""}}]
        set want [expr {$fns eq {1} ? "CORE_TIEHIGH" : $fns eq {0} ? "CORE_TIELOW" : "?"}]
      }
      default { set want "?" }
    }
    if {[$m getType] ne $want} { err "$cell: CLASS [$m getType], want $want (class $class)" }
    # expected pins: name -> {IOTYPE SIGTYPE}
    set exp {}
    foreach {p a} $pins { dict set exp $p [list [string toupper [dict get $a direction]] SIGNAL] }
    foreach {p role} [dict get $def power] {
      switch -- $role {
        primary_power - backup_power - internal_power - nwell { set u POWER }
        primary_ground - pwell { set u GROUND }
        default { set u "?$role" }
      }
      dict set exp $p [list INOUT $u]
    }
    set got {}
    foreach t [$m getMTerms] {
      set p [$t getName]
      dict set got $p [list [$t getIoType] [$t getSigType]]
      # OpenROAD's shapes (routing layers) against the text parse
      set orr {}
      foreach mp [$t getMPins] {
        foreach b [$mp getGeometry] {
          set l [$b getTechLayer]
          if {$l eq "NULL" || $l eq ""} continue
          lappend orr [list [$l getName] [$b xMin] [$b yMin] [$b xMax] [$b yMax]]
        }
      }
      set txt {}
      if {[dict exists $text $cell $p]} {
        foreach r [dict get $text $cell $p] {
          if {[lindex $r 0] ni {nwell pwell}} {
            lassign $r l a b c d
            lappend txt [list $l [um2db [expr {$a / 1000.0}]] [um2db [expr {$b / 1000.0}]] [um2db [expr {$c / 1000.0}]] [um2db [expr {$d / 1000.0}]]]
          }
        }
      }
      if {[lsort $orr] ne [lsort $txt]} { err "$cell $p: LEF text shapes {$txt} differ from OpenROAD's {$orr}" }
    }
    dict for {p dt} $exp {
      if {![dict exists $got $p]} { err "$cell $p: pin of the definition is missing"; continue }
      if {[dict get $got $p] ne $dt} { err "$cell $p: [dict get $got $p], want $dt" }
    }
    dict for {p dt} $got {
      if {![dict exists $exp $p]} { err "$cell $p: pin ([join $dt /]) is not in cells/$func/definition.tcl (an internal node's label made a port?)" }
    }
    # OBS: OpenROAD's obstructions (routing layers) against the text
    set orr {}
    foreach b [$m getObstructions] {
      set l [$b getTechLayer]
      if {$l eq "NULL" || $l eq ""} continue
      lappend orr [list [$l getName] [$b xMin] [$b yMin] [$b xMax] [$b yMax]]
    }
    set txt {}
    foreach r [expr {[dict exists $::obs $cell] ? [dict get $::obs $cell] : {}}] {
      lassign $r l a b c d
      if {[$tech findLayer $l] eq "NULL"} { err "$cell OBS: layer $l is not in the tech LEF (OpenROAD drops the OBS block)"; continue }
      lappend txt [list $l [um2db [expr {$a / 1000.0}]] [um2db [expr {$b / 1000.0}]] [um2db [expr {$c / 1000.0}]] [um2db [expr {$d / 1000.0}]]]
    }
    incr nobs [llength $txt]
    if {[lsort $orr] ne [lsort $txt]} { err "$cell OBS: LEF text shapes ([llength $txt]) differ from OpenROAD's ([llength $orr])" }
    # pin rectangles on the GDS geometry of their net
    set gf [file join $::env(ICARY_GDSDIR) $cell.gds]
    set g [::icary::gds::read $gf]
    set shapes [::icary::gds::flatten $g $cell]
    set labels [::icary::gds::labels $g $cell]
    set conn [::icary::lefcheck::connect $shapes]
    dict for {p rects} [expr {[dict exists $text $cell] ? [dict get $text $cell] : {}}] {
      incr npins
      if {![llength $rects]} { err "$cell $p: no pin rectangle" }
      foreach r $rects {
        incr nrects
        lassign $r layer x1 y1 x2 y2
        if {![dict exists $GDSLAYER $layer]} { err "$cell $p: pin on layer $layer (no GDS layer known)"; continue }
        lassign [dict get $GDSLAYER $layer] dl ll
        set net [::icary::lefcheck::netshapes $conn $labels $LABELMAP $dl $p]
        if {![llength $net]} { err "$cell $p: no shape on $dl is on the net of a label $p"; continue }
        set un [::icary::lefcheck::uncovered [list $x1 $y1 $x2 $y2] $net]
        if {$un > 0} {
          err "$cell $p: $layer RECT [::icary::um $x1] [::icary::um $y1] [::icary::um $x2] [::icary::um $y2]: [format %.4f [expr {$un / 1e6}]] um2 off the $p shapes on $dl"
        }
      }
    }
    # every drawn routing-layer shape of the GDS is under a LEF rectangle
    # (pin or OBS) of its layer
    set leff {}
    foreach {p rs} [expr {[dict exists $text $cell] ? [dict get $text $cell] : {}}] { lappend leff {*}$rs }
    lappend leff {*}[expr {[dict exists $::obs $cell] ? [dict get $::obs $cell] : {}}]
    foreach l {li1 met1 met2 met3} {
      set dl [lindex [dict get $GDSLAYER $l] 0]
      if {![dict exists $shapes $dl]} continue
      set on [lmap r $leff {expr {[lindex $r 0] eq $l ? [lrange $r 1 4] : [continue]}}]
      foreach r [dict get $shapes $dl] {
        incr nshapes
        lassign $r x1 y1 x2 y2
        set near [lmap q $on {expr {[::icary::lefcheck::touch $r $q 1] ? $q : [continue]}}]
        set un [::icary::lefcheck::uncovered $r $near]
        if {$un > 0} {
          err "$cell OBS: $dl shape [::icary::um $x1] [::icary::um $y1] [::icary::um $x2] [::icary::um $y2]: [format %.4f [expr {$un / 1e6}]] um2 not under a $l pin or OBS rectangle"
        }
      }
    }
    lappend lines [format "%-36s %s w %s site %s pins %s" $cell [$m getType] [::icary::um [expr {$w * 1000 / $dbu}]] $sname \
      [join [lmap {p dt} $got {string cat $p : [join $dt /]}] " "]]
  }
  set rpt "macros [llength $mine]\npins $npins\nrects $nrects\nobs $nobs\ngds_shapes $nshapes\nerrors [llength $errors]\n"
  foreach e $errors { append rpt "ERROR $e\n" }
  append rpt [join $lines \n] \n
  ::icary::writefile $::env(ICARY_OUT) $rpt
} msg]} {
  puts stderr "ERROR lefcheck.tcl: $msg\n$::errorInfo"
  exit 1
}
