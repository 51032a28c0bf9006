# pex.tcl -- ICARY parasitic netlists: each capacitance counted once.
#
#   ::icary::pex::parse text               -> {top ports devices res caps}
#   ::icary::pex::netmap cnet rnet         -> {node net ...} (every node of rnet)
#   ::icary::pex::compose rtext ctext ideal -> RC netlist text
#   ::icary::pex::totals parsed map        -> {nets {net fF} pairs {a|b fF}}
#   ::icary::pex::check rtext ctext tol    -> {ok 0|1 nets ... pairs ... bad {...}}
#   ::icary::pex::ideal cell ports         -> supply nets whose resistance is shorted
#
# Why (issue "Extraction right"): Magic 8.3.629's extresist adds every
# coupling capacitor to both of its nodes' substrate capacitance
# (resis/ResReadExt.c, ResReadCapacitor: "Coupling capacitors are added
# twice, moving the capacitance to the substrate"), and ext2spice keeps the
# coupling as well wherever a labelled node keeps its name; a net that
# extresist renames whole loses its couplings instead.  So the raw
# `extresist` netlist counts most couplings twice (1.45x-1.8x a net's
# total) and drops others.
#
# The recipe chosen (scripts/magic_extract.tcl writes both inputs from one
# extraction of the layout):
#   C  -- the C-only netlist (`ext2spice cthresh 0 rthresh 0`, no extresist):
#         every net's substrate capacitance and every coupling, once;
#   R  -- the extresist netlist: the devices on their terminal sub-nodes,
#         the resistor network of each net, and its capacitors for where
#         they sit (not for their values).
# compose keeps the devices and resistors of R and rescales its capacitors:
# for every pair of nets A, B, the capacitors R puts between sub-nodes of A
# and of B are scaled by one factor so that their sum is C's capacitance
# between A and B.  Each capacitor stays where extresist put it along the
# two wires; only the pair's total changes.  A pair that R has no
# capacitor for (a coupling it dropped) is spread over the sub-nodes of A
# and of B in proportion to their weights -- each sub-node's share of its
# net's capacitance in R -- by a north-west-corner fill of the weight table
# (at most nA + nB - 1 capacitors; each sub-node of A holds exactly its
# share whatever B does).  The RC netlist's total per net and per pair of
# nets equals C's (check).
# Why scaling rather than spreading every pair over the weights (the first
# recipe of this file, 199f8b3): the same totals, but the spread put 3-5x
# R's capacitors into the netlist (srdfrtp_1: 2813 against 591 in R) and
# the flip-flop characterisation decks ran 3x longer; scaled, srdfrtp_1 has
# 1493 capacitors, and a CLK->Q delay moves by 0.04 % between the two.
# Other options weighed (the commit introducing this file lists them):
# Magic's documented R-C recipe (`extract do resistance`, ext2spice
# extresist on) double counts the same way on the installed Magic;
# `extract no coupling` leaves renamed nets at 0 fF.
#
# Supply nets: the resistance inside a cell of its supply and well nets
# (VPWR, VGND, VPB, VNB, KAPWR) is shorted -- their sub-nodes merged into
# the port, their capacitance kept -- the convention of the kit's own
# Liberty (make kitcal, reports/kit-calibration.txt: on the kit's hs
# buf_2, inv_4 and dfxtp_1 our flow reads a mean 1.014 of the kit's figures
# this way, 1.094 with the supply resistance kept, line "context rkept").  A
# header switch keeps the resistance of the two nets it switches (KAPWR,
# VPWR: its on-resistance is its function); see ::icary::pex::ideal.

namespace eval ::icary::pex {
  # the library's supply and well pins (Liberty pg_pins)
  variable supplies {VPWR VGND VPB VNB KAPWR}
}

# parse --  one flat .subckt of a Magic ext2spice netlist.  Lines: X
# (devices: name, nodes up to the first key=value or the model), R, C.
# Anything else inside the subckt but comments is an error (an unparsed
# line is never skipped).
proc ::icary::pex::parse {text {what netlist}} {
  set top ""; set ports {}; set devs {}; set res {}; set caps {}
  set nsub 0; set inside 0
  # continuation lines ("+ ...") joined to the line they continue
  if {[regexp {^\s*\+} $text]} {
    ::icary::fail [list PEX PARSE CONT] "pex: $what starts with a continuation line"
  }
  foreach line [split [regsub -all {\n[ \t]*\+} $text " "] \n] {
    # (an inline comment "$ ..." follows a word: Magic marks a floating
    # node's capacitor "$ **FLOATING")
    set line [string trim [regsub {\s\$.*$} $line {}]]
    if {$line eq "" || [string index $line 0] eq "*"} continue
    set w [regexp -all -inline {\S+} $line]
    set k [string tolower [string index $line 0]]
    if {[string tolower [lindex $w 0]] eq ".subckt"} {
      incr nsub
      if {$nsub > 1} { ::icary::fail [list PEX PARSE HIER] "pex: $what holds more than one .subckt; the cell must be flat" }
      set top [lindex $w 1]; set ports [lrange $w 2 end]; set inside 1
      continue
    }
    if {[string tolower [lindex $w 0]] eq ".ends"} { set inside 0; continue }
    if {!$inside} {
      ::icary::fail [list PEX PARSE OUTSIDE] "pex: $what has a line outside its .subckt: \"$line\""
    }
    switch -- $k {
      x {
        set nodes {}; set i 1
        while {$i < [llength $w] && ![string match *=* [lindex $w $i]]} { lappend nodes [lindex $w $i]; incr i }
        # the last word before the parameters is the model
        set model [lindex $nodes end]; set nodes [lrange $nodes 0 end-1]
        lappend devs [list [lindex $w 0] $nodes $model [lrange $w $i end]]
      }
      r - c {
        if {[llength $w] != 4} { ::icary::fail [list PEX PARSE [string toupper $k]] "pex: $what: cannot read \"$line\"" }
        set v [_num [lindex $w 3] $what]
        if {$k eq "r"} { lappend res [list {*}[lrange $w 1 2] $v] } else { lappend caps [list {*}[lrange $w 1 2] $v] }
      }
      default { ::icary::fail [list PEX PARSE LINE] "pex: $what: cannot read \"$line\"" }
    }
  }
  if {$top eq ""} { ::icary::fail [list PEX PARSE NOSUBCKT] "pex: $what has no .subckt" }
  return [dict create top $top ports $ports devices $devs res $res caps $caps]
}

# _num --  a SPICE value (farads or ohms with Magic's suffixes) as a double
# in fF for capacitors written with f, else as written.
proc ::icary::pex::_num {v what} {
  if {[regexp {^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$} $v -> n u] && [string is double -strict $n]} {
    switch -- [string tolower $u] {
      "" { return [expr {double($n)}] }
      f { return [expr {double($n)}] }
      a { return [expr {$n * 1e-3}] }
      p { return [expr {$n * 1e3}] }
    }
  }
  ::icary::fail [list PEX NUMBER $v] "pex: $what: \"$v\" is not a capacitance in fF (or a plain resistance)"
}

# nets --  the net names of a C-only netlist: ports, device nodes, capacitor
# nodes.
proc ::icary::pex::nets {c} {
  set n [dict create]
  foreach p [dict get $c ports] { dict set n $p 1 }
  foreach d [dict get $c devices] { foreach x [lindex $d 1] { dict set n $x 1 } }
  foreach cc [dict get $c caps] { dict set n [lindex $cc 0] 1; dict set n [lindex $cc 1] 1 }
  return [dict keys $n]
}

# netmap --  each node of the RC netlist r to its net of the C-only netlist c.
#   1. a device's terminal: the net of the same terminal of the same device
#      in c (the two netlists hold the same devices in the same order);
#   2. a node joined to such a node by resistors: that node's net;
#   3. any other node: itself if c has that net, else extresist's sub-node
#      NET.tN / NET.nN of a labelled net NET or of an unlabelled one NET#
#      (Magic drops the #).
#   A node that two of these give different nets, or none, is an error.
#   (A net with several labels -- a bank's substrate, VGND and the
#   canaries' VNB -- is named by one label in c and may be split under
#   another by extresist: names alone cannot map it.)
proc ::icary::pex::netmap {c r} {
  set cn [dict create]
  foreach n [nets $c] { dict set cn $n 1 }
  set top [dict get $r top]
  set map [dict create]
  set why [dict create]
  # 1. device terminals
  foreach a [dict get $r devices] b [dict get $c devices] {
    if {$a eq "" || $b eq "" || [llength [lindex $a 1]] != [llength [lindex $b 1]]} {
      ::icary::fail [list PEX DEVICES $top] "pex: $top: the devices of the two netlists differ in number or terminals"
    }
    foreach x [lindex $a 1] n [lindex $b 1] { _setnet map why $top $x $n "terminal of [lindex $a 0]" }
  }
  # 2. resistor networks: every node of a network gets the net of a mapped
  # node of it (repeated until nothing changes)
  set adj [dict create]
  foreach e [dict get $r res] {
    lassign $e a b
    dict lappend adj $a $b
    dict lappend adj $b $a
  }
  set todo [dict keys $map]
  while {[llength $todo]} {
    set next {}
    foreach x $todo {
      if {![dict exists $adj $x]} continue
      foreach y [dict get $adj $x] {
        if {[dict exists $map $y]} {
          if {[dict get $map $y] ne [dict get $map $x]} {
            ::icary::fail [list PEX NODE $y] "pex: $top: node $y joins nets [dict get $map $y] and [dict get $map $x] through resistors"
          }
          continue
        }
        dict set map $y [dict get $map $x]
        lappend next $y
      }
    }
    set todo $next
  }
  # 3. the rest by name
  set nodes [dict create]
  foreach p [dict get $r ports] { dict set nodes $p 1 }
  foreach e [concat [dict get $r res] [dict get $r caps]] { dict set nodes [lindex $e 0] 1; dict set nodes [lindex $e 1] 1 }
  foreach x [dict keys $nodes] {
    set n ""
    if {[dict exists $cn $x]} {
      set n $x
    } elseif {[regexp {^(.*)\.[tn][0-9]+$} $x -> base]} {
      if {[dict exists $cn $base]} { set n $base } elseif {[dict exists $cn $base#]} { set n $base# }
    }
    if {[dict exists $map $x]} {
      # a port keeps its own name: its net must be that one
      if {$x in [dict get $r ports] && [dict get $map $x] ne $x} {
        ::icary::fail [list PEX NODE $x] "pex: $top: port $x is on net [dict get $map $x] of the C-only netlist"
      }
      continue
    }
    if {$n eq ""} {
      ::icary::fail [list PEX NODE $x] "pex: node $x of the RC netlist of $top belongs to no net of its C-only netlist"
    }
    dict set map $x $n
  }
  return $map
}

# _setnet --  map node x to net n (error if it is mapped to another)
proc ::icary::pex::_setnet {mv wv top x n what} {
  upvar 1 $mv map $wv why
  if {[dict exists $map $x] && [dict get $map $x] ne $n} {
    ::icary::fail [list PEX NODE $x] "pex: $top: node $x is on net [dict get $map $x] ([dict get $why $x]) and on net $n ($what)"
  }
  dict set map $x $n
  dict set why $x $what
}

# ideal --  the supply nets of a cell (among its ports) whose resistance is
# shorted: the library's supplies, less those a cell definition names in
# `keepres` (the header switch: the nets it switches).  A cell not in
# cells/cells.tcl (kit cells, sizing variants) keeps none.
proc ::icary::pex::ideal {cell ports} {
  variable supplies
  set keep {}
  if {![catch {::icary::char::cellinfo $cell} info] && [dict exists $info keepres]} {
    set keep [dict get $info keepres]
  }
  return [lmap s $supplies { expr {$s in $ports && $s ni $keep ? $s : [continue]} }]
}

# compose --  the RC netlist: devices and resistors of the extresist netlist
# rtext, its capacitors scaled pair by pair of nets to the C-only netlist
# ctext's totals, the pairs it lacks spread over the sub-nodes (see the
# header); the nets in ideal shorted to their port.
proc ::icary::pex::compose {rtext ctext ideal} {
  set r [parse $rtext "extresist netlist"]
  set c [parse $ctext "C-only netlist"]
  set top [dict get $c top]
  if {[dict get $r top] ne $top || [dict get $r ports] ne [dict get $c ports]} {
    ::icary::fail [list PEX MISMATCH $top] "pex: the two netlists differ in their .subckt line: \"[dict get $r top] [dict get $r ports]\" and \"$top [dict get $c ports]\""
  }
  set map [netmap $c $r]
  foreach s $ideal {
    if {$s ni [dict get $c ports]} { ::icary::fail [list PEX IDEAL $top $s] "pex: $top: supply $s to short is not a port ([dict get $c ports])" }
  }
  # node renaming: a shorted net's sub-nodes become its port
  set ren [dict create]
  dict for {x n} $map { dict set ren $x [expr {$n in $ideal ? $n : $x}] }
  # devices: the same devices in the same order on the same nets
  set rd [dict get $r devices]; set cd [dict get $c devices]
  if {[llength $rd] != [llength $cd]} {
    ::icary::fail [list PEX DEVICES $top] "pex: $top: the extresist netlist has [llength $rd] devices, the C-only one [llength $cd]"
  }
  set out {}
  foreach a $rd b $cd {
    lassign $a an anodes amodel aparams
    lassign $b bn bnodes bmodel bparams
    set anets [lmap x $anodes { dict get $map $x }]
    if {$an ne $bn || $anets ne $bnodes || $amodel ne $bmodel || $aparams ne $bparams} {
      ::icary::fail [list PEX DEVICES $top $an] "pex: $top: device $an differs between the netlists ($anets $amodel / $bnodes $bmodel)"
    }
    lappend out [join [list $an {*}[lmap x $anodes { dict get $ren $x }] $amodel {*}$aparams] " "]
  }
  # resistors, none between two nets; a shorted net's are dropped
  set i 0
  foreach e [dict get $r res] {
    lassign $e a b v
    if {[dict get $map $a] ne [dict get $map $b]} {
      ::icary::fail [list PEX RES $top] "pex: $top: a resistor joins two nets ($a $b)"
    }
    if {[dict get $map $a] in $ideal} continue
    lappend out "R$i $a $b $v"
    incr i
  }
  # weights: each sub-node's share of its net's capacitance in the
  # extresist netlist (capacitors to other nets only)
  set w [dict create]
  dict for {x n} $map { dict set w $n [dict get $ren $x] 0.0 }
  foreach e [dict get $r caps] {
    lassign $e a b v
    if {[dict get $map $a] eq [dict get $map $b]} continue
    foreach x [list $a $b] {
      set n [dict get $map $x]; set y [dict get $ren $x]
      dict set w $n $y [expr {[dict get $w $n $y] + $v}]
    }
  }
  dict for {n sub} $w {
    set sum 0.0
    dict for {y v} $sub { set sum [expr {$sum + $v}] }
    if {$sum <= 0} {
      # no share known: all of it on the net's own node, else its first sub-node
      set y [expr {[dict exists $sub $n] ? $n : [lindex [lsort -dictionary [dict keys $sub]] 0]}]
      dict set w $n [dict create $y 1.0]
    } else {
      set nw [dict create]
      foreach y [lsort -dictionary [dict keys $sub]] {
        set f [expr {[dict get $sub $y] / $sum}]
        if {$f > 0} { dict set nw $y $f }
      }
      dict set w $n $nw
    }
  }
  # capacitors.  Per pair of nets, the C-only total; extresist's own
  # capacitors between the two nets, sub-node to sub-node, are scaled to
  # it.  A pair extresist has no capacitor for (it dropped the coupling)
  # is spread over the two weight lists.
  set cpair [dict create]
  foreach e [dict get $c caps] {
    lassign $e a b v
    if {$v == 0} continue
    if {$a eq $b} { ::icary::fail [list PEX SELF $top $a] "pex: $top: the C-only netlist has a capacitor from $a to itself" }
    _add cpair [lsort [list $a $b]] $v
  }
  set rpair [dict create]; set rsum [dict create]
  foreach e [dict get $r caps] {
    lassign $e a b v
    set na [dict get $map $a]; set nb [dict get $map $b]
    if {$na eq $nb || $v == 0} continue
    set x [dict get $ren $a]; set y [dict get $ren $b]
    if {[string compare $x $y] > 0} { lassign [list $y $x] x y }
    set k [lsort [list $na $nb]]
    dict lappend rpair $k [list $x $y $v]
    _add rsum $k $v
  }
  set acc [dict create]
  dict for {k v} $cpair {
    if {[dict exists $rsum $k] && [dict get $rsum $k] > 0} {
      set s [expr {$v / [dict get $rsum $k]}]
      foreach e [dict get $rpair $k] {
        lassign $e x y rv
        _add acc "$x $y" [expr {$s * $rv}]
      }
      continue
    }
    lassign $k a b
    foreach {x y f} [_fill [dict get $w $a] [dict get $w $b]] {
      if {[string compare $x $y] > 0} { lassign [list $y $x] x y }
      _add acc "$x $y" [expr {$f * $v}]
    }
  }
  set i 0
  dict for {k v} $acc {
    lappend out "C$i $k [format %.9g $v]f"
    incr i
  }
  set hdr [list "* RC netlist of $top: devices and resistors of Magic's extresist netlist, each" \
      "* capacitance of the C-only extraction once, on the sub-nodes where extresist put it (::icary::pex::compose);" \
      "* supply resistance shorted: [expr {[llength $ideal] ? [join $ideal { }] : {none}}]" "" \
      ".subckt $top [join [dict get $c ports] { }]"]
  return [join [concat $hdr $out [list .ends]] \n]\n
}

# tolerance --  the gate's tolerance {rel R abs A}, from spec/signoff.tcl pex
proc ::icary::pex::tolerance {} {
  if {[info commands ::icary::spec::signoff] eq ""} {
    source [file join $::icary::root tcl icary spec.tcl]
  }
  set p [dict get [::icary::spec::signoff] pex]
  return [dict create rel [dict get $p net_rel] abs [dict get $p net_abs]]
}

# _kv --  the "key value" lines of a report file (::icary::kvread: an
# error if unreadable or if a line is not of that form), one value a key
# (a key twice is an error, but rc_fail, the last of which is kept)
proc ::icary::pex::_kv {f} {
  if {[catch {::icary::kvread $f} kv]} { ::icary::fail [list PEX REPORT $f] "pex: report $kv" }
  set d {}
  dict for {k vs} $kv {
    if {[llength $vs] > 1 && $k ne "rc_fail"} { ::icary::fail [list PEX REPORT $f] "pex: $f: $k twice" }
    dict set d $k [lindex $vs end]
  }
  return $d
}

# _add --  add v to the number at key k of the dict in variable dv
proc ::icary::pex::_add {dv k v} {
  upvar 1 $dv d
  if {[dict exists $d $k]} { dict set d $k [expr {[dict get $d $k] + $v}] } else { dict set d $k [expr {double($v)}] }
}

# _fill --  a north-west-corner fill of two weight lists (each summing to
# 1): {nodeA nodeB fraction ...} whose fractions add up to each list's.
proc ::icary::pex::_fill {wa wb} {
  set la [dict keys $wa]; set lb [dict keys $wb]
  set ia 0; set ib 0
  set ra [dict get $wa [lindex $la 0]]; set rb [dict get $wb [lindex $lb 0]]
  set out {}
  while {$ia < [llength $la] && $ib < [llength $lb]} {
    set f [expr {min($ra, $rb)}]
    if {$f > 0} { lappend out [lindex $la $ia] [lindex $lb $ib] $f }
    set ra [expr {$ra - $f}]; set rb [expr {$rb - $f}]
    # (the last node of a list takes the rounding rest)
    if {$ra <= 1e-12 && $ia < [llength $la] - 1} { incr ia; set ra [dict get $wa [lindex $la $ia]]; set rb [expr {max($rb, 0.0)}]; continue }
    if {$rb <= 1e-12 && $ib < [llength $lb] - 1} { incr ib; set rb [dict get $wb [lindex $lb $ib]]; set ra [expr {max($ra, 0.0)}]; continue }
    break
  }
  # fractions normalised so that they add up to exactly 1
  set s 0.0
  foreach {x y f} $out { set s [expr {$s + $f}] }
  return [concat {*}[lmap {x y f} $out { list $x $y [expr {$f / $s}] }]]
}

# totals --  per net: capacitance to every other net (fF), and per pair of
# nets "a b" (sorted) the sum of the capacitors between them.
proc ::icary::pex::totals {p map} {
  set nets [dict create]; set pairs [dict create]
  foreach e [dict get $p caps] {
    lassign $e a b v
    set na [dict get $map $a]; set nb [dict get $map $b]
    if {$na eq $nb} continue
    foreach n [list $na $nb] { _add nets $n $v }
    _add pairs [lsort [list $na $nb]] $v
  }
  return [dict create nets $nets pairs $pairs]
}

# check --  the gate: every net's total in the RC netlist rtext within tol
# of the C-only netlist ctext's, and the capacitance between every pair of
# nets too.  tol is {rel R abs A} (fF): |rc - c| <= A + R * c.  Result:
# ok, the per-net rows {net rc c}, the worst relative deviation, and the
# failing items.
proc ::icary::pex::check {rtext ctext tol} {
  set r [parse $rtext "RC netlist"]
  set c [parse $ctext "C-only netlist"]
  foreach k {rel abs} {
    if {![dict exists $tol $k] || ![string is double -strict [dict get $tol $k]] || [dict get $tol $k] < 0} {
      ::icary::fail [list PEX TOL $k] "pex::check: tolerance $k missing or not a number >= 0 (got \"$tol\")"
    }
  }
  set rel [dict get $tol rel]; set abs [dict get $tol abs]
  # C-only nodes map to themselves
  set cmap [dict create]
  foreach n [nets $c] { dict set cmap $n $n }
  set tr [totals $r [netmap $c $r]]
  set tc [totals $c $cmap]
  set bad {}; set rows {}; set worst 0.0
  foreach {kind label} {nets net pairs pair} {
    set keys [lsort -unique [concat [dict keys [dict get $tr $kind]] [dict keys [dict get $tc $kind]]]]
    foreach k $keys {
      set vr [expr {[dict exists $tr $kind $k] ? [dict get $tr $kind $k] : 0.0}]
      set vc [expr {[dict exists $tc $kind $k] ? [dict get $tc $kind $k] : 0.0}]
      if {$kind eq "nets"} { lappend rows [list $k $vr $vc] }
      if {$vc > 0} { set worst [expr {max($worst, abs($vr - $vc) / $vc)}] }
      if {abs($vr - $vc) > $abs + $rel * abs($vc)} {
        lappend bad [format "%s %s: %.5g fF in the RC netlist, %.5g fF in the C-only extraction" $label $k $vr $vc]
      }
    }
  }
  return [dict create ok [expr {[llength $bad] == 0}] rows $rows worst $worst bad $bad \
      npairs [dict size [dict get $tc pairs]] nnets [dict size [dict get $tc nets]]]
}
