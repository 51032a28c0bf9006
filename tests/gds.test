# gds.test -- GDSII reader, flattener and writer (::icary::gds).
# Run: tclsh tests/gds.test.  GDS inputs are written at run time into a
# temporary directory (GDS files are not committed); the kit library is read
# where it lies ($FLOW_HOME/platforms/sky130hs/gds).
package require tcltest 2
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require icary

namespace eval ::gdstest {
  namespace import ::tcltest::*
  namespace path ::icary::gds

  variable tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] icary-gds-[pid]]
  file mkdir $tmp
  variable kitgds ""
  if {[info exists ::env(FLOW_HOME)]} {
    set kitgds [file join $::env(FLOW_HOME) platforms sky130hs gds sky130_fd_sc_hs.gds]
  }
  testConstraint kitgds [file isfile $kitgds]
  testConstraint magic [expr {[auto_execok magic] ne "" && [info exists ::env(PDK_ROOT)]
    && [file isfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc]}]

  # write a gds dict (dbu 1) to a temp file and read it back
  proc roundtrip {name cells} {
    variable tmp
    set p [file join $tmp $name.gds]
    writedict $p [dict create dbu 1 cells $cells]
    return [read $p]
  }
  # child cell "c" with one rectangle, and a parent "top" with one SREF
  proc refcase {angle mirror} {
    set g [roundtrip ref$angle$mirror [dict create \
      c   {boundaries {{68 20 {0 0 100 0 100 50 0 50}}} texts {{68 5 10 20 A}}} \
      top [dict create refs [list [list c 1000 2000 $angle $mirror 1]]]]]
    return [list [dict get [flatten $g top] 68/20] [lindex [labels $g top] 0]]
  }
  proc catchcode {script} {
    catch {uplevel 1 $script} msg opts
    return [list [lrange [dict get $opts -errorcode] 0 2] $msg]
  }

  if {[testConstraint kitgds]} { variable kit [read $kitgds] }

  test gds-1.1 {kit tap cell: tap boxes and nwell} kitgds {
    set f [flatten $kit sky130_fd_sc_hs__tapvpwrvgnd_1]
    list [dict get $kit dbu] [lsort [dict get $f 65/44]] [dict get $f 64/20]
  } {1 {{155 2170 325 3010} {155 320 325 1145}} {{-190 1660 670 3520}}}
  test gds-1.2 {kit tap cell labels} kitgds {
    lsort [lmap l [labels $kit sky130_fd_sc_hs__tapvpwrvgnd_1] { lindex $l 4 }]
  } {VGND VPWR tapvpwrvgnd_1}
  # (no time limit: nothing that gates CI is limited in seconds)
  test gds-1.3 {kit library has the hs cells} kitgds {
    set g [read $kitgds]
    list [expr {[dict size [dict get $g cells]] > 300}] [dict exists $g cells sky130_fd_sc_hs__inv_1]
  } {1 1}

  test gds-2.1 {write/read round trip of rectangles} {
    set p [file join $tmp rt.gds]
    write $p cellA {68/20 {{0 0 140 500} {300 0 440 500}} 67/44 {{10 10 180 180}}}
    set f [flatten [read $p] cellA]
    list [lsort [dict get $f 68/20]] [dict get $f 67/44]
  } {{{0 0 140 500} {300 0 440 500}} {{10 10 180 180}}}
  test gds-2.2 {real8 encoding round trip} {
    lmap v {1e-9 1e-3 0.5 90 -2.25} {
      binary scan [_real8enc $v] Wu w
      expr {abs([_real8 $w] - $v) <= 1e-12 * abs($v)}
    }
  } {1 1 1 1 1}

  test gds-3.1 {SREF angle 0, no mirror} {
    refcase 0 0
  } {{{1000 2000 1100 2050}} {68 5 1010 2020 A}}
  test gds-3.2 {SREF mirrored and rotated 90: mirror y, then rotate ccw} {
    refcase 90 1
  } {{{1000 2000 1050 2100}} {68 5 1020 2010 A}}
  test gds-3.3 {SREF rotated 180} {
    refcase 180 0
  } {{{900 1950 1000 2000}} {68 5 990 1980 A}}
  test gds-3.4 {SREF mirrored, rotated 270} {
    refcase 270 1
  } {{{950 1900 1000 2000}} {68 5 980 1990 A}}
  test gds-3.5 {SREF rotated 90, no mirror} {
    refcase 90 0
  } {{{950 2000 1000 2100}} {68 5 980 2010 A}}
  test gds-3.6 {AREF 2 columns x 3 rows} {
    set g [roundtrip aref [dict create \
      c   {boundaries {{68 20 {0 0 10 0 10 10 0 10}}}} \
      top {arefs {{c 2 3 {0 0 200 0 0 300} 0 0 1}}}]]
    lsort -integer -index 1 [lsort -integer -index 0 [dict get [flatten $g top] 68/20]]
  } {{0 0 10 10} {100 0 110 10} {0 100 10 110} {100 100 110 110} {0 200 10 210} {100 200 110 210}}
  test gds-3.7 {nested references compose} {
    set g [roundtrip nest [dict create \
      leaf {boundaries {{68 20 {0 0 10 0 10 20 0 20}}}} \
      mid  {refs {{leaf 100 0 90 0 1}}} \
      top  {refs {{mid 0 1000 0 1 1} {leaf 5000 5000 0 0 1}}}]]
    lsort [dict get [flatten $g top] 68/20]
  } {{5000 5000 5010 5020} {80 990 100 1000}}

  test gds-4.1 {rectilinear polygon is cut into disjoint rectangles} {
    set g [roundtrip poly [dict create c {boundaries {{66 20 {0 0 300 0 300 100 100 100 100 400 0 400}}}}]]
    set r [dict get [flatten $g c] 66/20]
    list [lsort $r] [::icary::geom::merge $r]
  } {{{0 0 300 100} {0 100 100 400}} {{0 0 300 100} {0 100 100 400}}}
  test gds-4.2 {polygon with a hole-like U shape} {
    set g [roundtrip u [dict create c {boundaries {{66 20 {0 0 300 0 300 200 200 200 200 100 100 100 100 200 0 200}}}}]]
    lsort [dict get [flatten $g c] 66/20]
  } {{0 0 300 100} {0 100 100 200} {200 100 300 200}}
  test gds-4.3 {non-Manhattan polygon is an error} {
    set g [roundtrip diag [dict create c {boundaries {{66 20 {0 0 100 0 50 80}}}}]]
    catchcode { flatten $g c }
  } {{ICARY GDS MANHATTAN} {gds::flatten: polygon in c 66/20 is not Manhattan: edge (100,0)-(50,80) nm is diagonal; only rectilinear polygons are supported}}
  test gds-4.4 {path with flush ends and a corner} {
    set g [roundtrip path0 [dict create c {paths {{68 20 100 0 {0 0 1000 0 1000 500}}}}]]
    lsort [dict get [flatten $g c] 68/20]
  } {{0 -50 1050 50} {950 -50 1050 500}}
  test gds-4.5 {path with square ends (pathtype 2)} {
    set g [roundtrip path2 [dict create c {paths {{68 20 100 2 {0 0 1000 0}}}}]]
    dict get [flatten $g c] 68/20
  } {{-50 -50 1050 50}}
  test gds-4.6 {round-ended path is an error} {
    set g [roundtrip path1 [dict create c {paths {{68 20 100 1 {0 0 1000 0}}}}]]
    lindex [catchcode { flatten $g c }] 0
  } {ICARY GDS PATH}
  test gds-4.7 {BOX record becomes a rectangle} {
    set g [roundtrip box [dict create c {boxes {{65 44 {0 0 50 0 50 70 0 70 0 0}}}}]]
    dict get [flatten $g c] 65/44
  } {{0 0 50 70}}

  test gds-5.1 {missing file} {
    catchcode { read [file join $tmp nosuch.gds] }
  } [list {ICARY GDS NOFILE} "gds::read: file \"[file join $tmp nosuch.gds]\" does not exist or is not readable"]
  test gds-5.2 {truncated record} {
    set p [file join $tmp trunc.gds]
    write $p c {68/20 {{0 0 10 10}}}
    set f [open $p rb]; set d [::read $f]; close $f
    set f [open $p wb]; puts -nonewline $f [string range $d 0 end-30]; close $f
    set r [catchcode { read $p }]
    list [lindex $r 0] [string match "*truncated record*" [lindex $r 1]]
  } {{ICARY GDS TRUNCATED} 1}
  test gds-5.3 {file ending without ENDLIB} {
    set p [file join $tmp noend.gds]
    write $p c {68/20 {{0 0 10 10}}}
    set f [open $p rb]; set d [::read $f]; close $f
    set f [open $p wb]; puts -nonewline $f [string range $d 0 end-4]; close $f
    lindex [catchcode { read $p }] 0
  } {ICARY GDS TRUNCATED}
  test gds-5.4 {unknown top cell} {
    set g [roundtrip one [dict create c {boundaries {{68 20 {0 0 10 0 10 10 0 10}}}}]]
    list [catchcode { flatten $g nope }] [lindex [catchcode { labels $g nope }] 0]
  } {{{ICARY GDS NOCELL} {gds::flatten: cell "nope" is not in the library; cells: c}} {ICARY GDS NOCELL}}
  test gds-5.5 {reference to a missing cell} {
    set g [roundtrip dangling [dict create top {refs {{ghost 0 0 0 0 1}}}]]
    lindex [catchcode { flatten $g top }] 0
  } {ICARY GDS NOCELL}
  test gds-5.6 {rotation not a multiple of 90} {
    set g [roundtrip a45 [dict create c {boundaries {{68 20 {0 0 10 0 10 10 0 10}}}} \
                                     top {refs {{c 0 0 45 0 1}}}]]
    lindex [catchcode { flatten $g top }] 0
  } {ICARY GDS ANGLE}

  test gds-6.1 {reads a GDS written by Magic} magic {
    set script [file join $tmp m.tcl]
    set out [file join $tmp mg.gds]
    set f [open $script w]
    puts $f "box values 0um 0um 1um 0.5um\npaint m1\nbox values 0.2um 0.1um 0.37um 0.27um\npaint viali"
    puts $f "save mg\ngds write $out\nquit -noprompt"
    close $f
    set cwd [pwd]
    cd $tmp
    catch {exec magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $script </dev/null >& [file join $tmp m.log]}
    cd $cwd
    set g [read $out]
    set fl [flatten $g mg]
    list [dict get $g dbu] [dict get $fl 68/20] [dict get $fl 67/44]
  } {1 {{0 0 1000 500}} {{200 100 370 270}}}

  file delete -force $tmp
}

set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed} { exit 1 }
