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
# spec keys: segments, wn, wp, l (um), pins {NET direction ...}.  A segment
# may set its own wn/wp and device flavours fn (svt|lvt) and fp (hvt|svt);
# segments of different flavours keep the implant rules' distances
# (_fdist), and other-than-default flavours keep them from the cell edges.
# info: width (nm, whole sites), pins {NET {li box}}, tracks {NET {layer y}},
# cuts {NET {{contact-type box} ...}} (every cut on a signal net).

namespace eval ::icary::logic {
  namespace path ::icary
}

proc ::icary::logic::R {id} { return [::icary::rules::get $id] }
proc ::icary::logic::T {k} { return [::icary::template::get $k] }

# Check the spec; returns {segments wn wp l pins} in nm.
proc ::icary::logic::_spec {who spec} {
  set spec_w {
    wn {default 0.74 type double min 0.42 max 0.93 grid 0.005 rule "difftap.2, nmos band" desc "nfet finger width (um)"}
    wp {default 1.12 type double min 0.42 max 1.12 grid 0.005 rule "difftap.2, VPWR li rail" desc "pfet finger width (um)"}
  }
  set p [checkparams $who [concat {
    segments {required 1 type list desc "list of {gates .. n .. p ..} segments"}
  } $spec_w {
    l  {default 0.15 type double min 0.15 max 1 grid 0.005 rule poly.1a desc "gate length (um)"}
    pins {default {} type list desc "NET input|output ... to label"}
    labels {default {} type list desc "internal nets to name by a text label (no port)"}
  }] $spec]
  set segs [dict get $p segments]
  if {![llength $segs]} { fail [list PARAM RANGE segments] "$who: parameter segments is empty; give at least one segment" }
  set i 0
  set norm {}
  foreach s $segs {
    incr i
    foreach k {gates n p} { if {![dict exists $s $k]} { dict set s $k {} } }
    # per-segment finger widths (a storage loop sized apart from the rest)
    foreach k {wn wp} {
      if {[dict exists $s $k]} {
        dict set s $k [dict get [checkparams "$who: segment $i" [list $k [dict get $spec_w $k]] [list $k [dict get $s $k]]] $k]
      } else {
        dict set s $k [dict get $p $k]
      }
    }
    foreach k [dict keys $s] {
      if {$k ni {gates n p wn wp fn fp}} { fail [list PARAM RANGE segments] "$who: segment $i: unknown key \"$k\"; allowed gates, n, p, wn, wp, fn, fp" }
    }
    # device flavours: fn nfet (svt: nfet_01v8, lvt: nfet_01v8_lvt), fp pfet
    # (hvt: pfet_01v8_hvt, svt: pfet_01v8)
    foreach {k def allowed} {fn svt {svt lvt} fp hvt {hvt svt}} {
      if {![dict exists $s $k]} { dict set s $k $def }
      if {[dict get $s $k] ni $allowed} {
        fail [list PARAM RANGE segments] "$who: segment $i: $k=\"[dict get $s $k]\"; allowed [join $allowed {, }]"
      }
    }
    if {[dict get $s fn] eq "lvt" && [dict get $s fp] eq "hvt" && [llength [dict get $s n]] && [llength [dict get $s p]]} {
      set gap [expr {[T pmos_band_bottom] - [T nmos_band_bottom] - [nm [dict get $s wn]]}]
      if {$gap < [_fdist nlvt phvt]} {
        fail [list PARAM RANGE segments] "$who: segment $i: an nfet_01v8_lvt of wn=[dict get $s wn] below a pfet_01v8_hvt leaves [um $gap] um between the gates; lvtn.9 needs [um [_fdist nlvt phvt]] (wn at most [um [expr {[T pmos_band_bottom] - [T nmos_band_bottom] - [_fdist nlvt phvt]}]])"
      }
    }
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

# Gate-to-gate distance (nm) two device flavours need for their threshold
# implants (Magic grows lvtn and hvtp from the gates by lvtn.4b / hvtp.3):
# classes nsvt nlvt phvt psvt.
proc ::icary::logic::_fdist {a b} {
  if {$a eq $b} { return 0 }
  set pair [lsort [list $a $b]]
  if {$pair eq {nlvt phvt}} { return [expr {[R lvtn.4b] + [R lvtn.9] + [R hvtp.3]}] }
  if {"nlvt" in $pair} { return [expr {[R lvtn.4b] + [R lvtn.3a]}] }
  if {$pair eq {phvt psvt}} { return [expr {[R hvtp.3] + [R hvtp.4]}] }
  return 0
}

# Flavour classes of a segment's gates.
proc ::icary::logic::_fclasses {s} {
  set out {}
  if {[llength [dict get $s n]]} { lappend out n[dict get $s fn] }
  if {[llength [dict get $s p]]} { lappend out p[dict get $s fp] }
  return $out
}

# Clearance (nm) of a segment's gates of class c from the cell's side edges:
# the library's default flavours (nsvt, phvt) keep none beyond the layer
# rules; another flavour keeps the full distance to any default or kit
# (psvt) neighbour gate, which may sit at the edge.
proc ::icary::logic::_fedge {c} {
  if {$c in {nsvt phvt}} { return 0 }
  return [tcl::mathfunc::max {*}[lmap nb {nsvt phvt psvt} {_fdist $c $nb}]]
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
  set wn [nm [tcl::mathfunc::max {*}[lmap s $segs {dict get $s wn}]]]
  set wp [nm [tcl::mathfunc::max {*}[lmap s $segs {dict get $s wp}]]]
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
  _strips $ny1 $ny2 $py1 $py2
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
      groups $groups ext $ext gext [list [lindex $gx 0] [expr {[lindex $gx end] + $l}]]]
  }

  # ---- pack segments left to right
  set rules {diff difftap.3 poly poly.2 li li.3 met1 m1.2}
  set offs {}
  set prev {}
  set fright {}   ;# flavour class -> right edge of its rightmost gate so far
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
    lassign [dict get $pl gext] g1 g2
    foreach fc [_fclasses [dict get $pl seg]] {
      set off [expr {max($off, [_fedge $fc] - $g1)}]
      dict for {fc2 r} $fright {
        set off [expr {max($off, $r + [_fdist $fc $fc2] - $g1)}]
      }
    }
    set off [::icary::draw::snapup $off]
    lappend offs $off
    set prev {}
    dict for {layer rule} $rules {
      dict set prev $layer [expr {[lindex [dict get $pl ext $layer] 1] + $off}]
    }
    foreach fc [_fclasses [dict get $pl seg]] {
      dict set fright $fc [expr {$g2 + $off}]
    }
  }
  set W 0
  dict for {layer rule} $rules {
    set W [expr {max($W, [dict get $prev $layer] + [::icary::cell::edge $rule])}]
  }
  dict for {fc r} $fright {
    set W [expr {max($W, $r + [_fedge $fc])}]
  }
  set site [T site_width]
  set sites [expr {($W + $site - 1) / $site}]
  set W [expr {$sites * $site}]

  # ---- frame, then paint
  set mark0 [::icary::draw::mark]
  set frame [::icary::cell::frame [list sites $sites kapwr 1]]
  # npc as one full-width band over the poly contacts (the kit's cells draw
  # such bands; separate npc islands next to a neighbour's band break npc.2).
  # At the cell edge a kit cell's npc may start as high as
  # npc_edge_bottom_max: the band reaches npc.1 above it, so that the
  # abutted union never narrows below npc.1
  set e15 [R licon.15]
  set npctop [expr {max($pcy1 + $c + $e15, [T npc_edge_bottom_max] + [R npc.1])}]
  set npc [list 0 [expr {$pcy1 - $e15}] $W $npctop]
  ::icary::draw::hint NPC [list $npc]
  set elems {}   ;# net -> list of {x1 x2 ylo yhi rlo rhi kind}
  set cuts {}    ;# signal net -> list of {contact-type box} (for damaged copies)
  set devices {}
  foreach pl $plan off $offs {
    set s [dict get $pl seg]
    set gates [dict get $s gates]
    set nS [dict get $s n]
    set pS [dict get $s p]
    set dx [expr {[dict get $pl dx] + $off}]
    set dx2 [expr {[dict get $pl dx2] + $off}]
    # this segment's widths: its own cut rows and li extents
    set ny2 [expr {$ny1 + [nm [dict get $s wn]]}]
    set py2 [expr {$py1 + [nm [dict get $s wp]]}]
    _strips $ny1 $ny2 $py1 $py2
    if {[llength $nS]} { ::icary::draw::rect ndiff $dx $ny1 $dx2 $ny2 }
    if {[llength $pS]} { ::icary::draw::rect pdiff $dx $py1 $dx2 $py2 }
    set gy1 [expr {[llength $nS] ? $ny1 - [R poly.8] : $bary1}]
    set gy2 [expr {[llength $pS] ? $py2 + [R poly.8] : $bary2}]
    set gx [lmap g [dict get $pl gx] {expr {$g + $off}}]
    foreach g $gx net $gates {
      ::icary::draw::rect poly $g $gy1 [expr {$g + $l}] $gy2
      # (poly over pdiff is Magic's pfet, pfet_01v8; over ndiff its nfet)
      if {[llength $pS] && [dict get $s fp] eq "hvt"} { ::icary::draw::rect pfethvt $g $py1 [expr {$g + $l}] $py2 }
      if {[llength $nS] && [dict get $s fn] eq "lvt"} { ::icary::draw::rect nfetlvt $g $ny1 [expr {$g + $l}] $ny2 }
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
        dict lappend cuts $net [list pc [::icary::draw::cut pc [expr {$pcx + $k * ($c + $csp)}] $pcy1]]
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
          dict lappend cuts $net [list $cont [::icary::draw::cut $cont $x [expr {$clo($side) + $k * ($c + $csp)}]]]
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
    # devices (for the caller's bookkeeping; LVS uses the schematic written apart from the layout)
    set models [dict create nsvt sky130_fd_pr__nfet_01v8 nlvt sky130_fd_pr__nfet_01v8_lvt \
      phvt sky130_fd_pr__pfet_01v8_hvt psvt sky130_fd_pr__pfet_01v8]
    foreach side {n p} model [list [dict get $models n[dict get $s fn]] [dict get $models p[dict get $s fp]]] w [list [nm [dict get $s wn]] [nm [dict get $s wp]]] {
      set S [dict get $s $side]
      if {![llength $S]} continue
      for {set i 0} {$i < [llength $gates]} {incr i} {
        lappend devices [list $model [um $w] [um $l] [lindex $S $i] [lindex $gates $i] [lindex $S $i+1]]
      }
    }
  }

  # ---- route signal nets: a met1 track each where one fits, else a met2
  # track with a landing (mcon, met1 pad, via1) on every part.  Nets that
  # failed go first on the next try, on met2 (at most one try per net).
  set fixed {}
  foreach e [lrange $::icary::draw::log $mark0 end] {
    lassign $e layer a b c d
    switch -- $layer {
      met1 - mcon { lappend fixed [list met1 $a $b $c $d] }
      met2 { lappend fixed [list met2 $a $b $c $d] }
      via1 { lappend fixed [list met1 $a $b $c $d] [list met2 $a $b $c $d] }
    }
  }
  set multi [lmap {k v} $elems {expr {[llength $v] > 1 ? $k : [continue]}}]
  set on2 {}
  # first all on met1; then the k nets of longest span on met2 (k = 1, 2,
  # ...), and failing that the nets that failed, added one by one
  set spans [lsort -decreasing -real -index 1 [lmap n $multi {
    set xs [concat {*}[lmap e [dict get $elems $n] {lrange $e 0 1}]]
    list $n [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}]
  }]]
  set longest [lmap sp $spans {lindex $sp 0}]
  set res {}
  for {set k 0} {$k <= [llength $longest]} {incr k} {
    set res [_route $elems $multi [lrange $longest 0 $k-1] $fixed $W $ymid $ymin $ymax $tw]
    if {[dict get $res failed] eq ""} break
  }
  set on2 {}
  while {[dict get $res failed] ne ""} {
    set f [dict get $res failed]
    if {$f in $on2} {
      fail [list LOGIC ROUTE $f] "$who: no met1 or met2 track reaches every part of net $f"
    }
    lappend on2 $f
    set res [_route $elems $multi $on2 $fixed $W $ymid $ymin $ymax $tw]
  }
  set elems [dict get $res elems]
  set tracks [dict get $res tracks]
  foreach s [dict get $res shapes] {
    lassign $s kind a b c d
    if {$kind in {mcon via1}} {
      dict lappend cuts $c [list $kind [::icary::draw::cut $kind $a $b]]
    } else {
      ::icary::draw::rect $kind $a $b $c $d
    }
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
  foreach net [dict get $p labels] {
    if {![dict exists $elems $net]} {
      fail [list PARAM RANGE labels] "$who: label $net is not a net of the segments"
    }
    lassign [lindex [dict get $elems $net] 0] a b lo hi
    ::icary::draw::text $net li $a $lo $b $hi
  }
  return [dict create width $W sites $sites pins $pins tracks $tracks devices $devices frame $frame cuts $cuts]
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

# Route every net of NETS with two or more parts: nets in ON2 first, on met2,
# then the rest on met1 (most parts first), each at the free height nearest
# YMID that every part's li can reach.  Returns {elems tracks shapes failed}:
# the parts with their li stretched to the track, {net {layer y}}, the shapes
# to paint ({met1|met2 box} or {mcon|via1 x y}), and the first net that found
# no track ("" when all are routed).
proc ::icary::logic::_route {elems nets on2 fixed W ymid ymin ymax tw} {
  set cm [R ct.1]
  set v [R via.1a]
  set obs $fixed   ;# {layer x1 y1 x2 y2 ?net?}
  set shapes {}
  set tracks {}
  # landing pad: met1 around the mcon and the via (via.4a/via.5a; m1.6 area)
  set padw [expr {$v + 2 * [R via.4a]}]
  set padh [expr {max($v + 2 * [R via.5a], $cm + 2 * [R m1.5], \
                      [::icary::draw::snapup [expr {double([R m1.6]) / $padw}]])}]
  set m2h [expr {$v + 2 * [R m2.4]}]
  set m2end [expr {$v / 2 + [R m2.5]}]
  set e2 [::icary::cell::edge m2.2]
  set rest [lsort -decreasing -command [list apply {{el a b} {
    expr {[llength [dict get $el $a]] - [llength [dict get $el $b]]}}} $elems] \
    [lmap n $nets {expr {$n in $on2 ? [continue] : $n}}]]
  set order [concat [lmap n $on2 {list $n met2}] [lmap n $rest {list $n met1}]]
  set cands {}
  for {set y $ymin} {$y <= $ymax} {incr y $::icary::grid_nm} { lappend cands $y }
  set cands [lsort -integer -command [list apply {{m a b} {
    expr {abs($a - $m) - abs($b - $m)}}} $ymid] $cands]
  foreach item $order {
    lassign $item net layer
    set parts [dict get $elems $net]
    set xc [lmap e $parts {expr {([lindex $e 0] + [lindex $e 1]) / 2}}]
    set best {}
    foreach y $cands {
      set ok 1
      foreach e $parts {
        lassign $e a b lo hi rlo rhi
        if {$y - $cm / 2 < $rlo || $y + $cm / 2 > $rhi} { set ok 0; break }
      }
      if {!$ok} continue
      set new {}
      if {$layer eq "met1"} {
        set xs [concat {*}[lmap e $parts {lrange $e 0 1}]]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - [R m1.5]}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + [R m1.5]}]
        set ty1 [::icary::draw::snap [expr {$y - $tw / 2}]]
        lappend new [list met1 $x1 $ty1 $x2 [expr {$ty1 + $tw}]]
      } else {
        set x1 [::icary::draw::snap [expr {[tcl::mathfunc::min {*}$xc] - $m2end}]]
        set x2 [::icary::draw::snapup [expr {[tcl::mathfunc::max {*}$xc] + $m2end}]]
        if {$x1 < $e2 || $x2 > $W - $e2} continue
        set ty1 [::icary::draw::snap [expr {$y - $m2h / 2}]]
        lappend new [list met2 $x1 $ty1 $x2 [expr {$ty1 + $m2h}]]
        foreach x $xc {
          set px [::icary::draw::snap [expr {$x - $padw / 2}]]
          set py [::icary::draw::snap [expr {$y - $padh / 2}]]
          lappend new [list met1 $px $py [expr {$px + $padw}] [expr {$py + $padh}]]
        }
      }
      foreach r $new {
        lassign $r l a b c d
        set s [R [expr {$l eq "met1" ? "m1.2" : "m2.2"}]]
        foreach o $obs {
          lassign $o ol oa ob oc od on
          if {$ol ne $l || $on eq $net} continue
          if {$a < $oc + $s && $oa < $c + $s && $b < $od + $s && $ob < $d + $s} { set ok 0; break }
        }
        if {!$ok} break
      }
      if {$ok} { set best $y; break }
    }
    if {$best eq ""} {
      return [dict create elems $elems tracks $tracks shapes $shapes failed $net]
    }
    set y $best
    foreach r $new { lappend obs [concat $r [list $net]]; lappend shapes $r }
    set y1 [::icary::draw::snap [expr {$y - $cm / 2}]]
    set newparts {}
    foreach e $parts x $xc {
      lassign $e a b lo hi rlo rhi kind
      lappend newparts [list $a $b [expr {min($lo, $y1)}] [expr {max($hi, $y1 + $cm)}] $rlo $rhi $kind]
      lappend shapes [list mcon [::icary::draw::snap [expr {$x - $cm / 2}]] $y1 $net]
      if {$layer eq "met2"} {
        lappend shapes [list via1 [::icary::draw::snap [expr {$x - $v / 2}]] [::icary::draw::snap [expr {$y - $v / 2}]] $net]
      }
    }
    dict set elems $net $newparts
    dict set tracks $net [list $layer $y]
  }
  return [dict create elems $elems tracks $tracks shapes $shapes failed ""]
}

# Cut rows and li extents of the n and p strips for diffusions y1..y2 (nm),
# set in the caller's arrays ncut, clo, chi, lilo, lihi (indexed n, p).
proc ::icary::logic::_strips {ny1 ny2 py1 py2} {
  upvar 1 ncut ncut clo clo chi chi lilo lilo lihi lihi
  set c [R licon.1]
  set csp [R licon.2]
  set e5a [R licon.5a]
  foreach {side y1 y2} [list n $ny1 $ny2 p $py1 $py2] {
    lassign [::icary::draw::fit [expr {$y2 - $y1 - 2 * $e5a}] $c $csp] ncut($side) off
    set clo($side) [expr {$y1 + $e5a + $off}]
    set chi($side) [expr {$clo($side) + $ncut($side) * $c + ($ncut($side) - 1) * $csp}]
    set lilo($side) [expr {$clo($side) - [R li.5]}]
    set lihi($side) [expr {$chi($side) + [R li.5]}]
  }
}
