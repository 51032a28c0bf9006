# prim.tcl -- ICARY layout primitives, one proc a primitive.
#
# Contract (every proc in ::icary::prim):
#   ::icary::prim::NAME params   -> info dict
#   params  a dict; keys and defaults are in the proc's spec (checked by
#           ::icary::checkparams: unknown key, missing key, range, 0.005 um grid)
#   info    bbox {x1 y1 x2 y2} (nm, all painted layers), ports {NAME {layer box}},
#           cuts {NAME {box ...}} (the cuts that join each node), devices
#           {{model w l nf ports} ...} (what extraction must find), width/height.
# Geometry comes from ::icary::rules::get (the current rule mode, min or
# relaxed) and never from a bare number.  Relaxed mode also asks for
# ::icary::rules::mincuts cuts on every node; a parameter that cannot give
# that is an error naming the smallest value that can.

namespace eval ::icary::prim {
  namespace path ::icary
  variable models {
    nfet {model sky130_fd_pr__nfet_01v8 diff ndiff cont ndc gate nfet pcdiff licon.14}
    pfet {model sky130_fd_pr__pfet_01v8_hvt diff pdiff cont pdc gate pfethvt pcdiff licon.9}
  }
}

proc ::icary::prim::R {id} { return [::icary::rules::get $id] }

# Parameter spec shared by the two MOS primitives.
proc ::icary::prim::mos_spec {} {
  set mingrid [::icary::um $::icary::grid_nm]
  return [list \
    x    [list default 0 type double grid $mingrid desc "lower-left x of the diffusion (um)"] \
    y    [list default 0 type double grid $mingrid desc "lower-left y of the diffusion (um)"] \
    w    [list default 0.65 type double min [::icary::um [::icary::rules::min difftap.2]] max 100 \
            grid $mingrid rule difftap.2 desc "finger width (um)"] \
    l    [list default 0.15 type double min [::icary::um [::icary::rules::min poly.1a]] max 20 \
            grid $mingrid rule poly.1a desc "gate length (um)"] \
    nf   [list default 1 type int min 1 max 64 desc "number of fingers"] \
    contacts [list default max type enum values {max min} \
            desc "cuts per source/drain strip and on the gate: as many as fit, or the mode minimum"] \
    name [list default M type name desc "label prefix"] \
  ]
}

# ::icary::prim::sd_widths --  widths (nm) of a contacted source/drain strip
#   between two gates of length l (nm) and at a diffusion end, current mode:
#   cut + licon.11 each side, poly.2 between gates, li strips li.3 apart;
#   poly.7 and licon.5c at the ends.
proc ::icary::prim::sd_widths {l} {
  set c [R licon.1]
  set liw [expr {max($c, [R li.1])}]
  set sdin [expr {max(2 * [R licon.11] + $c, [R poly.2], $liw + [R li.3] - $l)}]
  set sdend [expr {max([R poly.7], [R licon.11] + $c + [R licon.5c])}]
  return [list $sdin $sdend]
}

# ::icary::prim::nfet --  fingered sky130_fd_pr__nfet_01v8 (see mos).
proc ::icary::prim::nfet {params} { return [mos nfet $params] }

# ::icary::prim::pfet --  fingered sky130_fd_pr__pfet_01v8_hvt in its own nwell.
proc ::icary::prim::pfet {params} { return [mos pfet $params] }

# ::icary::prim::mos --
#   Horizontal diffusion, vertical poly fingers, shared source/drain strips
#   (strips 0,2,4.. are S, 1,3,.. are D).  S strips join on an li bus below
#   the diffusion, D strips on an li bus above it, the fingers on a poly bar
#   above the D bus with its poly contacts and li pad G.  Ports S, D, G (li),
#   named <name>_S etc.  The body is not tapped here: use guardring/tapstrip.
proc ::icary::prim::mos {kind params} {
  variable models
  set who "prim::$kind"
  set p [checkparams $who [mos_spec] $params]
  set name [dict get $p name]
  set m [dict get $models $kind]
  set x0 [nm [dict get $p x]]
  set y0 [nm [dict get $p y]]
  set w  [nm [dict get $p w]]
  set l  [nm [dict get $p l]]
  set nf [dict get $p nf]
  set c  [R licon.1]
  set need [::icary::rules::mincuts]
  set liw [expr {max($c, [R li.1])}]

  # Cuts across the finger width.
  set e5a [R licon.5a]
  set sp  [R licon.2]
  lassign [::icary::draw::fit [expr {$w - 2 * $e5a}] $c $sp] ncut
  if {$ncut < $need} {
    set wmin [expr {2 * $e5a + $need * $c + ($need - 1) * $sp}]
    set wmin [expr {max($wmin, [::icary::rules::min difftap.2])}]
    fail [list PARAM RANGE w] "$who: parameter w=[dict get $p w] is below the minimum [um $wmin] for $need cut(s) per strip in [::icary::rules::mode] mode (licon.5a, licon.2); allowed [um $wmin]..100 on a 0.005 um grid"
  }
  if {[dict get $p contacts] eq "min"} { set ncut $need }

  # Along x: end strips, inner strips, gates.
  lassign [sd_widths $l] sdin sdend
  set pitch [expr {$l + $sdin}]
  set len [expr {2 * $sdend + $nf * $l + ($nf - 1) * $sdin}]
  set gx {}
  for {set i 0} {$i < $nf} {incr i} { lappend gx [expr {$sdend + $i * $pitch}] }
  set cx {}
  lappend cx [expr {[lindex $gx 0] - [R licon.11] - $c}]
  for {set i 1} {$i < $nf} {incr i} {
    lappend cx [::icary::draw::snap [expr {[lindex $gx $i-1] + $l + ($sdin - $c) / 2}]]
  }
  lappend cx [expr {[lindex $gx end] + $l + [R licon.11]}]

  # Cut rows in y, centred in the diffusion.
  lassign [::icary::draw::fit [expr {$w - 2 * $e5a}] $c $sp] nfit yoff ypitch
  set ylo [expr {$e5a + [::icary::draw::snap [expr {($w - 2 * $e5a - ($ncut * $c + ($ncut - 1) * $sp)) / 2}]]}]
  set yhi [expr {$ylo + $ncut * $c + ($ncut - 1) * $sp}]
  set stripbot [expr {$ylo - [R li.5]}]
  set striptop [expr {$yhi + [R li.5]}]
  set sbus2 [expr {$stripbot - [R li.3]}]
  set sbus1 [expr {$sbus2 - $liw}]
  set dbus1 [expr {$striptop + [R li.3]}]
  set dbus2 [expr {$dbus1 + $liw}]

  # Gate bar and its poly contacts.
  set pcy1 [expr {max($w + [R [dict get $m pcdiff]], $dbus2 + [R li.3] + [::icary::draw::snapup [expr {($liw - $c) / 2}]])}]
  set bary1 [expr {$pcy1 - [R licon.8]}]
  set bary2 [expr {$pcy1 + $c + [R licon.8]}]
  set bx1 [lindex $gx 0]
  set bx2 [expr {[lindex $gx end] + $l}]
  set npc [expr {[dict get $p contacts] eq "min" ? $need : 0}]
  set e8a [R licon.8a]
  lassign [::icary::draw::fit [expr {$bx2 - $bx1 - 2 * $e8a}] $c $sp] nfitpc
  if {$nfitpc < $need} {
    set grow [expr {$need * $c + ($need - 1) * $sp + 2 * $e8a - ($bx2 - $bx1)}]
    set grow [::icary::draw::snapup [expr {($grow + 1) / 2}]]
    set bx1 [expr {$bx1 - $grow}]
    set bx2 [expr {$bx2 + $grow}]
  }

  set T [list apply {{x0 y0 b} {lassign $b a c d e
    list [expr {$x0 + $a}] [expr {$y0 + $c}] [expr {$x0 + $d}] [expr {$y0 + $e}]}} $x0 $y0]

  set start [::icary::draw::mark]
  set diffbox [{*}$T [list 0 0 $len $w]]
  if {$kind eq "pfet"} {
    set e [R difftap.8]
    lassign $diffbox a b cc d
    ::icary::draw::rect nwell [expr {$a - $e}] [expr {$b - $e}] [expr {$cc + $e}] [expr {$d + $e}]
  }
  ::icary::draw::rect [dict get $m diff] {*}$diffbox
  set pbot [expr {-[R poly.8]}]
  foreach g $gx {
    ::icary::draw::rect poly {*}[{*}$T [list $g $pbot [expr {$g + $l}] $bary2]]
    if {$kind eq "pfet"} {
      ::icary::draw::rect [dict get $m gate] {*}[{*}$T [list $g 0 [expr {$g + $l}] $w]]
    }
  }
  ::icary::draw::rect poly {*}[{*}$T [list $bx1 $bary1 $bx2 $bary2]]

  set cuts {S {} D {} G {}}
  set ports {}
  # Source/drain strips.
  set sx {}
  set dx {}
  for {set j 0} {$j <= $nf} {incr j} {
    set x [lindex $cx $j]
    set term [expr {$j % 2 ? "D" : "S"}]
    for {set k 0} {$k < $ncut} {incr k} {
      set y [expr {$ylo + $k * ($c + $sp)}]
      set b [::icary::draw::cut [dict get $m cont] {*}[lrange [{*}$T [list $x $y 0 0]] 0 1]]
      dict lappend cuts $term $b
    }
    set lx1 [::icary::draw::snap [expr {$x - ($liw - $c) / 2}]]
    set lx2 [expr {$lx1 + $liw}]
    if {$term eq "S"} {
      ::icary::draw::rect li {*}[{*}$T [list $lx1 $sbus1 $lx2 $striptop]]
      lappend sx $lx1 $lx2
    } else {
      ::icary::draw::rect li {*}[{*}$T [list $lx1 $stripbot $lx2 $dbus2]]
      lappend dx $lx1 $lx2
    }
  }
  set sb [{*}$T [list [tcl::mathfunc::min {*}$sx] $sbus1 [tcl::mathfunc::max {*}$sx] $sbus2]]
  set db [{*}$T [list [tcl::mathfunc::min {*}$dx] $dbus1 [tcl::mathfunc::max {*}$dx] $dbus2]]
  ::icary::draw::rect li {*}$sb
  ::icary::draw::rect li {*}$db
  # Poly contacts on the bar.
  set pcx1 [expr {$bx1 + $e8a}]
  set pcx2 [expr {$bx2 - $e8a}]
  lassign [::icary::draw::fit [expr {$pcx2 - $pcx1}] $c $sp] nfitpc pcoff
  if {$npc == 0} { set npc $nfitpc }
  set used [expr {$npc * $c + ($npc - 1) * $sp}]
  set pcx1 [expr {$pcx1 + [::icary::draw::snap [expr {($pcx2 - $pcx1 - $used) / 2}]]}]
  for {set k 0} {$k < $npc} {incr k} {
    set b [::icary::draw::cut pc {*}[lrange [{*}$T [list [expr {$pcx1 + $k * ($c + $sp)}] $pcy1 0 0]] 0 1]]
    dict lappend cuts G $b
  }
  set gy1 [::icary::draw::snap [expr {$pcy1 - ($liw - $c) / 2}]]
  set gb [{*}$T [list [expr {$pcx1 - [R li.5]}] $gy1 [expr {$pcx1 + $used + [R li.5]}] [expr {$gy1 + $liw}]]]
  ::icary::draw::rect li {*}$gb

  dict set ports S [list li $sb]
  dict set ports D [list li $db]
  dict set ports G [list li $gb]
  foreach t {S D G} {
    ::icary::draw::label ${name}_$t li {*}[lindex [dict get $ports $t] 1]
  }
  set bbox [::icary::draw::extent $start]
  return [dict create kind $kind name $name bbox $bbox ports $ports cuts $cuts \
    diff $diffbox \
    devices [list [list [dict get $m model] [dict get $p w] [dict get $p l] $nf \
      [list D ${name}_D G ${name}_G S ${name}_S]]]]
}

# ::icary::prim::_ring_spec / guardring --
#   A closed tap ring (ptap: substrate, ntap: nwell) around the box x1 y1 x2 y2
#   (um, usually a device's bbox) at a distance gap; li over the ring, one
#   label <name> on its bottom side.  ntap rings bring their nwell (difftap.10).
proc ::icary::prim::guardring {params} {
  set who prim::guardring
  set p [checkparams $who [list \
    x1 {required 1 type double grid 0.005 desc "inner box left (um)"} \
    y1 {required 1 type double grid 0.005 desc "inner box bottom (um)"} \
    x2 {required 1 type double grid 0.005 desc "inner box right (um)"} \
    y2 {required 1 type double grid 0.005 desc "inner box top (um)"} \
    type {default ptap type enum values {ptap ntap} desc "tap kind"} \
    gap {default 0 type double min 0 max 10 grid 0.005 desc "extra space beyond the rule gap (um)"} \
    name {default B type name desc "label"} \
  ] $params]
  set name [dict get $p name]
  set x1 [nm [dict get $p x1]]; set y1 [nm [dict get $p y1]]
  set x2 [nm [dict get $p x2]]; set y2 [nm [dict get $p y2]]
  if {$x2 <= $x1 || $y2 <= $y1} {
    fail [list PARAM RANGE x2] "$who: inner box ($x1 $y1 $x2 $y2) nm is empty; x2 must exceed x1 and y2 exceed y1"
  }
  set c [R licon.1]
  set tw [expr {max([R difftap.1], $c + 2 * [R licon.5a])}]
  set liw [expr {max($c, [R li.1])}]
  set g [expr {max([R difftap.3], [R li.3], [R poly.5]) + [nm [dict get $p gap]]}]
  set ix1 [expr {$x1 - $g}]; set iy1 [expr {$y1 - $g}]
  set ix2 [expr {$x2 + $g}]; set iy2 [expr {$y2 + $g}]
  set ox1 [expr {$ix1 - $tw}]; set oy1 [expr {$iy1 - $tw}]
  set ox2 [expr {$ix2 + $tw}]; set oy2 [expr {$iy2 + $tw}]
  set type [dict get $p type]
  set cont [expr {$type eq "ptap" ? "psc" : "nsc"}]
  set start [::icary::draw::mark]
  if {$type eq "ntap"} {
    set e [R difftap.10]
    ::icary::draw::rect nwell [expr {$ox1 - $e}] [expr {$oy1 - $e}] [expr {$ox2 + $e}] [expr {$oy2 + $e}]
  }
  set sides [list \
    [list $ox1 $oy1 $ox2 $iy1] [list $ox1 $iy2 $ox2 $oy2] \
    [list $ox1 $iy1 $ix1 $iy2] [list $ix2 $iy1 $ox2 $iy2]]
  foreach s $sides { ::icary::draw::rect $type {*}$s }
  set cuts {}
  set e7 [R licon.7]
  set sp [R licon.2]
  set d [::icary::draw::snap [expr {($liw - $c) / 2}]]
  set lo [expr {($tw - $c) / 2}]
  lassign $sides bot top lft rgt
  # cuts: horizontal sides between the corners, vertical sides likewise
  foreach s [list $bot $top] {
    lassign $s a b cc dd
    set cy [expr {$b + [::icary::draw::snap $lo]}]
    lappend cuts {*}[::icary::draw::cutarray $cont [expr {$ix1 + $e7}] $cy [expr {$ix2 - $e7}] [expr {$cy + $c}] $sp]
    ::icary::draw::rect li $a [expr {$cy - $d}] $cc [expr {$cy - $d + $liw}]
  }
  foreach s [list $lft $rgt] {
    lassign $s a b cc dd
    set cxx [expr {$a + [::icary::draw::snap $lo]}]
    lappend cuts {*}[::icary::draw::cutarray $cont $cxx [expr {$iy1 + $e7}] [expr {$cxx + $c}] [expr {$iy2 - $e7}] $sp]
    ::icary::draw::rect li [expr {$cxx - $d}] $oy1 [expr {$cxx - $d + $liw}] $oy2
  }
  set lb [list $ox1 [expr {$oy1 + [::icary::draw::snap $lo] - $d}] $ox2 [expr {$oy1 + [::icary::draw::snap $lo] - $d + $liw}]]
  ::icary::draw::label $name li {*}$lb
  return [dict create kind guardring bbox [::icary::draw::extent $start] ports [list $name [list li $lb]] \
    cuts [list $name $cuts] devices {} inner [list $ix1 $iy1 $ix2 $iy2]]
}

# ::icary::prim::tapstrip --
#   A tap strip (ptap or ntap) of length len at x,y (lower-left, um), running
#   along x (orient h) or y (orient v), one row of cuts (licon.7 at the ends;
#   the tap is one cut wide, as the kit's taps are), li on top and, with
#   met1 1, mcons and a met1 strip over it.  ntap strips bring their nwell
#   (difftap.10 around, at least nwell.1 wide).
proc ::icary::prim::tapstrip {params} {
  set who prim::tapstrip
  set c [R licon.1]
  set e7 [R licon.7]
  set need [::icary::rules::mincuts]
  set tw [expr {max([R difftap.1], $c)}]
  # shortest strip: the cuts with licon.7 at both ends, and the tap area rule
  set lmin [expr {max(2 * $e7 + $need * $c + ($need - 1) * [R licon.2], \
                      [::icary::draw::snapup [expr {ceil(double([R nsd.10b]) / $tw)}]])}]
  set p [checkparams $who [list \
    x {default 0 type double grid 0.005 desc "lower-left x (um)"} \
    y {default 0 type double grid 0.005 desc "lower-left y (um)"} \
    len [list default 1.0 type double min [um $lmin] max 1000 grid 0.005 rule "licon.7, nsd.10b" \
      desc "strip length (um)"] \
    orient {default h type enum values {h v} desc "h: along x, v: along y"} \
    type {default ptap type enum values {ptap ntap} desc "tap kind"} \
    met1 {default 1 type bool desc "add mcons and a met1 strip"} \
    name {default B type name desc "label"} \
    label {default 1 type bool desc "put a port label on it"} \
  ] $params]
  set name [dict get $p name]
  set x0 [nm [dict get $p x]]; set y0 [nm [dict get $p y]]
  set len [nm [dict get $p len]]
  set type [dict get $p type]
  set cont [expr {$type eq "ptap" ? "psc" : "nsc"}]
  set liw [expr {max($c, [R li.1])}]
  set met1 [dict get $p met1]
  # u runs along the strip, v across it; T maps a {u1 v1 u2 v2} box to x,y
  if {[dict get $p orient] eq "h"} {
    set T [list apply {{x0 y0 b} {lassign $b u1 v1 u2 v2
      list [expr {$x0 + $u1}] [expr {$y0 + $v1}] [expr {$x0 + $u2}] [expr {$y0 + $v2}]}} $x0 $y0]
  } else {
    set T [list apply {{x0 y0 b} {lassign $b u1 v1 u2 v2
      list [expr {$x0 + $v1}] [expr {$y0 + $u1}] [expr {$x0 + $v2}] [expr {$y0 + $u2}]}} $x0 $y0]
  }
  set span $tw
  if {$met1} {
    # mcon row: li covers it (ct.4), met1 m1.4 across and m1.5 along
    set m1w [expr {max([R m1.1], [R ct.1] + 2 * [R m1.4])}]
    set liw [expr {max($liw, [R ct.1] + 2 * [R ct.4])}]
    set span [expr {max($tw, $m1w, $liw)}]
    set e15 [R m1.5]
    set lmin2 [expr {2 * $e15 + $need * [R ct.1] + ($need - 1) * [R ct.2]}]
    if {$len < $lmin2} {
      fail [list PARAM RANGE len] "$who: parameter len=[dict get $p len] is below the minimum [um $lmin2] for $need mcon(s) in [::icary::rules::mode] mode (m1.5, ct.2)"
    }
  }
  set mid [::icary::draw::snap [expr {$span / 2}]]
  set tv1 [expr {$mid - $tw / 2}]
  set tv1 [::icary::draw::snap $tv1]
  set start [::icary::draw::mark]
  if {$type eq "ntap"} {
    set e [R difftap.10]
    set ev [expr {max($e, [::icary::draw::snapup [expr {([R nwell.1] - $tw + 1) / 2}]])}]
    ::icary::draw::rect nwell {*}[{*}$T [list [expr {-$e}] [expr {$tv1 - $ev}] [expr {$len + $e}] [expr {$tv1 + $tw + $ev}]]]
  }
  ::icary::draw::rect $type {*}[{*}$T [list 0 $tv1 $len [expr {$tv1 + $tw}]]]
  # cuts: one row along u, centred
  set cv1 [::icary::draw::snap [expr {$mid - $c / 2}]]
  lassign [::icary::draw::fit [expr {$len - 2 * $e7}] $c [R licon.2]] n off pitch
  set cuts {}
  for {set k 0} {$k < $n} {incr k} {
    set u [expr {$e7 + $off + $k * $pitch}]
    lappend cuts [::icary::draw::cut $cont {*}[lrange [{*}$T [list $u $cv1 0 0]] 0 1]]
  }
  set lv1 [::icary::draw::snap [expr {$mid - $liw / 2}]]
  set lb [{*}$T [list 0 $lv1 $len [expr {$lv1 + $liw}]]]
  ::icary::draw::rect li {*}$lb
  set port [list li $lb]
  set mcuts {}
  if {$met1} {
    set mv1 [::icary::draw::snap [expr {$mid - $m1w / 2}]]
    set mb [{*}$T [list 0 $mv1 $len [expr {$mv1 + $m1w}]]]
    set mcv1 [::icary::draw::snap [expr {$mid - [R ct.1] / 2}]]
    lassign [::icary::draw::fit [expr {$len - 2 * $e15}] [R ct.1] [R ct.2]] n off pitch
    for {set k 0} {$k < $n} {incr k} {
      set u [expr {$e15 + $off + $k * $pitch}]
      lappend mcuts [::icary::draw::cut mcon {*}[lrange [{*}$T [list $u $mcv1 0 0]] 0 1]]
    }
    ::icary::draw::rect met1 {*}$mb
    set port [list met1 $mb]
  }
  if {[dict get $p label]} {
    ::icary::draw::label $name [lindex $port 0] {*}[lindex $port 1]
  }
  return [dict create kind tapstrip bbox [::icary::draw::extent $start] ports [list $name $port] \
    cuts [list $name $cuts ${name}_mcon $mcuts] devices {} width $span]
}

# ::icary::prim::viastack_levels --  per cut level of the stack: type,
#   spacing, enclosure on all sides, enclosure in one direction, {lower upper}
#   layers, the upper metal's width and area rules (current mode, nm).
proc ::icary::prim::viastack_levels {} {
  return [list \
    [list mcon [R ct.2] [expr {max([R ct.4], [R m1.4])}] [expr {max([R ct.4], [R m1.5])}] \
      {li met1} m1.1 m1.6] \
    [list via1 [R via.2] [expr {max([R via.4a], [R m2.4])}] [expr {max([R via.5a], [R m2.5])}] \
      {met1 met2} m2.1 m2.6] \
    [list via2 [R via2.2] [expr {max([R via2.4], [R m3.4])}] [expr {max([R via2.5], [R m3.4])}] \
      {met2 met3} m3.1 m3.6] \
  ]
}

# ::icary::prim::viastack_minlen --  shortest long side (nm) of a stack from
#   BOTTOM to TOP holding the mode's cut count on every level.
proc ::icary::prim::viastack_minlen {bottom top} {
  set lev0 [dict get {li 0 met1 1 met2 2} $bottom]
  set nlev [dict get {met1 1 met2 2 met3 3} $top]
  set need [::icary::rules::mincuts]
  set len 0
  foreach lev [lrange [viastack_levels] $lev0 $nlev-1] {
    lassign $lev type sp eall edir
    set s [::icary::draw::cutsize $type]
    set len [expr {max($len, 2 * $edir + $need * $s + ($need - 1) * $sp)}]
  }
  return $len
}

# ::icary::prim::viastack --
#   bottom (li1 by default) -> mcon -> met1 -> via -> met2 -> via2 -> met3 over
#   a w x h footprint at x,y (lower-left, um); top picks the last metal.  Each
#   level holds a full array of cuts; each metal encloses its cuts by the
#   all-sides rule across the footprint and by the one-direction rule along
#   its longer side.  Port <name> on the top metal.
proc ::icary::prim::viastack {params} {
  set who prim::viastack
  set p [checkparams $who [list \
    x {default 0 type double grid 0.005 desc "lower-left x (um)"} \
    y {default 0 type double grid 0.005 desc "lower-left y (um)"} \
    w {default 0.6 type double min 0.14 max 100 grid 0.005 desc "footprint width (um)"} \
    h {default 0.6 type double min 0.14 max 100 grid 0.005 desc "footprint height (um)"} \
    bottom {default li type enum values {li met1 met2} desc "bottom layer"} \
    top {default met3 type enum values {met1 met2 met3} desc "top metal"} \
    name {default V type name desc "label"} \
    label {default 1 type bool desc "put a port label on it"} \
  ] $params]
  set name [dict get $p name]
  set x0 [nm [dict get $p x]]; set y0 [nm [dict get $p y]]
  set w [nm [dict get $p w]]; set h [nm [dict get $p h]]
  set top [dict get $p top]
  set levels [viastack_levels]
  set nlev [dict get {met1 1 met2 2 met3 3} $top]
  set lev0 [dict get {li 0 met1 1 met2 2} [dict get $p bottom]]
  if {$lev0 >= $nlev} {
    fail [list PARAM RANGE bottom] "$who: parameter bottom=[dict get $p bottom] must lie below top=$top"
  }
  set need [::icary::rules::mincuts]
  set along [expr {$h >= $w ? "h" : "w"}]
  # check the footprint against every level before painting anything
  foreach lev [lrange $levels $lev0 $nlev-1] {
    lassign $lev type sp eall edir layers wrule arule
    set s [::icary::draw::cutsize $type]
    foreach k {w h} {
      set e [expr {$k eq $along ? $edir : $eall}]
      set vmin [expr {max(2 * $e + $s, [R $wrule])}]
      if {[set $k] < $vmin} {
        fail [list PARAM RANGE $k] "$who: parameter $k=[um [set $k]] is below the minimum [um $vmin] for a $type level in [::icary::rules::mode] mode ($wrule and enclosures); allowed [um $vmin]..100 on a 0.005 um grid"
      }
    }
    set lon [set $along]
    set two [expr {2 * $edir + $need * $s + ($need - 1) * $sp}]
    if {$lon < $two} {
      fail [list PARAM RANGE $along] "$who: parameter $along=[um $lon] holds fewer than $need $type cut(s) in [::icary::rules::mode] mode; allowed [um $two]..100"
    }
    set amin [R $arule]
    if {double($w) * $h < $amin} {
      fail [list PARAM RANGE w] "$who: footprint [um $w] x [um $h] is below the $arule area [format %.4f [expr {$amin / 1e6}]] um^2 in [::icary::rules::mode] mode"
    }
  }
  set start [::icary::draw::mark]
  lassign [list $x0 $y0 [expr {$x0 + $w}] [expr {$y0 + $h}]] a b cc d
  set box [list $a $b $cc $d]
  set cuts {}
  ::icary::draw::rect [lindex $levels $lev0 4 0] {*}$box
  foreach lev [lrange $levels $lev0 $nlev-1] {
    lassign $lev type sp eall edir layers
    ::icary::draw::rect [lindex $layers 1] {*}$box
    lassign [expr {$along eq "h" ? [list $eall $edir] : [list $edir $eall]}] ex ey
    dict set cuts $type [::icary::draw::cutarray $type [expr {$a + $ex}] [expr {$b + $ey}] \
      [expr {$cc - $ex}] [expr {$d - $ey}] $sp]
  }
  if {[dict get $p label]} { ::icary::draw::label $name $top {*}$box }
  return [dict create kind viastack bbox [::icary::draw::extent $start] ports [list $name [list $top $box]] \
    cuts $cuts devices {}]
}
