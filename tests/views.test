# views.test -- library views: the committed LEF equals the one Magic writes
# now; its macros are what the definitions say (OpenROAD + Tcl check, with
# damaged copies that must fail it); no cell is a kit cell (KLayout XOR, with
# renamed kit copies that must come out equal); every cell has a picture.
# Run: tclsh tests/views.test
source [file join [file dirname [file normalize [info script]]] lib testlib.tcl]
source [file join $::t::root cells cells.tcl]

set lib $::icary::library
set cells [lmap {n f m p} $::icary::cells {set n}]
set V build/reports/views
set lefmut [lmap f [lsort [glob $::t::root/tests/cases/mutants-views/lef_*.tcl]] {file rootname [file tail $f]}]
set xormut [lmap f [lsort [glob $::t::root/tests/cases/mutants-views/xor_*.tcl]] {file rootname [file tail $f]}]
::t::need build/lef/$lib.lef $V/lefcheck.txt reports/kit-xor.txt \
  {*}[lmap m $lefmut {string cat $V/mut_ $m .txt}] {*}[lmap m $xormut {string cat $V/mut_ $m .txt}] \
  {*}[lmap c $cells {string cat build/images/ $c .png}]

set committed [file join $::t::root lef $lib.lef]
set generated [file join $::t::B lef $lib.lef]

# macro blocks of a LEF text: dict name -> text
proc macros {text} {
  set d {}
  set name ""
  foreach line [split $text \n] {
    if {$name eq ""} {
      regexp {^MACRO (\S+)$} $line -> name
      set body {}
    } elseif {$line eq "END $name"} {
      dict set d $name [join $body \n]
      set name ""
    } else {
      lappend body $line
    }
  }
  return $d
}

test views-1.1 {the committed LEF is byte for byte the one scripts/lef.tcl writes now (else: make lef, commit)} -body {
  expr {[::icary::readfile $committed] eq [::icary::readfile $generated]}
} -result 1

test views-1.1a {the comparison catches a damaged copy (a pin moved by 1 um is not the generated LEF)} -body {
  set m lef_pinshift
  expr {[::icary::readfile [file join $::t::B lef mut_$m.lef]] ne [::icary::readfile $generated]}
} -result 1

test views-1.2 {LEF header: VERSION, BUSBITCHARS, DIVIDERCHAR, END LIBRARY; one macro per cell, in cells.tcl order} -body {
  set t [::icary::readfile $committed]
  list [regexp -lineanchor {^VERSION 5\.\d+ ;$} $t] [regexp -lineanchor {^BUSBITCHARS "\[\]" ;$} $t] \
       [regexp -lineanchor {^DIVIDERCHAR "/" ;$} $t] [regexp {\nEND LIBRARY\n$} $t] \
       [expr {[dict keys [macros $t]] eq $cells}]
} -result {1 1 1 1 1}

test views-1.3 {every macro: CLASS from its definition, ORIGIN 0 0, SIZE n*0.48 BY 3.330, SYMMETRY X Y, SITE unit} -body {
  set bad {}
  set m [macros [::icary::readfile $committed]]
  foreach {cell func mode params} $::icary::cells {
    namespace eval ::vdef [list source [file join $::t::root cells $func definition.tcl]]
    set def $::vdef::definition
    namespace delete ::vdef
    set want [dict get {logic CORE switch CORE seq CORE tap {CORE WELLTAP} tie ?} [dict get $def class]]
    if {$want eq "?"} { set want [expr {[dict exists $def pins HI] ? "CORE TIEHIGH" : "CORE TIELOW"}] }
    set b "\n[dict get $m $cell]"
    foreach re [list "\n  CLASS $want ;" "\n  ORIGIN 0.000 0.000 ;" "\n  SYMMETRY X Y ;" "\n  SITE unit ;"] {
      if {[string first $re $b] < 0} { lappend bad "$cell: no [string trim $re]" }
    }
    if {![regexp {\n  SIZE (\S+) BY 3\.330 ;} $b -> w] || [::icary::nm $w] % 480} { lappend bad "$cell: SIZE" }
  }
  set bad
} -result {}

test views-2.1 {OpenROAD + Tcl LEF check: sites, sizes, classes, pins (direction, use) and pin shapes on their nets in the GDS} -body {
  set r [::t::report [::t::rpt views lefcheck]]
  set errs [lsearch -all -inline [split [::icary::readfile [::t::rpt views lefcheck]] \n] ERROR*]
  list [dict get $r macros] [expr {[dict get $r rects] >= [dict get $r pins]}] [dict get $r errors] $errs
} -result [list [llength $cells] 1 0 {}]

test views-2.1a {the LEF check compared OBS with OpenROAD's and covered the GDS routing shapes of every cell} -body {
  set r [::t::report [::t::rpt views lefcheck]]
  list [expr {[dict get $r obs] > 0}] [expr {[dict get $r gds_shapes] >= [dict get $r rects]}]
} -result {1 1}

test views-2.1b {internal text labels (probe points of definition `retention nodes`) are not LEF pins; cells with internal met2 have it in the OBS} -body {
  set bad {}; set nret 0
  set m [macros [::icary::readfile $committed]]
  foreach {cell func mode params} $::icary::cells {
    namespace eval ::vdef [list source [file join $::t::root cells $func definition.tcl]]
    set def $::vdef::definition
    namespace delete ::vdef
    if {![dict exists $def retention]} continue
    incr nret
    set b [dict get $m $cell]
    foreach n [dict get $def retention nodes] {
      if {[regexp -lineanchor "^  PIN $n\$" $b]} { lappend bad "$cell: PIN $n" }
    }
    set obs [string range $b [string first "\n  OBS" $b] end]
    if {![regexp {LAYER met2 ;\n\s+RECT} $obs]} { lappend bad "$cell: no met2 OBS" }
  }
  list [expr {$nret >= 2}] $bad
} -result {1 {}}

set i 0
foreach m $lefmut {
  test views-2.[expr {1 + [incr i]}] "damaged LEF $m fails the LEF check on the damaged cell and pin (or OBS)" -body {
    source [file join $::t::root tests cases mutants-views $m.tcl]
    set good [lsearch -all -inline [split [::icary::readfile [::t::rpt views lefcheck]] \n] ERROR*]
    set bad [lsearch -all -inline [split [::icary::readfile [::t::rpt views mut_$m]] \n] ERROR*]
    set new [lmap e $bad {expr {$e in $good ? [continue] : $e}}]
    set cell [dict get $damage cell]; set pin [dict get $damage pin]
    # every new error is on the damaged cell, one at least on the damaged pin
    # (a pin moved off its shape also leaves that shape out of the LEF: OBS)
    list [expr {[llength [lsearch -all -inline -glob $new "ERROR $cell $pin:*"]] > 0}] \
         [expr {[llength [lsearch -all -inline -glob $new "ERROR $cell *"]] == [llength $new]}]
  } -result {1 1}
}

test views-3.1 {KLayout XOR: no ICARY cell equals a kit hs/hd cell of its width (65/20, 66/20, 68/20)} -body {
  set r [::t::report [file join $::t::root reports kit-xor.txt]]
  list [dict get $r cells] [expr {[dict get $r pairs] > 100}] [dict get $r equal]
} -result [list [llength $cells] 1 0]

test views-3.2 {KLayout XOR: every ICARY cell was compared with at least one kit cell} -body {
  set bad {}
  foreach line [split [::icary::readfile [file join $::t::root reports kit-xor.txt]] \n] {
    if {[regexp {^(\S+)\s+w \S+: hs (\d+).* hd (\d+)} $line -> c hs hd] && $hs + $hd == 0} { lappend bad $c }
    if {[regexp {^(sky130_icary\S+)} $line -> c]} { dict set seen $c 1 }
  }
  list $bad [expr {[dict keys $seen] eq $cells}]
} -result {{} 1}

set i 0
foreach m $xormut {
  test views-3.[expr {2 + [incr i]}] "XOR mutant $m: a renamed kit copy is reported equal to its source" -body {
    unset -nocomplain library
    source [file join $::t::root tests cases mutants-views $m.tcl]
    set rpt [::icary::readfile [::t::rpt views mut_$m]]
    set r [::t::report [::t::rpt views mut_$m]]
    # with the library cells in the run, the copy is the only equal cell
    set withlib [expr {[info exists library] && $library}]
    list [expr {$withlib ? [dict get $r equal] == 1 && [dict get $r cells] == [llength $cells] + 1 : [dict get $r equal] >= 1}] \
         [regexp "[dict get $kitcopy as] .*EQUAL to \[^ \]*[dict get $kitcopy cell]\\M" $rpt]
  } -result {1 1}
}

test views-3.9 {KLayout XOR: each flip-flop (class seq) was XORed with the kit's hs and hd dfxtp_1 and dfrtp_1} -body {
  set bad {}
  set n 0
  foreach {cell func mode params} $::icary::cells {
    namespace eval ::vdef [list source [file join $::t::root cells $func definition.tcl]]
    set cls [dict get $::vdef::definition class]
    namespace delete ::vdef
    if {$cls ne "seq"} continue
    incr n
    if {![regexp -lineanchor "^$cell\\s+w \\S+: hs (\\d+).* hd (\\d+).* named (\\S+)\$" \
          [::icary::readfile [file join $::t::root reports kit-xor.txt]] -> hs hd named]} { lappend bad "$cell: no line"; continue }
    foreach k {hs__dfxtp_1 hs__dfrtp_1 hd__dfxtp_1 hd__dfrtp_1} {
      if {$k ni [split $named ,]} { lappend bad "$cell: $k not named" }
    }
    if {$hs < 2 || $hd < 2} { lappend bad "$cell: hs $hs hd $hd pairs" }
  }
  list [expr {$n >= 2}] $bad
} -result {1 {}}

test views-4.1 {every cell has a PNG picture (make images)} -body {
  set bad {}
  foreach c $cells {
    set f [file join $::t::B images $c.png]
    set h [open $f rb]; set sig [read $h 8]; close $h
    if {$sig ne "\x89PNG\r\n\x1a\n" || [file size $f] < 1000} { lappend bad $c }
  }
  set bad
} -result {}

::t::finish
