# logic.tcl -- static CMOS columns on the ICARY row template.
#
# ::icary::logic::draw spec -> info
#
# A cell's transistors are described as segments (diffusion runs separated by
# breaks), each a row of gates with the net on every source/drain strip below
# (n: nfet_01v8) and above (p: pfet_01v8_hvt) the middle band:
#   {gates {A A} n {VGND Y VGND} p {KAPWR Y KAPWR}}   ;# inverter, 2 fingers
#   {gates {A B} n {VGND - Y}    p {KAPWR Y KAPWR}}   ;# nand2 ("-": no contact)
# n or p may be empty (a p-only header, or half of a tie cell).  Consecutive
# gates of one net form a group joined by a poly bar in the middle band; a
# segment has one group (its pad on the left) or two (the second's pad on the
# right).  Pads are poly contacts with an li pad outside the diffusion.
#
# Routing: VGND strips run down into the VGND li rail, VPWR strips up into the
# VPWR li rail, KAPWR strips up through mcon, met1 and via to the KAPWR met2
# track.  A strip whose n and p nets are the same signal is one li strip across
# the middle band.  Any other signal net with several parts gets a met1 track
# at a height every part's li can reach; tracks of nets whose spans overlap
# keep a met1 pitch apart.
#
# spec keys: segments, wn, wp, l (um), pins {NET direction ...}.
# info: width (nm, whole sites), pins {NET {li box}}, tracks {NET y}.

namespace eval ::icary::logic {
  namespace path ::icary
}

proc ::icary::logic::R {id} { return [::icary::rules::get $id] }
proc ::icary::logic::T {k} { return [::icary::template::get $k] }

# Check the spec; returns {segments wn wp l pins} in nm.
proc ::icary::logic::_spec {who spec} {
  set p [checkparams $who {
    segments {required 1 type list desc "list of {gates .. n .. p ..} segments"}
    wn {default 0.74 type double min 0.42 max 0.93 grid 0.005 rule "difftap.2, nmos band" desc "nfet finger width (um)"}
    wp {default 1.12 type double min 0.42 max 1.12 grid 0.005 rule "difftap.2, VPWR li rail" desc "pfet finger width (um)"}
    l  {default 0.15 type double min 0.15 max 1 grid 0.005 rule poly.1a desc "gate length (um)"}
    pins {default {} type list desc "NET input|output ... to label"}
  } $spec]
  set segs [dict get $p segments]
  if {![llength $segs]} { fail [list PARAM RANGE segments] "$who: parameter segments is empty; give at least one segment" }
  set i 0
  set norm {}
  foreach s $segs {
    incr i
    foreach k {gates n p} { if {![dict exists $s $k]} { dict set s $k {} } }
    lappend norm $s
    set G [llength [dict get $s gates]]
    if {$G < 1} { fail [list PARAM RANGE segments] "$who: segment $i has no gates" }
    foreach side {n p} {
      set L [dict get $s $side]
      if {[llength $L] && [llength $L] != $G + 1} {
        fail [list PARAM RANGE segments] "$who: segment $i: $side has [llength $L] strips, $G gates need [expr {$G + 1}]"
      }
      if {[llength $L] && ("-" in [list [lindex $L 0] [lindex $L end]])} {
        fail [list PARAM RANGE segments] "$who: segment $i: $side end strips must be contacted (not \"-\")"
      }
    }
    if {![llength [dict get $s n]] && ![llength [dict get $s p]]} {
      fail [list PARAM RANGE segments] "$who: segment $i has neither n nor p strips"
    }
    set groups [_groups [dict get $s gates]]
    if {[llength $groups] > 2} {
      fail [list PARAM RANGE segments] "$who: segment $i: gates [dict get $s gates] form [llength $groups] groups; at most 2 (pads left and right)"
    }
  }
  dict set p segments $norm
  return $p
}

# Runs of equal gate nets: {{net first last} ...}.
proc ::icary::logic::_groups {gates} {
  set out {}
  set i 0
  foreach g $gates {
    if {[llength $out] && [lindex $out end 0] eq $g} {
      lset out end 2 $i
    } else {
      lappend out [list $g $i $i]
    }
    incr i
  }
  return $out
}

proc ::icary::logic::_power {net} { return [expr {$net in {VGND VPWR KAPWR}}] }

proc ::icary::logic::draw {spec} {
  set who logic::draw
  set p [_spec $who $spec]
  set segs [dict get $p segments]
  set wn [nm [dict get $p wn]]
  set wp [nm [dict get $p wp]]
  set l  [nm [dict get $p l]]
  set c  [R licon.1]
  set cm [R ct.1]
  set liw [expr {max($c, [R li.1])}]
  lassign [::icary::prim::sd_widths $l] sdin sdend
  set e5a [R licon.5a]
  set csp [R licon.2]

  # ---- vertical plan
  set ny1 [T nmos_band_bottom]
  set ny2 [expr {$ny1 + $wn}]
  set py1 [T pmos_band_bottom]
  set py2 [expr {$py1 + $wp}]
  if {$ny2 > [T nmos_band_top]} {
    fail [list PARAM RANGE wn] "$who: parameter wn=[dict get $p wn] puts the ndiff top above [um [T nmos_band_top]] (difftap.9 to the nwell)"
  }
  set ymid [::icary::draw::snap [expr {($ny2 + $py1) / 2}]]
  # cut rows of the strips, li extents
  foreach {side y1 y2} [list n $ny1 $ny2 p $py1 $py2] {
    lassign [::icary::draw::fit [expr {$y2 - $y1 - 2 * $e5a}] $c $csp] ncut($side) off
    set clo($side) [expr {$y1 + $e5a + $off}]
    set chi($side) [expr {$clo($side) + $ncut($side) * $c + ($ncut($side) - 1) * $csp}]
    set lilo($side) [expr {$clo($side) - [R li.5]}]
    set lihi($side) [expr {$chi($side) + [R li.5]}]
  }
  set railtop [expr {[T row_height] - [T rail_li_half] - [R li.3]}]
  if {$lihi(p) > $railtop} {
    fail [list PARAM RANGE wp] "$who: parameter wp=[dict get $p wp] brings the p strips' li within li.3 of the VPWR li rail"
  }
  if {$lilo(n) < [T rail_li_half] + [R li.3]} {
    fail [list PARAM RANGE wn] "$who: the n strips' li comes within li.3 of the VGND li rail"
  }
  set barh [expr {$c + 2 * [R licon.8]}]
  set bary1 [expr {$ymid - $c / 2 - [R licon.8]}]
  set bary1 [::icary::draw::snap $bary1]
  set bary2 [expr {$bary1 + $barh}]
  set pcy1 [expr {$bary1 + [R licon.8]}]
  if {$bary1 - $ny2 < [R poly.4] || $py1 - $bary2 < [R poly.4]} {
    fail [list PARAM RANGE wn] "$who: the middle band is too small for the gate bar (poly.4)"
  }
  # KAPWR pad: mcon(s) on the strip, met1, via(s), met2 onto the track
  set m1top [expr {[T row_height] - [T rail_m1_half] - [R m1.2]}]
  set need [::icary::rules::mincuts]
  set kpad_h [expr {max(2 * [R m1.5] + $need * $cm + ($need - 1) * [R ct.2], \
                        2 * max([R via.5a], [R m2.5]) + $need * [R via.1a] + ($need - 1) * [R via.2])}]
  set kpad_y1 [expr {min($m1top - $kpad_h, [T kapwr_m2_bottom])}]
  set kpad_w [expr {max($cm + 2 * [R m1.4], [R via.1a] + 2 * max([R via.4a], [R m2.4]))}]
  # met1 tracks
  set tw [expr {$cm + 2 * [R m1.4]}]
  set tpitch [expr {$tw + [R m1.2]}]
  set ymin [expr {[T rail_m1_half] + [R m1.2] + $tw / 2}]
  set ymax [expr {$kpad_y1 - [R m1.2] - $tw / 2}]

  # ---- horizontal plan, per segment at local x = 0
  set npc $need
  set pcw [expr {$npc * $c + ($npc - 1) * $csp}]
  set e8a [R licon.8a]
  set plan {}
  foreach s $segs {
    set gates [dict get $s gates]
    set G [llength $gates]
    set groups [_groups $gates]
      set padR [expr {[llength $groups] == 2}]
    set x 0
    set shapes {}
    # left pad: pc(s) then the diffusion
    set pcLx [expr {$e8a}]
    set padLli [list $pcLx [expr {$pcLx + max($pcw, $liw)}]]
    set s0 [expr {$sdend - [R licon.11] - $c - ($liw - $c) / 2}]
    set dx [expr {[lindex $padLli 1] + [R li.3] - $s0}]
    set dx [::icary::draw::snapup $dx]
    set gx {}
    for {set i 0} {$i < $G} {incr i} { lappend gx [expr {$dx + $sdend + $i * ($l + $sdin)}] }
    set dlen [expr {2 * $sdend + $G * $l + ($G - 1) * $sdin}]
    set dx2 [expr {$dx + $dlen}]
    set cx {}
    lappend cx [expr {[lindex $gx 0] - [R licon.11] - $c}]
    for {set i 1} {$i < $G} {incr i} {
      lappend cx [::icary::draw::snap [expr {[lindex $gx $i-1] + $l + ($sdin - $c) / 2}]]
    }
    lappend cx [expr {[lindex $gx end] + $l + [R licon.11]}]
    set right [expr {$dx2}]
    set padRli {}
    if {$padR} {
      set lastli [expr {[lindex $cx end] + ($c + $liw) / 2}]
      set pcRx [::icary::draw::snapup [expr {$lastli + [R li.3]}]]
      set padRli [list $pcRx [expr {$pcRx + max($pcw, $liw)}]]
      set right [expr {[lindex $padRli 1] + $e8a}]
    }
    # extents per layer, for packing: diff, poly, li
    set ext [dict create diff [list $dx $dx2] poly [list 0 [expr {max($dx2, $right)}]] \
      li [list [lindex $padLli 0] [expr {$padR ? [lindex $padRli 1] : [lindex $cx end] + ($c + $liw) / 2}]] \
      met1 [list [expr {[lindex $cx 0] + $c / 2 - $kpad_w / 2}] [expr {[lindex $cx end] + $c / 2 + $kpad_w / 2}]]]
    lappend plan [dict create seg $s gx $gx cx $cx dx $dx dx2 $dx2 padL $padLli padR $padRli \
      groups $groups ext $ext]
  }

  # ---- pack segments left to right
  set rules {diff difftap.3 poly poly.2 li li.3 met1 m1.2}
  set offs {}
  set prev {}
  foreach pl $plan {
    set off 0
    dict for {layer rule} $rules {
      lassign [dict get $pl ext $layer] a b
      if {$prev eq ""} {
        set need_x [expr {[::icary::cell::edge $rule] - $a}]
      } else {
        set need_x [expr {[dict get $prev $layer] + [R $rule] - $a}]
      }
      set off [expr {max($off, $need_x)}]
    }
    set off [::icary::draw::snapup $off]
    lappend offs $off
    set prev {}
    dict for {layer rule} $rules {
      dict set prev $layer [expr {[lindex [dict get $pl ext $layer] 1] + $off}]
    }
  }
  set W 0
  dict for {layer rule} $rules {
    set W [expr {max($W, [dict get $prev $layer] + [::icary::cell::edge $rule])}]
  }
  set site [T site_width]
  set sites [expr {($W + $site - 1) / $site}]
  set W [expr {$sites * $site}]

  # ---- frame, then paint
  set frame [::icary::cell::frame [list sites $sites kapwr 1]]
  # npc as one full-width band over the poly contacts (the kit's cells draw
  # such bands; separate npc islands next to a neighbour's band break npc.2)
  set e15 [R licon.15]
  set npc [list 0 [expr {$pcy1 - $e15}] $W [expr {$pcy1 + $c + $e15}]]
  ::icary::draw::hint NPC [list $npc]
  set elems {}   ;# net -> list of {x1 x2 ylo yhi rlo rhi kind}
  set devices {}
  foreach pl $plan off $offs {
    set s [dict get $pl seg]
    set gates [dict get $s gates]
    set nS [dict get $s n]
    set pS [dict get $s p]
    set dx [expr {[dict get $pl dx] + $off}]
    set dx2 [expr {[dict get $pl dx2] + $off}]
    if {[llength $nS]} { ::icary::draw::rect ndiff $dx $ny1 $dx2 $ny2 }
    if {[llength $pS]} { ::icary::draw::rect pdiff $dx $py1 $dx2 $py2 }
    set gy1 [expr {[llength $nS] ? $ny1 - [R poly.8] : $bary1}]
    set gy2 [expr {[llength $pS] ? $py2 + [R poly.8] : $bary2}]
    set gx [lmap g [dict get $pl gx] {expr {$g + $off}}]
    foreach g $gx net $gates {
      ::icary::draw::rect poly $g $gy1 [expr {$g + $l}] $gy2
      if {[llength $pS]} { ::icary::draw::rect pfethvt $g $py1 [expr {$g + $l}] $py2 }
    }
    # gate groups: bars and pads
    set gi 0
    foreach grp [dict get $pl groups] {
      lassign $grp net first last
      if {$gi == 0} {
        lassign [dict get $pl padL] a b
        set a [expr {$a + $off}]; set b [expr {$b + $off}]
        set bx1 [expr {$a - $e8a}]
        set bx2 [expr {[lindex $gx $last] + $l}]
      } else {
        lassign [dict get $pl padR] a b
        set a [expr {$a + $off}]; set b [expr {$b + $off}]
        set bx1 [lindex $gx $first]
        set bx2 [expr {$b + $e8a}]
      }
      ::icary::draw::rect poly $bx1 $bary1 $bx2 $bary2
      set pcx [expr {$a + ($b - $a - $pcw) / 2}]
      for {set k 0} {$k < $npc} {incr k} {
        ::icary::draw::cut pc [expr {$pcx + $k * ($c + $csp)}] $pcy1
      }
      set py [expr {$pcy1 - [R li.5]}]
      dict lappend elems $net [list $a $b $py [expr {$pcy1 + $c + [R li.5]}] $ymin $ymax pad]
      incr gi
    }
    # strips
    set cx [lmap v [dict get $pl cx] {expr {$v + $off}}]
    set j 0
    foreach x $cx {
      set lx1 [::icary::draw::snap [expr {$x - ($liw - $c) / 2}]]
      set lx2 [expr {$lx1 + $liw}]
      set nn [expr {[llength $nS] ? [lindex $nS $j] : "-"}]
      set pn [expr {[llength $pS] ? [lindex $pS $j] : "-"}]
      foreach {side net cont} [list n $nn ndc p $pn pdc] {
        if {$net eq "-"} continue
        for {set k 0} {$k < $ncut($side)} {incr k} {
          ::icary::draw::cut $cont $x [expr {$clo($side) + $k * ($c + $csp)}]
        }
      }
      if {$nn ne "-" && $nn eq $pn && ![_power $nn]} {
        # one strip across the middle band
        dict lappend elems $nn [list $lx1 $lx2 $lilo(n) $lihi(p) $lilo(n) $lihi(p) cross]
      } else {
        if {$nn ne "-"} {
          if {$nn eq "VGND"} {
            ::icary::draw::rect li $lx1 0 $lx2 $lihi(n)
          } elseif {[_power $nn]} {
            fail [list PARAM RANGE segments] "$who: an n strip on $nn; n strips take VGND or signals"
          } else {
            set rhi [expr {$pn ne "-" ? $lilo(p) - [R li.3] : $ymax + $tw / 2}]
            dict lappend elems $nn [list $lx1 $lx2 $lilo(n) $lihi(n) $lilo(n) $rhi strip]
          }
        }
        if {$pn ne "-"} {
          if {$pn eq "VPWR"} {
            ::icary::draw::rect li $lx1 $lilo(p) $lx2 [T row_height]
          } elseif {$pn eq "KAPWR"} {
            _kapwr $lx1 $lx2 $lilo(p) $lihi(p) $kpad_y1 $kpad_h $kpad_w
          } elseif {$pn eq "VGND"} {
            fail [list PARAM RANGE segments] "$who: a p strip on VGND"
          } else {
            set rlo [expr {$nn ne "-" ? $lihi(n) + [R li.3] : $ymin - $tw / 2}]
            dict lappend elems $pn [list $lx1 $lx2 $lilo(p) $lihi(p) $rlo $lihi(p) strip]
          }
        }
      }
      incr j
    }
    # devices (for the caller's bookkeeping; LVS uses the hand schematic)
    foreach side {n p} model {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt} w [list $wn $wp] {
      set S [dict get $s $side]
      if {![llength $S]} continue
      for {set i 0} {$i < [llength $gates]} {incr i} {
        lappend devices [list $model [um $w] [um $l] [lindex $S $i] [lindex $gates $i] [lindex $S $i+1]]
      }
    }
  }

  # ---- route signal nets on met1 tracks
  set tracks {}
  set taken {}   ;# {y x1 x2}
  set order [lsort -decreasing -command {apply {{a b} {
    expr {[llength [lindex $a 1]] - [llength [lindex $b 1]]}}}} [lmap {k v} $elems {list $k $v}]]
  foreach nv $order {
    lassign $nv net parts
    if {[llength $parts] < 2} continue
    set xs [concat {*}[lmap e $parts {lrange $e 0 1}]]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - [R m1.5]}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + [R m1.5]}]
    set best {}
    set cands {}
    for {set y $ymin} {$y <= $ymax} {incr y $::icary::grid_nm} { lappend cands $y }
    set cands [lsort -integer -command [list apply {{m a b} {
      expr {abs($a - $m) - abs($b - $m)}}} $ymid] $cands]
    foreach y $cands {
      set ok 1
      foreach e $parts {
        lassign $e a b lo hi rlo rhi
        if {$y - $cm / 2 < $rlo || $y + $cm / 2 > $rhi} { set ok 0; break }
      }
      if {!$ok} continue
      foreach t $taken {
        lassign $t ty tx1 tx2
        if {$x1 < $tx2 + [R m1.2] && $tx1 < $x2 + [R m1.2] && abs($y - $ty) < $tpitch} { set ok 0; break }
      }
      if {$ok} { set best $y; break }
    }
    if {$best eq ""} {
      fail [list LOGIC ROUTE $net] "$who: no met1 track reaches every part of net $net"
    }
    set y $best
    set y1 [::icary::draw::snap [expr {$y - $cm / 2}]]
    set newparts {}
    foreach e $parts {
      lassign $e a b lo hi rlo rhi kind
      set lo [expr {min($lo, $y1)}]
      set hi [expr {max($hi, $y1 + $cm)}]
      set mx [::icary::draw::snap [expr {($a + $b - $cm) / 2}]]
      ::icary::draw::cut mcon $mx $y1
      lappend newparts [list $a $b $lo $hi $rlo $rhi $kind]
    }
    dict set elems $net $newparts
    set ty1 [::icary::draw::snap [expr {$y - $tw / 2}]]
    ::icary::draw::rect met1 $x1 $ty1 $x2 [expr {$ty1 + $tw}]
    lappend taken [list $y $x1 $x2]
    dict set tracks $net $y
  }
  # li of every signal part, pins
  set pins {}
  dict for {net parts} $elems {
    foreach e $parts {
      lassign $e a b lo hi rlo rhi kind
      ::icary::draw::rect li $a $lo $b $hi
    }
  }
  foreach {net dir} [dict get $p pins] {
    if {![dict exists $elems $net]} {
      fail [list PARAM RANGE pins] "$who: pin $net is not a net of the segments"
    }
    # inputs on their pad, outputs on a crossing strip (else the first part)
    set pick [lindex [dict get $elems $net] 0]
    foreach e [dict get $elems $net] {
      if {($dir eq "input" && [lindex $e 6] eq "pad") || ($dir eq "output" && [lindex $e 6] eq "cross")} {
        set pick $e
        break
      }
    }
    lassign $pick a b lo hi
    if {[lindex $pick 6] eq "pad"} {
      # an input pad's li runs the height of its pad region (nothing else is
      # there), so the router finds access points clear of the cell's met1
      set lo [expr {min($lo, $ymin - $tw / 2)}]
      set hi [expr {max($hi, $ymax + $tw / 2)}]
      ::icary::draw::rect li $a $lo $b $hi
    }
    ::icary::draw::label $net li $a $lo $b $hi $dir signal
    dict set pins $net [list li [list $a $lo $b $hi]]
  }
  return [dict create width $W sites $sites pins $pins tracks $tracks devices $devices frame $frame]
}

# KAPWR connection of a p strip: li up over the mcons, a met1 pad, vias, and
# met2 up onto the KAPWR track.
proc ::icary::logic::_kapwr {lx1 lx2 lilo lihi y1 h w} {
  set cm [R ct.1]
  set need [::icary::rules::mincuts]
  set xc [expr {($lx1 + $lx2) / 2}]
  set mx1 [::icary::draw::snap [expr {$xc - $w / 2}]]
  set mb [list $mx1 $y1 [expr {$mx1 + $w}] [expr {$y1 + $h}]]
  ::icary::draw::rect met1 {*}$mb
  ::icary::draw::rect met2 {*}$mb
  set cx [::icary::draw::snap [expr {$xc - $cm / 2}]]
  # mcons: centred in the pad, in a column on the strip
  set mcol [expr {$need * $cm + ($need - 1) * [R ct.2]}]
  set my [::icary::draw::snap [expr {$y1 + ($h - $mcol) / 2}]]
  for {set k 0} {$k < $need} {incr k} {
    ::icary::draw::cut mcon $cx [expr {$my + $k * ($cm + [R ct.2])}]
  }
  ::icary::draw::rect li $lx1 $lilo $lx2 [expr {max($lihi, $my + $mcol)}]
  set v [R via.1a]
  set vcol [expr {$need * $v + ($need - 1) * [R via.2]}]
  set vy [::icary::draw::snap [expr {$y1 + ($h - $vcol) / 2}]]
  set vx [::icary::draw::snap [expr {$xc - $v / 2}]]
  for {set k 0} {$k < $need} {incr k} {
    ::icary::draw::cut via1 $vx [expr {$vy + $k * ($v + [R via.2])}]
  }
}
