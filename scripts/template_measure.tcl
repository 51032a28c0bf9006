# template_measure.tcl -- re-measure every "kit:" value of tech/template.tcl
# from the sky130hs platform views, where they lie, and compare.
#
# Run:   tclsh scripts/template_measure.tcl OUT.txt
#        (needs FLOW_HOME; reads $FLOW_HOME/platforms/sky130hs/{lef,gds,make_tracks.tcl})
# Writes an aligned table (key, template, measured, source, ok/DIFF) to OUT.txt
# atomically and prints it; exits 1 if any kit: value differs from the
# measurement or has no measurement.
#
# Procs (also used by tests/template.test; sourcing this file runs nothing):
#   ::icary::tmeasure::kitpaths              dict tlef lef gds tracks
#   ::icary::tmeasure::site     tlef         dict row_height site_width
#   ::icary::tmeasure::tracks   tracksfile   dict met1_pitch ... met2_offset
#   ::icary::tmeasure::rails    lef          dict rail_m1_half rail_li_half
#   ::icary::tmeasure::wells    gds ?cells?  dict nwell_bottom nwell_top nwell_xext implant_edge
#                                            nsdm_bottom psdm_top
#   ::icary::tmeasure::all                   all of the above merged
#   ::icary::tmeasure::compare  data meas    rows {key template measured source status}
#   ::icary::tmeasure::table    rows         text
# A measurement is {value_um source}; value_um is a number in microns, or a
# text saying why no single value could be measured (that compares as DIFF).

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require icary

namespace eval ::icary::tmeasure {
  variable tapcell sky130_fd_sc_hs__tapvpwrvgnd_1
  variable gdscells {inv_1 buf_2 nand2_1 dfxtp_1}
}

proc ::icary::tmeasure::kitpaths {} {
  if {![info exists ::env(FLOW_HOME)]} {
    ::icary::fail {TMEASURE NOKIT} "template_measure: FLOW_HOME is not set (the sky130hs platform lives in \$FLOW_HOME/platforms/sky130hs)"
  }
  set p [file join $::env(FLOW_HOME) platforms sky130hs]
  return [dict create \
    tlef   [file join $p lef sky130_fd_sc_hs.tlef] \
    lef    [file join $p lef sky130_fd_sc_hs_merged.lef] \
    gds    [file join $p gds sky130_fd_sc_hs.gds] \
    tracks [file join $p make_tracks.tcl]]
}

# one value agreed by all witnesses: list of {label nm}; result microns or text
proc ::icary::tmeasure::agree {what witnesses} {
  set vals [lsort -unique [lmap w $witnesses { lindex $w 1 }]]
  if {[llength $witnesses] == 0} { return "not found: $what" }
  if {[llength $vals] == 1} { return [::icary::um [lindex $vals 0]] }
  return "varies: [join [lmap w $witnesses { format %s=%s [lindex $w 0] [::icary::um [lindex $w 1]] }] {, }]"
}

# SITE unit SIZE w BY h from the tech LEF
proc ::icary::tmeasure::site {tlef} {
  set t [::icary::readfile $tlef]
  set src "[file tail $tlef] SITE unit SIZE"
  if {![regexp {\nSITE unit\s.*?SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;.*?END unit} $t -> w h]} {
    return [dict create row_height [list "not found: SITE unit" $src] site_width [list "not found: SITE unit" $src]]
  }
  return [dict create row_height [list [::icary::um [::icary::nm $h]] "$src BY"] \
                      site_width [list [::icary::um [::icary::nm $w]] $src]]
}

# make_tracks lines -> the track keys; pitch/offset keys that the template
# states once for x and y are measured on both and must agree
proc ::icary::tmeasure::tracks {file} {
  set tr {}
  foreach line [split [::icary::readfile $file] \n] {
    set line [string trim $line]
    if {[lindex $line 0] ne "make_tracks"} continue
    set opts {}
    foreach {k v} [lrange $line 2 end] { dict set opts [string trimleft $k -] [::icary::nm $v] }
    dict set tr [lindex $line 1] $opts
  }
  set src [file tail $file]
  set out {}
  foreach {key layer opts} {
    met1_pitch  met1 {x_pitch y_pitch}
    met1_offset met1 {x_offset y_offset}
    li1_xpitch  li1  {x_pitch}
    li1_xoffset li1  {x_offset}
    li1_ypitch  li1  {y_pitch}
    li1_yoffset li1  {y_offset}
    met2_pitch  met2 {x_pitch y_pitch}
    met2_offset met2 {x_offset y_offset}
  } {
    set w {}
    foreach o $opts {
      if {[dict exists $tr $layer $o]} { lappend w [list $o [dict get $tr $layer $o]] }
    }
    if {[llength $w] != [llength $opts]} {
      dict set out $key [list "not found: make_tracks $layer [join $opts { }]" $src]
    } else {
      dict set out $key [list [agree "$layer $opts" $w] "$src $layer -[join $opts { -}]"]
    }
  }
  return $out
}

# body of MACRO name in a LEF text
proc ::icary::tmeasure::macro {lef name} {
  set t [::icary::readfile $lef]
  set t "\n$t\n"
  set a [string first "\nMACRO $name\n" $t]
  set b [string first "\nEND $name\n" $t]
  if {$a < 0 || $b < $a} {
    ::icary::fail [list TMEASURE NOMACRO $name] "template_measure: MACRO $name not found in $lef"
  }
  return [string range $t $a $b]
}

# RECTs of a layer in a LEF fragment -> {{x1 y1 x2 y2} ...} nm
proc ::icary::tmeasure::rects {frag layer} {
  set out {}
  set on 0
  foreach line [split $frag \n] {
    set w [string trim $line]
    if {[lindex $w 0] eq "LAYER"} { set on [expr {[lindex $w 1] eq $layer}]; continue }
    if {[lindex $w 0] in {END PIN OBS PORT}} { if {[lindex $w 0] ne "OBS"} { set on 0 }; continue }
    if {$on && [lindex $w 0] eq "RECT"} {
      lappend out [lmap v [lrange $w 1 4] { ::icary::nm $v }]
    }
  }
  return $out
}

# rail half-widths of the kit tap: the met1 VGND/VPWR pin rects and the li1
# OBS rects spanning the whole cell width, each centred on y=0 or y=SIZE-h
proc ::icary::tmeasure::rails {lef} {
  variable tapcell
  set m [macro $lef $tapcell]
  regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $m -> w h
  set W [::icary::nm $w]
  set H [::icary::nm $h]
  set short [string map {sky130_fd_sc_hs__ ""} $tapcell]
  set wm {}
  foreach pin {VGND VPWR} {
    set a [string first "PIN $pin\n" $m]
    set b [string first "END $pin\n" $m]
    if {$a < 0 || $b < $a} continue
    foreach r [rects [string range $m $a $b] met1] {
      lassign $r x1 y1 x2 y2
      set yc [expr {$pin eq "VGND" ? 0 : $H}]
      if {$x1 == 0 && $x2 == $W && $y1 + $y2 == 2 * $yc} {
        lappend wm [list $pin [expr {($y2 - $y1) / 2}]]
      } else {
        lappend wm [list "${pin}(off-centre)" [expr {($y2 - $y1) / 2}]]
      }
    }
  }
  set wl {}
  set a [string first "\n  OBS" $m]
  foreach r [rects [string range $m $a end] li1] {
    lassign $r x1 y1 x2 y2
    if {$x1 != 0 || $x2 != $W} continue
    foreach {name yc} [list li_bottom 0 li_top $H] {
      if {$y1 + $y2 == 2 * $yc} { lappend wl [list $name [expr {($y2 - $y1) / 2}]] }
    }
  }
  if {[llength $wm] != 2} { set wm {} }
  if {[llength $wl] != 2} { set wl {} }
  return [dict create \
    rail_m1_half [list [agree "$short VGND+VPWR met1 pin rails" $wm] "merged.lef $short PIN VGND/VPWR met1 RECT"] \
    rail_li_half [list [agree "$short two full-width li1 OBS rails" $wl] "merged.lef $short OBS li1 full-width RECTs"]]
}

# nwell / implant values from the flattened GDS of several hs cells, all of
# which must agree.  gds is a dict from ::icary::gds::read.
proc ::icary::tmeasure::wells {gds {cells ""}} {
  variable gdscells
  if {$cells eq ""} { set cells $gdscells }
  foreach k {nwell_bottom nwell_top nwell_xext implant_edge nsdm_bottom psdm_top} { set w($k) {} }
  foreach c $cells {
    set f [::icary::gds::flatten $gds sky130_fd_sc_hs__$c]
    set get [list apply {{f k} { expr {[dict exists $f $k] ? [dict get $f $k] : {}} }} $f]
    set nw [{*}$get 64/20]
    set pb [{*}$get 236/0]
    set ns [{*}$get 93/44]
    set ps [{*}$get 94/20]
    if {[llength $nw] && [llength $pb] == 1} {
      lassign [lindex $pb 0] bx1 - bx2 -
      set xs1 [lmap r $nw { lindex $r 0 }]
      set ys1 [lmap r $nw { lindex $r 1 }]
      set xs2 [lmap r $nw { lindex $r 2 }]
      set ys2 [lmap r $nw { lindex $r 3 }]
      lappend w(nwell_bottom) [list $c [tcl::mathfunc::min {*}$ys1]]
      lappend w(nwell_top) [list $c [tcl::mathfunc::max {*}$ys2]]
      lappend w(nwell_xext) [list $c:left [expr {$bx1 - [tcl::mathfunc::min {*}$xs1]}]]
      lappend w(nwell_xext) [list $c:right [expr {[tcl::mathfunc::max {*}$xs2] - $bx2}]]
    }
    if {[llength $ns] && [llength $ps]} {
      lappend w(implant_edge) [list $c:nsdm_top [tcl::mathfunc::max {*}[lmap r $ns { lindex $r 3 }]]]
      lappend w(implant_edge) [list $c:psdm_bottom [tcl::mathfunc::min {*}[lmap r $ps { lindex $r 1 }]]]
      lappend w(nsdm_bottom) [list $c [tcl::mathfunc::min {*}[lmap r $ns { lindex $r 1 }]]]
      lappend w(psdm_top) [list $c [tcl::mathfunc::max {*}[lmap r $ps { lindex $r 3 }]]]
    }
  }
  set cl [join $cells ,]
  return [dict create \
    nwell_bottom [list [agree "64/20 in $cl" $w(nwell_bottom)] "hs.gds 64/20 min y ($cl)"] \
    nwell_top    [list [agree "64/20 in $cl" $w(nwell_top)] "hs.gds 64/20 max y ($cl)"] \
    nwell_xext   [list [agree "64/20 past 236/0 in $cl" $w(nwell_xext)] "hs.gds 64/20 x past prBoundary 236/0, both sides ($cl)"] \
    implant_edge [list [agree "93/44 top, 94/20 bottom in $cl" $w(implant_edge)] "hs.gds nsdm 93/44 max y = psdm 94/20 min y ($cl)"] \
    nsdm_bottom  [list [agree "93/44 in $cl" $w(nsdm_bottom)] "hs.gds nsdm 93/44 min y ($cl)"] \
    psdm_top     [list [agree "94/20 in $cl" $w(psdm_top)] "hs.gds psdm 94/20 max y ($cl)"]]
}

proc ::icary::tmeasure::all {} {
  set p [kitpaths]
  foreach k {tlef lef gds tracks} {
    if {![file isfile [dict get $p $k]]} {
      ::icary::fail [list TMEASURE NOKIT $k] "template_measure: kit file [dict get $p $k] is missing"
    }
  }
  return [dict merge [site [dict get $p tlef]] [tracks [dict get $p tracks]] \
    [rails [dict get $p lef]] [wells [::icary::gds::read [dict get $p gds]]]]
}

# rows for every kit: key of the template data (order of the data)
proc ::icary::tmeasure::compare {data meas} {
  set rows {}
  dict for {k e} $data {
    if {![string match "kit:*" [dict get $e source]]} continue
    set tv [dict get $e value]
    if {[dict exists $meas $k]} {
      lassign [dict get $meas $k] mv src
    } else {
      lassign [list "no measurement" "-"] mv src
    }
    set ok [expr {[string is double -strict $mv] && [::icary::nm $mv] == [::icary::nm $tv]}]
    lappend rows [list $k [::icary::um [::icary::nm $tv]] $mv $src [expr {$ok ? "ok" : "DIFF"}]]
  }
  return $rows
}

proc ::icary::tmeasure::table {rows} {
  set all [linsert $rows 0 {key template measured source status}]
  set wd {0 0 0 0}
  foreach r $all {
    set i 0
    foreach c [lrange $r 0 3] { lset wd $i [expr {max([lindex $wd $i], [string length $c])}]; incr i }
  }
  set out ""
  foreach r $all {
    lassign $r a b c d e
    append out [format "%-*s  %*s  %*s  %-*s  %s" [lindex $wd 0] $a [lindex $wd 1] $b \
      [lindex $wd 2] $c [lindex $wd 3] $d $e] \n
  }
  set nd [llength [lsearch -all -index 4 $rows DIFF]]
  append out "\n[llength $rows] kit: values, $nd DIFF\n"
  return $out
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
  if {[llength $::argv] != 1} {
    puts stderr "usage: tclsh scripts/template_measure.tcl OUT.txt"
    exit 2
  }
  set rows [::icary::tmeasure::compare $::icary::template::data [::icary::tmeasure::all]]
  set text "# ICARY row template: tech/template.tcl kit: values re-measured from \$FLOW_HOME/platforms/sky130hs\n# by scripts/template_measure.tcl\n\n[::icary::tmeasure::table $rows]"
  ::icary::writefile [lindex $::argv 0] $text
  puts -nonewline $text
  exit [expr {"DIFF" in [lmap r $rows { lindex $r 4 }]}]
}
