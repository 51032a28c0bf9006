# template.test -- the row template (tech/template.tcl): sources, kit values
# re-measured from the kit views (scripts/template_measure.tcl), the
# comparison catching damaged data, and template-derived consistency.
# Run: tclsh tests/template.test.  The kit is read where it lies
# ($FLOW_HOME/platforms/sky130hs); kit-dependent tests need it.
package require tcltest 2
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require icary
source [file join [file dirname [file normalize [info script]]] .. scripts template_measure.tcl]

namespace eval ::templatetest {
  namespace import ::tcltest::*
  namespace path ::icary::tmeasure

  variable data $::icary::template::data
  variable tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] icary-template-[pid]]
  file mkdir $tmp
  variable kit 0
  if {![catch {kitpaths} paths]} {
    set kit 1
    foreach k {tlef lef gds tracks} { if {![file isfile [dict get $paths $k]]} { set kit 0 } }
  }
  testConstraint kit $kit
  variable meas {}
  if {$kit} { set meas [all] }

  proc T {k} { ::icary::template::get $k }
  proc status {rows key} { lindex [lsearch -inline -index 0 $rows $key] 4 }
  proc diffs {rows} { lmap r $rows { if {[lindex $r 4] ne "ok"} { lindex $r 0 } else continue } }
  # template data with one value replaced
  proc damaged {key value} {
    variable data
    dict set d $key [dict replace [dict get $data $key] value $value]
    return [dict merge $data $d]
  }
  # a one-site cell (gds dict form) whose nwell starts at y = bot nm
  proc fakecell {bot} {
    dict create boxes {} paths {} refs {} arefs {} texts {} boundaries [list \
      {236 0 {0 0 480 0 480 3330 0 3330}} [list 64 20 [list -190 $bot 670 $bot 670 3520 -190 3520]] \
      {93 44 {0 -190 480 -190 480 1660 0 1660}} {94 20 {0 1660 480 1660 480 3520 0 3520}}]
  }
  proc writetmp {name text} {
    variable tmp
    set p [file join $tmp $name]
    ::icary::writefile $p $text
    return $p
  }

  # ---- (a) every key has a value and a source ---------------------------
  test template-1.1 {every key has a numeric value and a kit:/ours: source} {
    set bad {}
    dict for {k e} $data {
      if {![dict exists $e value] || ![string is double -strict [dict get $e value]]
          || ![dict exists $e source]
          || ![regexp {^(kit|ours): \S} [dict get $e source]]} { lappend bad $k }
    }
    list [expr {[dict size $data] > 0}] $bad
  } {1 {}}
  test template-1.2 {values are on the 5 nm manufacturing grid} {
    set bad {}
    dict for {k e} $data {
      set v [expr {[dict get $e value] * 1000.0}]
      if {abs($v - round($v)) > 1e-6 || int(round($v)) % $::icary::grid_nm} { lappend bad $k }
    }
    set bad
  } {}

  # ---- (b) each kit: value equals its measurement ------------------------
  test template-2.1 {every kit: value equals the kit view measurement} kit {
    set rows [compare $data $meas]
    list [llength $rows] [diffs $rows]
  } [list [llength [lsearch -all [lmap {k e} $::icary::template::data { string range [dict get $e source] 0 3 }] kit:]] {}]
  test template-2.2 {measured values (microns)} kit {
    lmap k {row_height site_width met1_pitch met1_offset li1_xpitch li1_xoffset li1_ypitch
            li1_yoffset met2_pitch met2_offset rail_m1_half rail_li_half nwell_bottom
            nwell_top nwell_xext implant_edge nsdm_bottom psdm_top} { lindex [dict get $meas $k] 0 }
  } {3.330 0.480 0.370 0.185 0.480 0.240 0.370 0.185 0.480 0.240 0.245 0.085 1.660 3.520 0.190 1.660 -0.190 3.520}
  test template-2.3 {script run: writes the table, exit 0, no DIFF} kit {
    set out [file join $tmp measured.txt]
    set rc [catch {exec [info nameofexecutable] [file join $::icary::root scripts template_measure.tcl] $out} msg]
    set t [::icary::readfile $out]
    set nkit [llength [lmap {k v} $::icary::template::data {
      if {![string match kit:* [dict get $v source]]} continue; set k }]]
    list $rc [regexp "\n$nkit kit: values, 0 DIFF\n" $t] [regexp {\nnwell_bottom +1\.660 +1\.660 .* ok\n} $t]
  } {0 1 1}

  # ---- (c) the comparison and the measurers catch faults -----------------
  test template-3.1 {damaged nwell_bottom 1.650 is DIFF} kit {
    set rows [compare [damaged nwell_bottom 1.650] $meas]
    list [diffs $rows] [lrange [lsearch -inline -index 0 $rows nwell_bottom] 1 2] \
      [string match "*1 DIFF*" [table $rows]]
  } {nwell_bottom {1.650 1.660} 1}
  test template-3.2 {damaged row_height 3.340 is DIFF} kit {
    diffs [compare [damaged row_height 3.340] $meas]
  } {row_height}
  test template-3.3 {a kit: key without a measurement is DIFF, ours: keys are not compared} kit {
    set d [dict merge $data {new_kit {value 1.0 source "kit: nowhere"}
                             new_ours {value 1.0 source "ours: a choice"}}]
    set rows [compare $d $meas]
    list [diffs $rows] [lindex [lsearch -inline -index 0 $rows new_kit] 2] \
      [lsearch -index 0 $rows new_ours] [lsearch -index 0 $rows kapwr_m2_bottom]
  } {new_kit {no measurement} -1 -1}
  test template-3.4 {a measurement that is not a number is DIFF} {
    diffs [compare {k {value 0.5 source "kit: x"}} {k {{varies: a=0.5, b=0.6} src}}]
  } {k}
  test template-3.5 {tracks: x and y pitch that disagree do not measure} {
    set p [writetmp tracks.tcl "make_tracks li1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.185 -y_pitch 0.37
make_tracks met1 -x_offset 0.185 -x_pitch 0.37 -y_offset 0.185 -y_pitch 0.34
"]
    set m [tracks $p]
    list [lindex [dict get $m met1_pitch] 0] [lindex [dict get $m met1_offset] 0] \
      [lindex [dict get $m li1_ypitch] 0] [lindex [dict get $m met2_pitch] 0]
  } {{varies: x_pitch=0.370, y_pitch=0.340} 0.185 0.370 {not found: make_tracks met2 x_pitch y_pitch}}
  test template-3.6 {wells: two cells whose nwell bottoms differ do not measure} {
    set g [dict create dbu 1 cells [dict create \
      sky130_fd_sc_hs__a [fakecell 1660] sky130_fd_sc_hs__b [fakecell 1650]]]
    set m [wells $g {a b}]
    list [lindex [dict get $m nwell_bottom] 0] [lindex [dict get $m nwell_top] 0] \
      [lindex [dict get $m nwell_xext] 0] [lindex [dict get $m implant_edge] 0]
  } {{varies: a=1.660, b=1.650} 3.520 0.190 1.660}
  test template-3.7 {rails: an off-centre VPWR pin does not measure} {
    set lef [writetmp t.lef "MACRO sky130_fd_sc_hs__tapvpwrvgnd_1
  SIZE  0.480000 BY  3.330000 ;
  PIN VGND
    PORT
      LAYER met1 ;
        RECT 0.000000 -0.245000 0.480000 0.245000 ;
    END
  END VGND
  PIN VPWR
    PORT
      LAYER met1 ;
        RECT 0.000000 3.095000 0.480000 3.575000 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000000 -0.085000 0.480000 0.085000 ;
      RECT 0.000000  3.245000 0.480000 3.415000 ;
  END
END sky130_fd_sc_hs__tapvpwrvgnd_1
"]
    set m [rails $lef]
    list [lindex [dict get $m rail_m1_half] 0] [lindex [dict get $m rail_li_half] 0]
  } {{varies: VGND=0.245, VPWR(off-centre)=0.240} 0.085}

  # ---- (d) template-derived consistency ----------------------------------
  set saved [::icary::rules::mode]
  ::icary::rules::mode min
  test template-4.1 {KAPWR met2 track lies inside the nwell band} {
    list [expr {[T kapwr_m2_bottom] >= [T nwell_bottom]}] [expr {[T kapwr_m2_top] <= [T nwell_top]}] \
      [expr {[T kapwr_m2_top] <= [T row_height]}]
  } {1 1 1}
  test template-4.2 {KAPWR track keeps m2.2 from the tracks of both mirrored neighbour rows} {
    set H [T row_height]
    set b [T kapwr_m2_bottom]
    set t [T kapwr_m2_top]
    set s [::icary::rules::get m2.2]
    # row above, flipped about y=H: its track is 2H-t..2H-b; row below, flipped about y=0: -t..-b
    list [expr {(2 * $H - $t) - $t >= $s}] [expr {$b - (-$b) >= $s}] [expr {(2 * $H - $t) - $t}]
  } {1 1 900}
  test template-4.3 {KAPWR track centre is on the met2 y grid} {
    set c [expr {([T kapwr_m2_bottom] + [T kapwr_m2_top]) / 2}]
    list $c [expr {($c - [T met2_offset]) % [T met2_pitch]}] [expr {([T kapwr_m2_top] - [T kapwr_m2_bottom]) == [T met2_pitch]}]
  } {2640 0 1}
  test template-4.4 {device bands follow the nwell edge and the difftap rules} {
    list [expr {[T pmos_band_bottom] == [T nwell_bottom] + [::icary::rules::get difftap.8]}] \
         [expr {[T nmos_band_top] <= [T nwell_bottom] - [::icary::rules::get difftap.9]}] \
         [expr {[T implant_edge] == [T nwell_bottom]}]
  } {1 1 1}
  ::icary::rules::mode $saved
  test template-4.5 {unknown key} {
    catch {::icary::template::get nosuch} msg opts
    list [dict get $opts -errorcode] $msg
  } [list {ICARY TEMPLATE UNKNOWN nosuch} "template::get: unknown key \"nosuch\"; known: [join [lsort [dict keys $::icary::template::data]] {, }]"]
  test template-4.6 {get returns nanometres} {
    list [T row_height] [T rail_li_half]
  } {3330 85}

  file delete -force $tmp
}

set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed} { exit 1 }
