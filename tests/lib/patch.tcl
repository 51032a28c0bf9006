# tests/lib/patch.tcl -- test code: apply a planted fault of
# tests/cases/mutants-domain/ or mutants-lib/ (a file whose first lines say it is a
# deliberate test bug, and which sets `damage`, a dict with its kind) to a
# copy of a routed domain's file.  The product never holds these damages:
# make domain's fault checks (mk/domain.mk) run the ordinary checks on the
# copies written here.  It reads IN and writes OUT only; a damage that
# finds nothing to damage, or changes nothing, is an error (exit 1).
#   tclsh tests/lib/patch.tcl DAMAGE.tcl IN OUT ?LIBERTY...?
# kinds (IN is):
#   pinopen  inst I pin P   a powered or gate-level netlist: I's pin P left
#                           unconnected
#   retvpwr                 a powered netlist: SLEEP_B of the first
#                           retention flip-flop on the virtual VPWR
#   kitflop                 a netlist: the first retention flip-flop of ours
#                           (in a domain without one, the first kit logic
#                           cell) made the kit's D flip-flop of the netlist's
#                           own kind: the dfxtp_1 name the flow maps from
#   gate                    a gate-level netlist (LIBERTY: the kit's and our
#                           Liberty files): a logic cell the design has
#                           made to compute something else -- its master
#                           swapped for another master of the netlist with
#                           the same pins and another function; else two
#                           inputs of a cell whose function is not
#                           symmetric in them swapped; else a flip-flop's D
#                           put on its own Q
#   headerson               an extracted netlist (ext.spice): every header's
#                           SLEEP in the top cell on VGND, so the headers
#                           never switch off
#   loopshort               an extracted netlist: the first retention
#                           flip-flop's port qbs on the net of its qs, so its
#                           storage pair is one node at its metastable point
#   tablex2                 a standby tables file (tcl/icary/leak.tcl): the
#                           cell type with the largest part of the "off"
#                           KAPWR current has every current doubled
#   period factor F         an SDC: every create_clock period times F
#   maxcap cell C pin P     a Liberty: C's output P with its tables' last
#                           load as max_capacitance
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require icary
source [file join $::icary::root tcl icary glsim.tcl]

proc die {msg} { puts stderr "patch.tcl: $msg"; exit 1 }
if {[llength $argv] < 3} { die "usage: tclsh tests/lib/patch.tcl DAMAGE.tcl IN OUT ?LIBERTY...?" }
lassign $argv dfile in out
set libs [lrange $argv 3 end]
source $dfile
if {![info exists damage] || ![dict exists $damage kind]} { die "$dfile sets no damage with a kind" }
set t [::icary::readfile $in]
set kind [dict get $damage kind]

# one instance statement "<master> <name> (...);" of a Verilog netlist:
# {start end master name body}
proc stmt {t name} {
  set i [string first " $name (" $t]
  if {$i < 0} { set i [string first " $name  (" $t] }
  if {$i < 0} { return {} }
  set s [string last "\n" $t $i]
  set e [string first ");" $t $i]
  set head [string trim [string range $t $s $i]]
  return [list [expr {$s + 1}] [expr {$e + 1}] $head $name [string range $t $i $e]]
}
# the instances of a Verilog netlist in order: {master name} ...
proc insts {t} {
  lmap {- m n} [regexp -all -inline -line {^\s*(\S+)\s+(\\\S+\s|[A-Za-z_]\S*)\s*\(} $t] { list $m [string trim $n] }
}
proc conn {body pin} {
  if {[regexp [format {\.%s\(\s*([^)]*?)\s*\)} $pin] $body -> n]} { return $n }
  return ""
}
# a statement with PIN's connection set to NET (a net name written as
# Verilog escapes it, "\\name " with its closing space, or a plain name)
proc setpin {stmt pin net} {
  set n [regsub [format {\.%s\(\s*(\\\S+\s|[^)]*?)\s*\)} $pin] $stmt ".$pin\($net\)" stmt]
  if {$n != 1} { die "setpin: $n connections of .$pin in one statement" }
  return $stmt
}

set what ""
# an extracted netlist's text (continuation lines joined), its subcircuits'
# ports, its top cell <design>_domain and where that cell's body lies
proc topcell {t who} {
  global in
  set text [string map [list "\n+" " "] $t]
  set ports [dict create]
  foreach {- name plist} [regexp -all -inline -line {^\.subckt\s+(\S+)\s+(.*)$} $text] { dict set ports $name [regexp -all -inline {\S+} $plist] }
  set top [lindex [regexp -inline -line {^\.subckt\s+(\S+_domain)\s} $text] 1]
  if {$top eq ""} { die "$who: no .subckt <design>_domain in $in" }
  set i0 [string first ".subckt $top " $text]
  set i1 [string first "\n.ends" $text $i0]
  return [list $text $ports $top $i0 $i1]
}
switch -- $kind {
  pinopen {
    set x [stmt $t [dict get $damage inst]]
    if {![llength $x]} { die "no instance [dict get $damage inst] in $in" }
    lassign $x a b - - body
    set pin [dict get $damage pin]
    set n [conn $body $pin]
    if {$n eq ""} { die "pin $pin of [dict get $damage inst] is not connected in $in" }
    set t [string replace $t $a $b [setpin [string range $t $a $b] $pin {}]]
    set what "[dict get $damage inst].$pin left unconnected (was $n)"
  }
  retvpwr {
    set f [lsearch -inline -index 0 -glob [insts $t] sky130_icary_sc_hsr__sr*]
    if {$f eq ""} { die "no retention flip-flop in $in" }
    lassign [stmt $t [lindex $f 1]] a b - name body
    set n [conn $body SLEEP_B]
    if {$n eq ""} { die "$name has no .SLEEP_B in $in" }
    set t [string replace $t $a $b [setpin [string range $t $a $b] SLEEP_B VPWR]]
    set what "$name: .SLEEP_B($n) -> .SLEEP_B(VPWR) (the virtual rail)"
  }
  kitflop {
    set all [insts $t]
    set f [lsearch -inline -index 0 -glob $all sky130_icary_sc_hsr__sr*]
    if {$f eq ""} { set f [lsearch -inline -index 0 -regexp $all {^sky130_fd_sc_hs__(?!fill|tap|decap|diode)}] }
    if {$f eq ""} { die "no cell to make a kit flip-flop in $in" }
    lassign [stmt $t [lindex $f 1]] a b master name
    set t [string replace $t $a $b [string map [list $master sky130_fd_sc_hs__dfxtp_1] [string range $t $a $b]]]
    set what "$name: $master -> sky130_fd_sc_hs__dfxtp_1"
  }
  gate {
    if {![llength $libs]} { die "gate: give the Liberty files" }
    set all [insts $t]
    set masters [lsort -unique [lmap i $all { lindex $i 0 }]]
    set info [dict create]
    foreach l $libs { set info [dict merge $info [::icary::glsim::libcells $l $masters]] }
    # the logic cells: one output with a function, inputs only besides
    set logic [dict create]
    dict for {m d} $info {
      if {[llength [dict get $d seq]]} continue
      set ins {}; set outs {}
      dict for {p pd} [dict get $d pins] {
        switch -- [dict get $pd direction] { input { lappend ins $p } output { if {[dict get $pd function] ne ""} { lappend outs [list $p [dict get $pd function]] } } }
      }
      if {[llength $outs] == 1 && [llength $ins]} { dict set logic $m [dict create ins [lsort $ins] out [lindex $outs 0 0] fn [lindex $outs 0 1]] }
    }
    # a truth table of a function over its inputs
    proc tt {fn ins} {
      set e [string map {~ !} [::icary::glsim::translate $fn $ins]]
      set r {}
      for {set v 0} {$v < (1 << [llength $ins])} {incr v} {
        set m {}
        set k 0
        foreach p $ins { lappend m $p [expr {($v >> $k) & 1}]; incr k }
        lappend r [expr [string map $m $e]]
      }
      return $r
    }
    # 1: another master of the netlist with the same pins, another function
    foreach i $all {
      lassign $i m name
      if {![dict exists $logic $m]} continue
      dict for {m2 d2} $logic {
        if {$m2 eq $m || [dict get $d2 ins] ne [dict get $logic $m ins] || [dict get $d2 out] ne [dict get $logic $m out]} continue
        if {[tt [dict get $d2 fn] [dict get $d2 ins]] eq [tt [dict get $logic $m fn] [dict get $logic $m ins]]} continue
        lassign [stmt $t $name] a b
        set s [string range $t $a $b]
        set t [string replace $t $a $b [string replace $s [string first $m $s] [expr {[string first $m $s] + [string length $m] - 1}] $m2]]
        set what "$name: $m -> $m2 (same pins, another function)"
        break
      }
      if {$what ne ""} break
    }
    # 2: two inputs of a cell whose function is not symmetric in them
    if {$what eq ""} {
      foreach i $all {
        lassign $i m name
        if {![dict exists $logic $m]} continue
        set ins [dict get $logic $m ins]
        set base [tt [dict get $logic $m fn] $ins]
        foreach p $ins {
          foreach q $ins {
            if {$p >= $q} continue
            set sw [lmap x $ins { expr {$x eq $p ? $q : $x eq $q ? $p : $x} }]
            set fn2 [string map [list $p @P@ $q @Q@] [dict get $logic $m fn]]
            set fn2 [string map [list @P@ $q @Q@ $p] $fn2]
            if {[tt $fn2 $ins] eq $base} continue
            lassign [stmt $t $name] a b - - body
            set np [conn $body $p]; set nq [conn $body $q]
            if {$np eq "" || $nq eq "" || $np eq $nq} continue
            set s [string range $t $a $b]
            # (the connections as written: an escaped name ends in a space)
            regexp [format {\.%s\(([^)]*)\)} $p] $s -> rp
            regexp [format {\.%s\(([^)]*)\)} $q] $s -> rq
            set s [string map [list ".$p\($rp\)" ".$p\($rq\)" ".$q\($rq\)" ".$q\($rp\)"] $s]
            set t [string replace $t $a $b $s]
            set what "$name ($m): inputs $p ($np) and $q ($nq) swapped, its function not symmetric in them"
            break
          }
          if {$what ne ""} break
        }
        if {$what ne ""} break
      }
    }
    # 3: a flip-flop's D on its own Q
    if {$what eq ""} {
      foreach i $all {
        lassign $i m name
        if {![dict exists $info $m] || ![llength [dict get $info $m seq]]} {
          if {![string match sky130_icary_sc_hsr__sr* $m]} continue
        }
        lassign [stmt $t $name] a b - - body
        set d [conn $body D]; set q [conn $body Q]
        if {$d eq "" || $q eq ""} continue
        set t [string replace $t $a $b [string map [list ".D($d)" ".D($q)"] [string range $t $a $b]]]
        set what "$name ($m): D on its own Q ($q, was $d)"
        break
      }
    }
    if {$what eq ""} { die "gate: no logic cell or flip-flop to damage in $in" }
  }
  headerson {
    lassign [topcell $t headerson] text ports top i0 i1
    set n 0
    set lines {}
    foreach l [split [string range $text $i0 $i1] \n] {
      set w [regexp -all -inline {\S+} $l]
      if {[string match sky130_icary_sc_hsr__hvthdr_* [lindex $w end]]} {
        set k [lsearch -exact [dict get $ports [lindex $w end]] SLEEP]
        if {$k < 0} { die "headerson: [lindex $w end] has no port SLEEP in $in" }
        lset w [expr {$k + 1}] VGND
        set l [join $w " "]
        incr n
      }
      lappend lines $l
    }
    if {!$n} { die "headerson: no header in the top of $in" }
    set t [string replace $text $i0 $i1 [join $lines \n]]
    set what "$n headers' SLEEP on VGND (held on)"
  }
  period {
    set f [dict get $damage factor]
    set n 0
    set lines {}
    foreach l [split $t \n] {
      if {[regexp {^(\s*create_clock\s.*-period\s+)(\S+)(.*)$} $l -> a p c]} {
        set l "$a[format %.6g [expr {$p * $f}]]$c"
        incr n
      }
      lappend lines $l
    }
    if {!$n} { die "period: no create_clock -period in $in" }
    set t [join $lines \n]
    set what "$n clock period(s) times $f"
  }
  maxcap {
    # a Liberty: cell C's output pin P given its tables' last load as
    # max_capacitance (the last index_2 value of its first table)
    set c [dict get $damage cell]; set p [dict get $damage pin]
    set ci [string first "cell (\"$c\")" $t]
    if {$ci < 0} { die "maxcap: no cell $c in $in" }
    set pi [string first "pin (\"$p\")" $t $ci]
    set ce [string first "\n    cell (" $t [expr {$ci + 1}]]
    if {$pi < 0 || ($ce >= 0 && $pi > $ce)} { die "maxcap: $c has no pin $p in $in" }
    if {![regexp -start $pi -indices {max_capacitance : ([^;]+);} $t -> mi]} { die "maxcap: $c pin $p has no max_capacitance in $in" }
    if {![regexp -start $pi {index_2 \("([^"]*)"\)} $t -> i2]} { die "maxcap: $c pin $p has no table in $in" }
    set last [string trim [lindex [split $i2 ,] end]]
    set was [string range $t {*}$mi]
    set t [string replace $t {*}$mi $last]
    set what "$c pin $p max_capacitance $was -> $last (its tables' last load)"
  }
  loopshort {
    # the first retention flip-flop of the top (in netlist order) with its
    # port qbs on the net of its port qs: its storage pair is one node,
    # which sits where the pair's two sides meet (its metastable point)
    lassign [topcell $t loopshort] text ports top i0 i1
    set lines {}
    set what ""
    foreach l [split [string range $text $i0 $i1] \n] {
      set w [regexp -all -inline {\S+} $l]
      set cell [lindex $w end]
      if {$what eq "" && [string match X* [lindex $w 0]] && [string match sky130_icary_sc_hsr__sr* $cell]} {
        set kq [lsearch -exact [dict get $ports $cell] qs]
        set kb [lsearch -exact [dict get $ports $cell] qbs]
        if {$kq < 0 || $kb < 0} { die "loopshort: $cell has no ports qs and qbs in $in" }
        set nq [lindex $w [expr {$kq + 1}]]
        lset w [expr {$kb + 1}] $nq
        set l [join $w " "]
        set what "[lindex $w 0] ($cell): its port qbs on the net of qs ($nq), the storage pair one node"
      }
      lappend lines $l
    }
    if {$what eq ""} { die "loopshort: no retention flip-flop in the top of $in" }
    set t [string replace $text $i0 $i1 [join $lines \n]]
  }
  tablex2 {
    # one cell type's rows of a standby tables file (tcl/icary/leak.tcl)
    # doubled: the type with the largest part of the "off" KAPWR current
    # (::icary::leak::shares); every current row of its states times 2
    source [file join $::icary::root tcl icary standby.tcl]
    source [file join $::icary::root tcl icary leak.tcl]
    set sh [::icary::leak::shares [::icary::leak::readtables $t $in]]
    if {![llength $sh]} { die "tablex2: $in has no floating point to rank the cells at" }
    set best [lindex $sh 0]
    set mine [lmap {- id c} [regexp -all -inline -line {^key (\d+) (\S+) } $t] { expr {$c eq $best ? $id : [continue]} }]
    set lines {}
    foreach l [split $t \n] {
      set w [regexp -all -inline {\S+} $l]
      if {[lindex $w 0] eq "i" && [lindex $w 1] in $mine} {
        set l [join [concat [lrange $w 0 2] [lmap x [lrange $w 3 end] { format %.6e [expr {2.0 * $x}] }]] " "]
      }
      lappend lines $l
    }
    set t [join $lines \n]
    set what "$best ([format %.3g [lindex $sh 1]] A of the off current): every current of its [llength $mine] states doubled"
  }
  default { die "unknown damage kind \"$kind\"; one of pinopen retvpwr kitflop gate headerson loopshort tablex2 period maxcap" }
}
if {$t eq [::icary::readfile $in]} { die "$kind changed nothing in $in" }
::icary::writefile $out.tmp $t
file rename -force $out.tmp $out
::icary::writefile [file rootname $out].what "$what\n"
puts "patch.tcl: $what"
