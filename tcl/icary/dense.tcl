# dense.tcl -- cells drawn as columns on shared diffusion, gates contacted in
# the band between the n and p diffusions.
#
# ::icary::dense::draw spec -> info
#
# logic.tcl draws each gate as its own diffusion segment with its poly pads
# beside the diffusion; a flip-flop drawn that way is three times the kit's
# area (issue 30).  Here a run is one diffusion from its first strip to its
# last, a row of columns (gates) and strips (source/drain) in turn:
#   {strip n D p D} {col g ckn side n} {strip n m p -} {col g cks} ...
# A column is a full gate (side np: the same net over the n and the p
# diffusion) or a one-sided gate (side n or p: poly over one diffusion only;
# the other diffusion runs on under it, so its strips left and right must
# carry the same net there).  A column's gate is contacted by a poly pad in
# the middle band at its own x (pad 0: no pad; the gate is joined to another
# column by a poly bar, bar NAME).  A strip names its net on each side ("-":
# no contact); n and p the same signal makes a cross strip, one li strip
# through the band.  Power strips run their li into the VGND / VPWR rails;
# KAPWR strips climb to the KAPWR met2 track (logic::_kapwr).
#
# Elements are placed left to right at the least x that keeps every rule of
# tech/rules.tcl against everything placed before (poly, contacts, li, met1,
# met2, diffusion of another run); the widths of the strips follow.  Wiring
# is named in the spec and drawn with the elements or after them:
#   strip taps {{y m1|m2} ...}   li up or down to y, mcon (m1) and via1 (m2)
#   strip vert {NET y1 y2}       a met1 bar at the strip's x (over its li)
#   col land m1|m2               mcon (and via1) on the pad
#   col vert y                   a met1 bar from the pad to y
#   spans {{m1|m2 NET y A B} ...} horizontal met1/met2 from element A to B,
#                                drawn last (their height is chosen clear
#                                of what lies between; DRC is the check)
# spec keys: runs, spans, pins {NET dir ...}, labels, l, wn, wp.
# info: width (nm), sites, pins {NET {li box}}, cuts {NET {{type box} ...}}.

namespace eval ::icary::dense {
  namespace path ::icary
}

proc ::icary::dense::R {id} { return [::icary::rules::get $id] }
proc ::icary::dense::T {k} { return [::icary::template::get $k] }

# Spacing (nm) that the rules ask between two shapes, "" for none.
#   layers: poly pc licon li mcon met1 via met2 diff
proc ::icary::dense::_space {a b} {
  set pair [lsort [list [lindex $a 0] [lindex $b 0]]]
  set same [expr {[lindex $a 1] eq [lindex $b 1]}]
  switch -- [join $pair /] {
    poly/poly   { return [R poly.2] }
    licon/poly  { return [R licon.11] }
    licon/licon - licon/pc - pc/pc { return [R licon.2] }
    li/li       { return [expr {$same ? "" : [R li.3]}] }
    mcon/mcon   { return [expr {$same ? "" : [R ct.2]}] }
    met1/met1   { return [expr {$same ? "" : [R m1.2]}] }
    via/via     { return [expr {$same ? "" : [R via.2]}] }
    met2/met2   { return [expr {$same ? "" : [R m2.2]}] }
    diff/diff   { return [R difftap.3] }
    diff/poly   { return [R poly.4] }
    diff/pc     { return [R licon.9] }
    phvt/psvt   { return [expr {[R hvtp.3] + [R hvtp.4]}] }
    nlvt/nsvt   { return [expr {[R lvtn.4b] + [R lvtn.3b]}] }
    nlvt/psvt   { return [expr {[R lvtn.4b] + [R lvtn.3b]}] }
    nlvt/phvt   { return [expr {[R lvtn.4b] + [R lvtn.9] + [R hvtp.3]}] }
  }
  return ""
}

# Least x offset for SHAPES (relative) against PLACED (absolute): every
# pair on ruled layers that comes within the rule vertically must be the
# rule apart horizontally, the new shape to the right.
proc ::icary::dense::_fit {shapes placed x0} {
  set x $x0
  foreach s $shapes {
    lassign $s la na sx1 sy1 sx2 sy2
    foreach t $placed {
      lassign $t lb nb tx1 ty1 tx2 ty2
      set d [_space [list $la $na] [list $lb $nb]]
      if {$d eq ""} continue
      if {$sy1 >= $ty2 + $d || $ty1 >= $sy2 + $d} continue
      set x [expr {max($x, $tx2 + $d - $sx1)}]
    }
  }
  return [::icary::draw::snapup $x]
}

proc ::icary::dense::_shift {shapes dx} {
  return [lmap s $shapes {lassign $s l n a b c d; list $l $n [expr {$a + $dx}] $b [expr {$c + $dx}] $d}]
}

proc ::icary::dense::_power {net} { return [expr {$net in {VGND VPWR KAPWR}}] }

# Check the spec and fill in defaults; returns the runs as lists of item
# dicts (widths and lengths in nm).
proc ::icary::dense::_spec {who spec} {
  set p [checkparams $who {
    runs   {required 1 type list desc "list of runs {items {...} ?wn um? ?wp um?}"}
    spans  {default {} type list desc "{m1|m2 NET y A B} horizontal wires between elements"}
    pins   {default {} type list desc "NET input|output ... to label"}
    labels {default {} type list desc "internal nets to name by a text label"}
    l      {default 0.15 type double min 0.15 max 1 grid 0.005 rule poly.1a desc "gate length (um)"}
    wn     {default 0.55 type double min 0.42 max 0.74 grid 0.005 rule "difftap.2; a pad between strips needs licon.14 + li.3 above the ndiff" desc "nfet width (um)"}
    wp     {default 0.84 type double min 0.42 max 1.12 grid 0.005 rule "difftap.2, VPWR li rail" desc "pfet width (um)"}
  } $spec]
  set colspec {
    kind {default col type enum values {col} desc "item kind"}
    name {default "" type list desc "element name (for spans, bars)"}
    g    {required 1 type name desc "gate net"}
    side {default np type enum values {np n p} desc "np: full gate; n or p: over one diffusion only"}
    wn   {default 0 type double min 0 max 0.74 grid 0.005 desc "nfet width (um), 0: the run's"}
    wp   {default 0 type double min 0 max 1.12 grid 0.005 desc "pfet width (um), 0: the run's"}
    l    {default 0 type double min 0 max 1 grid 0.005 desc "gate length (um), 0: the spec's"}
    pad  {default 1 type bool desc "poly pad at the column"}
    pady {default 0 type double min 0 max 3.33 grid 0.005 desc "pad contact bottom (um), 0: the lowest legal"}
    land {default none type enum values {none m1 m2} desc "mcon (m1) and via1 (m2) on the pad"}
    vert {default "" type list desc "met1 bar from the pad centre to this height (um)"}
    vert2 {default "" type list desc "met2 bar from the pad centre to this height (um)"}
    bar  {default "" type list desc "name of a column whose pad this gate joins by a poly bar"}
    fp   {default hvt type enum values {hvt svt} desc "pfet flavour: hvt pfet_01v8_hvt, svt pfet_01v8"}
    fn   {default svt type enum values {svt lvt} desc "nfet flavour: svt nfet_01v8, lvt nfet_01v8_lvt"}
  }
  set stripspec {
    kind {default strip type enum values {strip} desc "item kind"}
    name {default "" type list desc "element name"}
    n    {required 1 type list desc "net of the n side, - for no contact"}
    p    {required 1 type list desc "net of the p side, - for no contact"}
    taps {default {} type list desc "{y m1|m2} connections of the strip's li"}
    vert {default "" type list desc "{NET y1 y2} met1 bar at the strip's x"}
    vert2 {default "" type list desc "{NET y1 y2} met2 bar at the strip's x"}
    gap  {default 0 type double min 0 max 2 grid 0.005 desc "extra room left of the strip's contacts (um)"}
  }
  set runs {}
  set r 0
  foreach run [dict get $p runs] {
    incr r
    set rp [checkparams "$who: run $r" {
      items {required 1 type list desc "strips and columns in turn"}
      wn {default 0 type double min 0 max 0.74 grid 0.005 desc "nfet width (um), 0: the spec's"}
      wp {default 0 type double min 0 max 1.12 grid 0.005 desc "pfet width (um), 0: the spec's"}
      padrow {default 0 type bool desc "every pad of the run at one height (the highest any of them needs)"}
    } $run]
    set wn [expr {[dict get $rp wn] > 0 ? [dict get $rp wn] : [dict get $p wn]}]
    set wp [expr {[dict get $rp wp] > 0 ? [dict get $rp wp] : [dict get $p wp]}]
    set items {}
    set i 0
    foreach it [dict get $rp items] {
      incr i
      set k [expr {[dict exists $it kind] ? [dict get $it kind] : ""}]
      if {$k eq "col"} {
        set c [checkparams "$who: run $r item $i (col)" $colspec $it]
        foreach {key def} [list wn $wn wp $wp l [dict get $p l]] {
          if {[dict get $c $key] == 0} { dict set c $key $def }
        }
        foreach key {wn wp l pady} { dict set c $key [nm [dict get $c $key]] }
        if {[dict get $c wn] < [R difftap.2] || [dict get $c wp] < [R difftap.2] || [dict get $c l] < [R poly.1a]} {
          fail [list PARAM RANGE wn] "$who: run $r item $i: wn=[um [dict get $c wn]] wp=[um [dict get $c wp]] l=[um [dict get $c l]] below difftap.2 / poly.1a ([um [R difftap.2]], [um [R poly.1a]])"
        }
        if {[expr {$i % 2}]} { fail [list PARAM RANGE items] "$who: run $r item $i is a column where a strip belongs (strips and columns alternate, a strip first and last)" }
        lappend items $c
      } elseif {$k eq "strip"} {
        set s [checkparams "$who: run $r item $i (strip)" $stripspec $it]
        dict set s gap [nm [dict get $s gap]]
        if {!($i % 2)} { fail [list PARAM RANGE items] "$who: run $r item $i is a strip where a column belongs (strips and columns alternate, a strip first and last)" }
        lappend items $s
      } else {
        fail [list PARAM RANGE items] "$who: run $r item $i: kind \"$k\"; allowed col, strip"
      }
    }
    if {[llength $items] < 3 || !([llength $items] % 2)} {
      fail [list PARAM RANGE items] "$who: run $r has [llength $items] items; a run is strip, column, strip ... strip"
    }
    foreach e {0 end} {
      set s [lindex $items $e]
      if {"-" in [list [dict get $s n] [dict get $s p]]} {
        fail [list PARAM RANGE items] "$who: run $r: an end strip must be contacted on both sides (n [dict get $s n], p [dict get $s p])"
      }
    }
    # a one-sided column: the other diffusion runs on under it, so the
    # strips either side must not name two nets there
    for {set j 1} {$j < [llength $items]} {incr j 2} {
      set c [lindex $items $j]
      set other [dict get {np "" n p p n} [dict get $c side]]
      if {$other eq ""} continue
      set a [dict get [lindex $items [expr {$j - 1}]] $other]
      set b [dict get [lindex $items [expr {$j + 1}]] $other]
      if {$a ne "-" && $b ne "-" && $a ne $b} {
        fail [list PARAM RANGE items] "$who: run $r item [expr {$j + 1}]: a one-sided column (gate [dict get $c g] over the [dict get $c side] diffusion only) between $other nets $a and $b; the $other diffusion under it carries one net"
      }
    }
    lappend runs [list [dict get $rp padrow] $items]
  }
  dict set p runs $runs
  return $p
}

# The lowest legal pad contact (nm) of column IT: clear of its ndiff
# (licon.14), of the n strips' li beside it (li.3 below the pad's li,
# which reaches li.5 below its contact) and of the npc band's floor.
proc ::icary::dense::_padmin {it pcfloor} {
  set c [R licon.1]
  set ntop [expr {[T nmos_band_bottom] + [dict get $it wn]}]
  set nlitop [expr {[lindex [_cutrow [T nmos_band_bottom] $ntop] 2] + [R li.5]}]
  return [::icary::draw::snapup [expr {max($ntop + [R licon.14], $nlitop + [R li.3] + [R li.5], $pcfloor)}]]
}

# Cut rows within a diffusion y1..y2: {n lo hi} (lo..hi the cuts' extent).
proc ::icary::dense::_cutrow {y1 y2} {
  set c [R licon.1]
  set e [R licon.5a]
  lassign [::icary::draw::fit [expr {$y2 - $y1 - 2 * $e}] $c [R licon.2]] n off
  if {$n < 1} { fail [list DENSE CUTS] "dense: diffusion [um $y1]..[um $y2] holds no contact" }
  set lo [expr {$y1 + $e + $off}]
  return [list $n $lo [expr {$lo + $n * $c + ($n - 1) * [R licon.2]}]]
}

proc ::icary::dense::draw {spec} {
  set who dense::draw
  set p [_spec $who $spec]
  set c [R licon.1]
  set cm [R ct.1]
  set v [R via.1a]
  set H [T row_height]
  set NB [T nmos_band_bottom]
  set PB [T pmos_band_bottom]
  set e5a [R licon.5a]
  set li5 [R li.5]
  # KAPWR pad (as logic::draw): met1 under the VPWR rail, onto the met2 track
  set m1top [expr {$H - [T rail_m1_half] - [R m1.2]}]
  set need [::icary::rules::mincuts]
  set kpad_h [expr {max(2 * [R m1.5] + $need * $cm + ($need - 1) * [R ct.2], \
                        2 * max([R via.5a], [R m2.5]) + $need * $v + ($need - 1) * [R via.2])}]
  set kpad_y1 [expr {min($m1top - $kpad_h, [T kapwr_m2_bottom])}]
  set kpad_w [expr {max($cm + 2 * [R m1.4], $v + 2 * max([R via.4a], [R m2.4]))}]
  # landings: met1 / met2 around a via1 (via.4a/via.5a, m2.4/m2.5)
  set lw [expr {$v + 2 * max([R via.4a], [R m2.4])}]
  set lh [expr {$v + 2 * max([R via.5a], [R m2.5])}]
  # mcon-only landing: m1.4 across, m1.5 along
  set mw [expr {$cm + 2 * [R m1.4]}]
  set mh [expr {$cm + 2 * [R m1.5]}]
  set bw [R m1.1]

  # ---- per element: shapes relative to its anchor
  set placed {}     ;# absolute shapes for the compaction
  set elems {}      ;# name -> the placed item (spans, bars)
  set cuts {}
  set rowc {}
  set edge0 [::icary::cell::edge difftap.3]
  set runno 0
  set runs_geo {}
  # the npc band over the pads keeps licon.4 from every diffusion contact
  # below it, and encloses each pad's contact by licon.15
  set ndctop 0
  foreach run [dict get $p runs] {
    foreach it [lindex $run 1] {
      if {[dict get $it kind] ne "col"} continue
      set ndctop [expr {max($ndctop, [lindex [_cutrow $NB [expr {$NB + [dict get $it wn]}]] 2])}]
    }
  }
  set pcfloor [expr {$ndctop + [R licon.4] + [R licon.15]}]
  foreach run [dict get $p runs] {
    lassign $run padrow items
    incr runno
    set xs {}          ;# anchor of each item
    # pad heights: each column's lowest legal one (or its pady, if
    # higher); with padrow, the run's highest of them for every pad
    set row 0
    for {set j 1} {$j < [llength $items]} {incr j 2} {
      set it [lindex $items $j]
      set pm [expr {max([_padmin $it $pcfloor], [dict get $it pady])}]
      dict set it pcy $pm
      lset items $j $it
      if {[dict get $it pad]} { set row [expr {max($row, $pm)}] }
    }
    if {$padrow} {
      for {set j 1} {$j < [llength $items]} {incr j 2} {
        set it [lindex $items $j]
        dict set it pcy $row
        lset items $j $it
      }
    }
    for {set j 0} {$j < [llength $items]} {incr j} {
      set it [lindex $items $j]
      set sh {}
      if {[dict get $it kind] eq "col"} {
        set l [dict get $it l]
        set side [dict get $it side]
        set ntop [expr {$NB + [dict get $it wn]}]
        set ptop [expr {$PB + [dict get $it wp]}]
        set pcy [dict get $it pcy]
        if {$pcy + $c + [R licon.9] > $PB} {
          fail [list PARAM RANGE pady] "$who: column [dict get $it g]: pad contact at [um $pcy] um comes within licon.9 of the pdiff ([um $PB]); the band holds pads from [um [_padmin $it $pcfloor]] to [um [expr {$PB - [R licon.9] - $c}]] um"
        }
        set g [dict get $it g]
        set xc [expr {$l / 2}]
        set pcx [::icary::draw::snap [expr {$xc - $c / 2}]]
        set y1 [expr {$side eq "p" ? $pcy - [R licon.8a] : $NB - [R poly.8]}]
        set y2 [expr {$side eq "n" ? $pcy + $c + [R licon.8a] : $ptop + [R poly.8]}]
        if {![dict get $it pad]} {
          set y1 [expr {$side eq "p" ? $pcy + $c / 2 - $l / 2 : $y1}]
          set y2 [expr {$side eq "n" ? $pcy + $c / 2 + $l / 2 : $y2}]
        }
        lappend sh [list poly $g 0 $y1 $l $y2]
        if {$side in {np p}} { lappend sh [list p[dict get $it fp] $g 0 $PB $l $ptop] }
        if {$side in {np n}} { lappend sh [list n[dict get $it fn] $g 0 $NB $l $ntop] }
        if {$side eq "np" && [dict get $it fn] eq "lvt" && [dict get $it fp] eq "hvt" && $PB - $ntop < [_space {nlvt -} {phvt -}]} {
          fail [list PARAM RANGE wn] "$who: column [dict get $it g]: an nfet_01v8_lvt of wn=[um [dict get $it wn]] below a pfet_01v8_hvt leaves [um [expr {$PB - $ntop}]] um between the gates; lvtn.9 with lvtn.4b and hvtp.3 needs [um [_space {nlvt -} {phvt -}]] (wn at most [um [expr {$PB - $NB - [_space {nlvt -} {phvt -}]}]])"
        }
        if {[dict get $it pad]} {
          set px1 [expr {$pcx - [R licon.8]}]
          set px2 [expr {$pcx + $c + [R licon.8]}]
          lappend sh [list poly $g $px1 [expr {$pcy - [R licon.8a]}] $px2 [expr {$pcy + $c + [R licon.8a]}]]
          lappend sh [list pc $g $pcx $pcy [expr {$pcx + $c}] [expr {$pcy + $c}]]
          lappend sh [list li $g $pcx [expr {$pcy - $li5}] [expr {$pcx + $c}] [expr {$pcy + $c + $li5}]]
          set yc [expr {$pcy + $c / 2}]
          if {[dict get $it land] ne "none"} {
            set w [expr {[dict get $it land] eq "m2" ? $lw : $mw}]
            set h [expr {[dict get $it land] eq "m2" ? $lh : $mh}]
            set lx1 [::icary::draw::snap [expr {$xc - $w / 2}]]
            set ly1 [::icary::draw::snap [expr {$yc - $h / 2}]]
            lappend sh [list mcon $g $pcx $pcy [expr {$pcx + $cm}] [expr {$pcy + $cm}]]
            lappend sh [list met1 $g $lx1 $ly1 [expr {$lx1 + $w}] [expr {$ly1 + $h}]]
            if {[dict get $it land] eq "m2"} {
              set vx [::icary::draw::snap [expr {$xc - $v / 2}]]
              set vy [::icary::draw::snap [expr {$yc - $v / 2}]]
              lappend sh [list via $g $vx $vy [expr {$vx + $v}] [expr {$vy + $v}]]
              lappend sh [list met2 $g $lx1 $ly1 [expr {$lx1 + $w}] [expr {$ly1 + $h}]]
            }
          }
          if {[dict get $it vert] ne ""} {
            set yv [nm [dict get $it vert]]
            set bx [::icary::draw::snap [expr {$xc - $bw / 2}]]
            lappend sh [list met1 $g $bx [expr {min($yc, $yv)}] [expr {$bx + $bw}] [expr {max($yc, $yv)}]]
          }
          if {[dict get $it vert2] ne ""} {
            set yv [nm [dict get $it vert2]]
            set bx [::icary::draw::snap [expr {$xc - [R m2.1] / 2}]]
            lappend sh [list met2 $g $bx [expr {min($yc, $yv)}] [expr {$bx + [R m2.1]}] [expr {max($yc, $yv)}]]
          }
        }
      } else {
        # strip: anchor at the centre of its contacts
        set ln [lindex $items [expr {$j - 1}]]
        set rn [lindex $items [expr {$j + 1}]]
        set wns [lmap cc [list $ln $rn] {expr {$cc eq "" ? [continue] : [dict get $cc wn]}}]
        set wps [lmap cc [list $ln $rn] {expr {$cc eq "" ? [continue] : [dict get $cc wp]}}]
        set wnmin [tcl::mathfunc::min {*}$wns]
        set wpmin [tcl::mathfunc::min {*}$wps]
        set nn [dict get $it n]
        set pn [dict get $it p]
        set x1c [expr {-$c / 2}]
        lassign [_cutrow $NB [expr {$NB + $wnmin}]] ncn nlo nhi
        lassign [_cutrow $PB [expr {$PB + $wpmin}]] ncp plo phi
        dict set it cut [list $ncn $nlo $nhi $ncp $plo $phi]
        set nli [list [expr {$nlo - $li5}] [expr {$nhi + $li5}]]
        set pli [list [expr {$plo - $li5}] [expr {$phi + $li5}]]
        if {$nn ne "-"} {
          lappend sh [list licon $nn $x1c $nlo [expr {$x1c + $c}] $nhi]
          if {$nn eq "VGND"} {
            lappend sh [list li $nn $x1c 0 [expr {$x1c + $c}] [lindex $nli 1]]
          }
        }
        if {$pn ne "-"} {
          lappend sh [list licon $pn $x1c $plo [expr {$x1c + $c}] $phi]
          if {$pn eq "VPWR"} {
            lappend sh [list li $pn $x1c [lindex $pli 0] [expr {$x1c + $c}] $H]
          } elseif {$pn eq "KAPWR"} {
            lappend sh [list li $pn $x1c [lindex $pli 0] [expr {$x1c + $c}] [expr {max([lindex $pli 1], $kpad_y1 + ($kpad_h + $need * $cm + ($need - 1) * [R ct.2]) / 2)}]]
            set kx [::icary::draw::snap [expr {-$kpad_w / 2}]]
            lappend sh [list met1 KAPWR $kx $kpad_y1 [expr {$kx + $kpad_w}] [expr {$kpad_y1 + $kpad_h}]]
          }
        }
        # signal li: n part, p part, or one cross strip; stretched to taps
        set lo {}
        foreach {side net box} [list n $nn $nli p $pn $pli] {
          if {$net eq "-" || [_power $net]} continue
          dict lappend lo $net $box
        }
        set sig {}
        dict for {net boxes} $lo {
          set ys [concat {*}$boxes]
          set b [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
          if {[llength $boxes] == 1} { set b [lindex $boxes 0] }
          dict set sig $net $b
        }
        foreach tap [dict get $it taps] {
          lassign $tap ty layer
          set ty [expr {$ty eq "pad" ? $row + $c / 2 : [nm $ty]}]
          # the tap's net: the signal part nearest the tap
          set best ""
          dict for {net b} $sig {
            lassign $b b1 b2
            set dd [expr {$ty < $b1 ? $b1 - $ty : ($ty > $b2 ? $ty - $b2 : 0)}]
            if {$best eq "" || $dd < $bd} { set best $net; set bd $dd }
          }
          if {$best eq ""} { fail [list DENSE TAP] "$who: a tap on a strip with no signal net (n $nn, p $pn)" }
          lassign [dict get $sig $best] b1 b2
          set y1 [::icary::draw::snap [expr {$ty - $cm / 2}]]
          dict set sig $best [list [expr {min($b1, $y1)}] [expr {max($b2, $y1 + $cm)}]]
          lappend sh [list mcon $best $x1c $y1 [expr {$x1c + $cm}] [expr {$y1 + $cm}]]
          set w [expr {$layer eq "m2" ? $lw : $mw}]
          set h [expr {$layer eq "m2" ? $lh : $mh}]
          set lx1 [::icary::draw::snap [expr {-$w / 2}]]
          set ly1 [::icary::draw::snap [expr {$ty - $h / 2}]]
          lappend sh [list met1 $best $lx1 $ly1 [expr {$lx1 + $w}] [expr {$ly1 + $h}]]
          if {$layer eq "m2"} {
            set vx [::icary::draw::snap [expr {-$v / 2}]]
            set vy [::icary::draw::snap [expr {$ty - $v / 2}]]
            lappend sh [list via $best $vx $vy [expr {$vx + $v}] [expr {$vy + $v}]]
            lappend sh [list met2 $best $lx1 $ly1 [expr {$lx1 + $w}] [expr {$ly1 + $h}]]
          }
        }
        dict for {net b} $sig {
          lappend sh [list li $net $x1c [lindex $b 0] [expr {$x1c + $c}] [lindex $b 1]]
        }
        dict set it sig $sig
        if {[dict get $it vert] ne ""} {
          lassign [dict get $it vert] vnet vy1 vy2
          set bx [::icary::draw::snap [expr {-$bw / 2}]]
          lappend sh [list met1 $vnet $bx [nm $vy1] [expr {$bx + $bw}] [nm $vy2]]
        }
        if {[dict get $it vert2] ne ""} {
          lassign [dict get $it vert2] vnet vy1 vy2
          set bx [::icary::draw::snap [expr {-[R m2.1] / 2}]]
          lappend sh [list met2 $vnet $bx [nm $vy1] [expr {$bx + [R m2.1]}] [nm $vy2]]
        }
        # run ends: the diffusion beyond the contacts (licon.5c; poly.7
        # past the gate), for the spacing to other runs and the cell edge
        if {$j == 0 || $j == [llength $items] - 1} {
          set nb [list diff - 0 $NB 0 [expr {$NB + [dict get [expr {$j == 0 ? $rn : $ln}] wn]}]]
          set pb [list diff - 0 $PB 0 [expr {$PB + [dict get [expr {$j == 0 ? $rn : $ln}] wp]}]]
          set ext [expr {$c / 2 + [R licon.5c]}]
          if {$j == 0} {
            lset nb 2 [expr {-$ext}]; lset pb 2 [expr {-$ext}]
          } else {
            lset nb 4 $ext; lset pb 4 $ext
          }
          lappend sh $nb $pb
        }
      }
      # place: at least past the previous item (poly.2 / licon.11 follow
      # from the shapes), and past the edge for the first item
      if {![llength $placed]} {
        set minx [expr {$edge0 - [tcl::mathfunc::min {*}[lmap s $sh {lindex $s 2}]]}]
      } else {
        set minx [expr {[lindex $xs end] ne "" ? [lindex $xs end] : 0}]
      }
      if {[dict get $it kind] eq "strip" && [dict get $it gap] > 0} {
        set minx [expr {$minx + [dict get $it gap]}]
      }
      # diffusion continuity: a strip sits between its gates (licon.11 by
      # the shapes); a column follows its strip
      if {[dict get $it kind] eq "col" && $j > 1} {
        # a step in the diffusion between two gates: the wider one keeps
        # poly.7 of diffusion past its gate, poly.4 from the other's endcap
        set pc [lindex $items [expr {$j - 2}]]
        if {[dict get $pc wn] != [dict get $it wn] || [dict get $pc wp] != [dict get $it wp]} {
          set minx [expr {max($minx, [dict get $pc x] + [dict get $pc l] + [R poly.7] + [R poly.4])}]
        }
      }
      set ax [_fit $sh $placed $minx]
      if {[dict get $it kind] eq "strip" && [dict get $it n] eq "-" && [dict get $it p] eq "-"} {
        # an uncontacted strip: between its gates (set below)
        set ax [expr {[lindex $xs end] + [dict get [lindex $items [expr {$j - 1}]] l]}]
      }
      lappend xs $ax
      set placed [concat $placed [_shift $sh $ax]]
      dict set it x $ax
      dict set it run $runno
      dict set it shapes [_shift $sh $ax]
      lset items $j $it
      if {[dict get $it name] ne ""} { dict set elems [dict get $it name] $it }
    }
    # uncontacted strips: midway between their gates
    for {set j 2} {$j < [llength $items] - 1} {incr j 2} {
      set it [lindex $items $j]
      if {[dict get $it n] ne "-" || [dict get $it p] ne "-"} continue
      set a [lindex $items [expr {$j - 1}]]
      set b [lindex $items [expr {$j + 1}]]
      dict set it x [::icary::draw::snap [expr {([dict get $a x] + [dict get $a l] + [dict get $b x]) / 2}]]
      lset items $j $it
      if {[dict get $it name] ne ""} { dict set elems [dict get $it name] $it }
    }
    lappend runs_geo $items
    dict set rowc $runno [expr {$row + $c / 2}]
  }
  set W 0
  foreach s $placed {
    lassign $s l n a b x2 d
    set e [switch -- $l { diff {expr {$edge0}} li {::icary::cell::edge li.3} met1 {::icary::cell::edge m1.2} met2 {::icary::cell::edge m2.2} poly {::icary::cell::edge poly.2} default {expr 0} }]
    set W [expr {max($W, $x2 + $e)}]
  }
  set site [T site_width]
  set sites [expr {($W + $site - 1) / $site}]
  set W [expr {$sites * $site}]

  # ---- paint
  set frame [::icary::cell::frame [list sites $sites kapwr 1]]
  set pcmin [tcl::mathfunc::min {*}[concat {*}[lmap items $runs_geo {lmap it $items {expr {[dict exists $it pcy] ? [dict get $it pcy] : [continue]}}}]]]
  set pcmax [tcl::mathfunc::max {*}[concat {*}[lmap items $runs_geo {lmap it $items {expr {[dict exists $it pcy] ? [dict get $it pcy] : [continue]}}}]]]
  set e15 [R licon.15]
  set npctop [expr {max($pcmax + $c + $e15, [T npc_edge_bottom_max] + [R npc.1])}]
  ::icary::draw::hint NPC [list [list 0 [expr {$pcmin - $e15}] $W $npctop]]
  set liparts {}
  foreach items $runs_geo {
    set n [llength $items]
    for {set j 0} {$j < $n} {incr j} {
      set it [lindex $items $j]
      set x [dict get $it x]
      if {[dict get $it kind] eq "col"} {
        set l [dict get $it l]
        set side [dict get $it side]
        # diffusion under the gate and out to the strips' anchors
        set xl [dict get [lindex $items [expr {$j - 1}]] x]
        set xr [dict get [lindex $items [expr {$j + 1}]] x]
        if {$j == 1} { set xl [_end0 [lindex $items 0]] }
        if {$j == $n - 2} { set xr [_end1 [lindex $items end]] }
        # past a narrower neighbour the diffusion keeps poly.7 beyond the gate
        foreach {wk lyr y0} [list wn ndiff $NB wp pdiff $PB] {
          set a $xl
          set b $xr
          if {$j > 1 && [dict get [lindex $items [expr {$j - 2}]] $wk] < [dict get $it $wk]} { set a [expr {min($a, $x - [R poly.7])}] }
          if {$j < $n - 2 && [dict get [lindex $items [expr {$j + 2}]] $wk] < [dict get $it $wk]} { set b [expr {max($b, $x + $l + [R poly.7])}] }
          ::icary::draw::rect $lyr $a $y0 $b [expr {$y0 + [dict get $it $wk]}]
        }
        foreach s [dict get $it shapes] {
          lassign $s layer net a b cc d
          switch -- $layer {
            poly { ::icary::draw::rect poly $a $b $cc $d }
            pc   { dict lappend cuts $net [list pc [::icary::draw::cut pc $a $b]] }
            li   { ::icary::draw::rect li $a $b $cc $d; dict lappend liparts $net [list $a $b $cc $d pad] }
            mcon { dict lappend cuts $net [list mcon [::icary::draw::cut mcon $a $b]] }
            via  { dict lappend cuts $net [list via1 [::icary::draw::cut via1 $a $b]] }
            met1 - met2 { ::icary::draw::rect $layer $a $b $cc $d }
          }
        }
        if {$side in {np p} && [dict get $it fp] eq "hvt"} { ::icary::draw::rect pfethvt $x $PB [expr {$x + $l}] [expr {$PB + [dict get $it wp]}] }
        if {$side in {np n} && [dict get $it fn] eq "lvt"} { ::icary::draw::rect nfetlvt $x $NB [expr {$x + $l}] [expr {$NB + [dict get $it wn]}] }
        if {[dict get $it bar] ne ""} {
          set o [dict get $elems [dict get $it bar]]
          set yc [expr {[dict get $o pcy] + $c / 2}]
          set xa [expr {min($x, [dict get $o x])}]
          set xb [expr {max($x + $l, [dict get $o x] + [dict get $o l])}]
          ::icary::draw::rect poly $xa [expr {$yc - $l / 2}] $xb [expr {$yc + $l / 2}]
        }
      } else {
        lassign [dict get $it cut] ncn nlo nhi ncp plo phi
        set cx [expr {$x - $c / 2}]
        foreach {side net clo cn cont} [list n [dict get $it n] $nlo $ncn ndc p [dict get $it p] $plo $ncp pdc] {
          if {$net eq "-"} continue
          for {set k 0} {$k < $cn} {incr k} {
            dict lappend cuts $net [list $cont [::icary::draw::cut $cont $cx [expr {$clo + $k * ($c + [R licon.2])}]]]
          }
        }
        foreach s [dict get $it shapes] {
          lassign $s layer net a b cc d
          switch -- $layer {
            li {
              if {$net eq "KAPWR"} continue
              ::icary::draw::rect li $a $b $cc $d
              if {![_power $net]} { dict lappend liparts $net [list $a $b $cc $d strip] }
            }
            mcon { dict lappend cuts $net [list mcon [::icary::draw::cut mcon $a $b]] }
            via  { dict lappend cuts $net [list via1 [::icary::draw::cut via1 $a $b]] }
            met1 { if {$net ne "KAPWR"} { ::icary::draw::rect met1 $a $b $cc $d } }
            met2 { ::icary::draw::rect met2 $a $b $cc $d }
          }
        }
        if {[dict get $it p] eq "KAPWR"} {
          set pli0 [expr {$plo - $li5}]
          set pli1 [expr {$phi + $li5}]
          ::icary::logic::_kapwr $cx [expr {$cx + $c}] $pli0 $pli1 $kpad_y1 $kpad_h $kpad_w
        }
      }
    }
  }
  # spans: horizontal met1 / met2 between two elements' anchors
  foreach sp [dict get $p spans] {
    lassign $sp layer net y a b
    foreach e [list $a $b] {
      if {![dict exists $elems $e]} { fail [list PARAM RANGE spans] "$who: span of $net names element \"$e\"; named: [join [dict keys $elems] {, }]" }
    }
    set y [expr {$y eq "pad" ? [dict get $rowc [dict get $elems $a run]] : [nm $y]}]
    set lyr [dict get {m1 met1 m2 met2} $layer]
    set h [expr {$layer eq "m1" ? $cm + 2 * [R m1.5] : $v + 2 * [R m2.5]}]
    set y1 [::icary::draw::snap [expr {$y - $h / 2}]]
    # each end reaches as far as the element's own metal there
    set ends {}
    foreach e [list $a $b] {
      set el [dict get $elems $e]
      set xe [_anchor $el]
      set lo $xe
      set hi $xe
      foreach s [dict get $el shapes] {
        lassign $s l n sa sb sc sd
        if {$l ne $lyr || $n ne $net || $sb > $y1 + $h || $sd < $y1} continue
        set lo [expr {min($lo, $sa)}]
        set hi [expr {max($hi, $sc)}]
      }
      if {$lo == $hi} { fail [list PARAM RANGE spans] "$who: span of $net at [um $y] on $layer: element $e has no $layer of $net there" }
      lappend ends [list $xe $lo $hi]
    }
    lassign [lsort -integer -index 0 $ends] ea eb
    ::icary::draw::rect $lyr [lindex $ea 1] $y1 [lindex $eb 2] [expr {$y1 + $h}]
  }
  # pins and labels on li
  set pins {}
  foreach {net dir} [dict get $p pins] {
    if {![dict exists $liparts $net]} { fail [list PARAM RANGE pins] "$who: pin $net has no li part" }
    set pick [lindex [dict get $liparts $net] 0]
    lassign $pick a b cc d
    ::icary::draw::label $net li $a $b $cc $d $dir signal
    dict set pins $net [list li [list $a $b $cc $d]]
  }
  foreach net [dict get $p labels] {
    if {![dict exists $liparts $net]} { fail [list PARAM RANGE labels] "$who: label $net has no li part" }
    lassign [lindex [dict get $liparts $net] 0] a b cc d
    ::icary::draw::text $net li $a $b $cc $d
  }
  return [dict create width $W sites $sites pins $pins cuts $cuts frame $frame elems [dict map {k e} $elems {dict get $e x}]]
}

# anchor x of an element: a strip's contact centre, a column's gate centre
proc ::icary::dense::_anchor {e} {
  if {[dict get $e kind] eq "col"} { return [expr {[dict get $e x] + [dict get $e l] / 2}] }
  return [dict get $e x]
}

# run ends: the diffusion's outer edge beyond an end strip's contact
proc ::icary::dense::_end0 {s} {
  foreach sh [dict get $s shapes] { if {[lindex $sh 0] eq "diff"} { return [lindex $sh 2] } }
}
proc ::icary::dense::_end1 {s} {
  foreach sh [dict get $s shapes] { if {[lindex $sh 0] eq "diff"} { return [lindex $sh 4] } }
}
