# scripts/lib/build.tcl -- shared steps of the Magic batch scripts: reading
# the environment, starting a cell, placing a list of primitives in a grid,
# writing GDS and the reference netlist written from the parameters.

namespace eval ::icary::build {}

# env NAME ?allowed?  -- a required environment variable, checked.
proc ::icary::build::env {name {allowed {}}} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    ::icary::fail [list BUILD ENV $name] "build: environment variable $name is not set"
  }
  set v $::env($name)
  if {[llength $allowed] && $v ni $allowed} {
    ::icary::fail [list BUILD ENV $name] "build: $name=\"$v\" is not one of: [join $allowed {, }]"
  }
  return $v
}

proc ::icary::build::newcell {name} {
  drc off
  snap internal
  load $name -silent
  select top cell
  catch {erase *}
  set ::icary::draw::log {}
  set ::icary::draw::portidx 0
  set ::icary::draw::hints {}
}

# The parameter sweep of each primitive kind in each mode: a list of
# {proc params} items.  Widths that cannot hold two cuts are left out of
# relaxed mode (they are refused there: see tests/prim.test).
proc ::icary::build::sweep {kind mode} {
  set items {}
  set ws [expr {$mode eq "min" ? {0.42 0.65 1.5} : {0.65 0.84 1.5}}]
  switch -- $kind {
    nfet - pfet {
      set i 0
      foreach w $ws {
        foreach l {0.15 0.35 1.0} {
          foreach nf {1 2 5} {
            lappend items [list $kind [list w $w l $l nf $nf name M[incr i]]]
          }
        }
      }
      foreach nf {1 2} {
        lappend items [list $kind [list w [lindex $ws 1] l 0.15 nf $nf contacts min name M[incr i]]]
      }
    }
    tap {
      set i 0
      foreach type {ptap ntap} {
        foreach len {0.9 1.5 4.0} {
          foreach met1 {0 1} {
           foreach orient {h v} {
            incr i
            set name [expr {$type eq "ptap" ? "VNB" : "T$i"}]
            lappend items [list tapstrip [list type $type len $len met1 $met1 orient $orient name $name]]
           }
          }
        }
      }
    }
    ring {
      set i 0
      foreach type {ptap ntap} {
        foreach sz {{0.5 0.5} {2.0 1.0} {4.0 3.0}} {
          incr i
          set name [expr {$type eq "ptap" ? "VNB" : "R$i"}]
          lappend items [list guardring [list type $type x1 0 y1 0 x2 [lindex $sz 0] y2 [lindex $sz 1] name $name]]
        }
      }
    }
    via {
      set i 0
      set fp [expr {$mode eq "min" ? {{0.6 0.6} {0.6 1.2} {2.0 2.0}} : {{0.9 0.9} {0.9 1.6} {2.0 2.0}}}]
      foreach top {met1 met2 met3} {
        foreach sz $fp {
          lappend items [list viastack [list top $top w [lindex $sz 0] h [lindex $sz 1] name V[incr i]]]
        }
      }
    }
  }
  return $items
}

# Place items left to right in rows; MOS items get a guard ring of the right
# kind (which also gives their body a terminal).  Returns the devices list
# with absolute net names.
proc ::icary::build::array {items {pitch_um 2.0} {rowlen_um 60}} {
  set gap [::icary::nm $pitch_um]
  set rowlen [::icary::nm $rowlen_um]
  set x 0; set y 0; set rowh 0
  set devs {}
  foreach it $items {
    lassign $it kind params
    set sz [size $kind $params]
    lassign $sz w h
    if {$x > 0 && $x + $w > $rowlen} { set x 0; set y [expr {$y + $rowh + $gap}]; set rowh 0 }
    lappend devs {*}[dict get [place $kind $params $x $y] devices]
    set x [expr {$x + $w + $gap}]
    set rowh [expr {max($rowh, $h)}]
  }
  return $devs
}

# Draw KIND at its own coordinates with painting off and return the bbox
# {x1 y1 x2 y2} (nm) of what it would paint; the log is left as it was.
proc ::icary::build::_dry {kind params} {
  set en $::icary::draw::enabled
  set ::icary::draw::enabled 0
  set n0 [::icary::draw::mark]
  set idx $::icary::draw::portidx
  try {
    _draw $kind $params
    set bb [::icary::draw::extent $n0]
  } finally {
    set ::icary::draw::enabled $en
    set ::icary::draw::log [lrange $::icary::draw::log 0 $n0-1]
    set ::icary::draw::portidx $idx
  }
  return $bb
}

# {w h} (nm) of KIND as place would draw it.
proc ::icary::build::size {kind params} {
  lassign [_dry $kind $params] a b c d
  return [list [expr {$c - $a}] [expr {$d - $b}]]
}

# Draw KIND with its lower-left bbox corner at x,y (nm); returns the
# primitive's info dict (devices with absolute net names).
proc ::icary::build::place {kind params x y} {
  lassign [_dry $kind $params] bx by
  return [_draw $kind $params [expr {$x - $bx}] [expr {$y - $by}]]
}

# Draw one item offset by dx,dy (nm); MOS kinds get a guard ring.
proc ::icary::build::_draw {kind params {dx 0} {dy 0}} {
  set um ::icary::um
  switch -- $kind {
    nfet - pfet {
      set x [expr {([dict exists $params x] ? [::icary::nm [dict get $params x]] : 0) + $dx}]
      set y [expr {([dict exists $params y] ? [::icary::nm [dict get $params y]] : 0) + $dy}]
      set info [::icary::prim::$kind [dict merge $params [list x [$um $x] y [$um $y]]]]
      lassign [dict get $info bbox] a b c d
      set name [dict get $info name]
      # every p tap shares the one substrate: nfet bodies are all VNB;
      # each pfet has its own nwell, so its own body net
      set body [expr {$kind eq "nfet" ? "VNB" : "${name}_B"}]
      set ring [::icary::prim::guardring [list x1 [$um $a] y1 [$um $b] x2 [$um $c] y2 [$um $d] \
        type [expr {$kind eq "nfet" ? "ptap" : "ntap"}] name $body]]
      set devs {}
      foreach d [dict get $info devices] {
        lassign $d model w l nf ports
        lappend devs [list $model $w $l $nf [dict merge $ports [list B $body]]]
      }
      dict set info devices $devs
      return $info
    }
    default {
      set x [expr {([dict exists $params x] ? [::icary::nm [dict get $params x]] : 0) + $dx}]
      set y [expr {([dict exists $params y] ? [::icary::nm [dict get $params y]] : 0) + $dy}]
      if {$kind eq "guardring"} {
        set p $params
        foreach {k v} {x1 x x2 x y1 y y2 y} {
          dict set p $k [$um [expr {[::icary::nm [dict get $params $k]] + [set $v]}]]
        }
        return [::icary::prim::guardring $p]
      }
      return [::icary::prim::$kind [dict merge $params [list x [$um $x] y [$um $y]]]]
    }
  }
}

# Damage for mutants: remove one cut (Magic contact TYPE over BOX) and
# repaint the layers it joined, so only the connection is lost.
proc ::icary::build::remove_cut {type box args} {
  ::icary::draw::erase $type {*}$box
  foreach layer $args { ::icary::draw::rect $layer {*}$box }
}

# Write GDS and the reference netlist of the devices (one line per finger).
proc ::icary::build::finish {top out devs} {
  file mkdir $out
  select top cell
  set ports {}
  foreach l [::icary::build::labels] { lappend ports $l }
  # GDS first: Magic 8.3's .mag save garbles the mask hints (implant bands)
  # of the cell in memory, and a GDS written after it would lose them
  set gds [file join $out $top.gds]
  gds write $gds.tmp
  file rename -force $gds.tmp $gds
  # save by name from inside $out: "save /path/x" would name the cell by its path
  set here [pwd]
  cd $out
  save $top
  cd $here
  set sp "* $top: reference netlist written from the primitive parameters\n"
  append sp ".subckt $top [join [lsort -unique $ports] { }]\n"
  set i 0
  foreach d $devs {
    lassign $d model w l nf p
    for {set f 0} {$f < $nf} {incr f} {
      append sp "X[incr i] [dict get $p D] [dict get $p G] [dict get $p S] [dict get $p B] $model w=$w l=$l\n"
    }
  }
  append sp ".ends\n"
  ::icary::writefile [file join $out $top.ref.spice] $sp
  # mask hints (implant bands, areaid.sc) for whoever reloads the .mag
  ::icary::writefile [file join $out $top.hints] "$::icary::draw::hints\n"
  # the rule mode the layout was drawn in, read by the checks (cut count)
  ::icary::writefile [file join $out $top.mode] "[::icary::rules::mode]\n"
}

# Port names of the edit cell.
proc ::icary::build::labels {} {
  set names {}
  set n [port last]
  for {set i 1} {$i <= $n} {incr i} {
    set nm [port $i name]
    if {$nm ne ""} { lappend names $nm }
  }
  return $names
}
