# cells/srdfxtp/layout.tcl -- retention master-slave D flip-flop (and its
# reset variant, cells/srdfrtp), built from static CMOS gates only.
#
#   ckn = !(CLK & SLEEP_B)        KAPWR   slave clock, forced low in retention
#   cks = !ckn                    KAPWR
#   ckm = !cks                    VPWR    master clock (transparent while CLK = 0)
#   db  = !D, a = !(D & ckm), b = !(db & ckm)          VPWR  master gating
#   m   = !(a & mb), mb = !(b & m [& RESET_B])         VPWR  master latch
#   sb  = !(m & cks), rb = !(mb & cks)                 KAPWR slave gating
#   qs  = !(sb & qbs), qbs = !(rb & qs [& rs])         KAPWR slave latch (the
#                                                      storage loop)
#   rs  = !(rst & SLEEP_B), rst = !RESET_B             reset of the slave,
#                                                      ignored in retention
#   Q   = !qbs                    VPWR    output driver
#
# With SLEEP_B = 0, ckn = 1 and cks = 0 whatever CLK does, so sb = rb = 1
# and the two loop NANDs act as a pair of inverters on KAPWR: the state
# stays whatever CLK, D, RESET_B and VPWR do.  Every KAPWR gate whose input
# comes from the VPWR domain (m, mb, rst) or a pin (CLK) has a series nfet
# on SLEEP_B or cks, so a floating input draws no crowbar current.
#
# Parameters: the storage loop's finger widths, per NAND (qs side: wn1/wp1,
# qbs side: wn2/wp2), so that hold-1 and hold-0 can be balanced, and
# canaries can be drawn by skewing one side.
proc ::icary::cells::srdfxtp {params} {
  return [::icary::cells::retff srdfxtp [dict merge {reset 0} $params]]
}

proc ::icary::cells::retff {who params} {
  set p [::icary::checkparams cells::$who {
    reset {default 0 type bool desc "asynchronous active-low RESET_B"}
    wn1 {default 0.42 type double min 0.42 max 0.93 grid 0.005 rule difftap.2 desc "loop NAND qs: nfet width (um)"}
    wp1 {default 0.42 type double min 0.42 max 1.12 grid 0.005 rule difftap.2 desc "loop NAND qs: pfet width (um)"}
    wn2 {default 0.42 type double min 0.42 max 0.93 grid 0.005 rule difftap.2 desc "loop NAND qbs: nfet width (um)"}
    wp2 {default 0.42 type double min 0.42 max 1.12 grid 0.005 rule difftap.2 desc "loop NAND qbs: pfet width (um)"}
  } $params]
  dict with p {}
  set r $reset
  set segs {}
  # clocks: the slave's clock gate on KAPWR, ckm on VPWR
  lappend segs {gates {CLK SLEEP_B} n {VGND - ckn} p {KAPWR ckn KAPWR}}
  lappend segs {gates {ckn} n {VGND cks} p {KAPWR cks}}
  lappend segs {gates {cks} n {VGND ckm} p {VPWR ckm}}
  # master (VPWR): transparent while ckm = 1
  lappend segs {gates {D D ckm} n {db VGND - a} p {db VPWR a VPWR}}
  lappend segs {gates {db ckm} n {VGND - b} p {VPWR b VPWR}}
  lappend segs {gates {a mb} n {VGND - m} p {VPWR m VPWR}}
  if {$r} {
    lappend segs {gates {b m} n {VGND - xm} p {VPWR mb VPWR}}
    lappend segs {gates {RESET_B} n {xm mb} p {VPWR mb}}
    lappend segs {gates {RESET_B} n {VGND rst} p {VPWR rst}}
  } else {
    lappend segs {gates {b m} n {VGND - mb} p {VPWR mb VPWR}}
  }
  # slave gating and the storage loop (KAPWR)
  lappend segs {gates {m cks} n {VGND - sb} p {KAPWR sb KAPWR}}
  lappend segs {gates {mb cks} n {VGND - rb} p {KAPWR rb KAPWR}}
  lappend segs [list gates {sb qbs} n {VGND - qs} p {KAPWR qs KAPWR} wn $wn1 wp $wp1]
  if {$r} {
    lappend segs [list gates {rb qs} n {VGND - xs} p {KAPWR qbs KAPWR} wn $wn2 wp $wp2]
    lappend segs [list gates {rs} n {xs qbs} p {KAPWR qbs} wn $wn2 wp $wp2]
    # reset of the slave, gated by SLEEP_B (KAPWR); rst = !RESET_B is on VPWR
    lappend segs {gates {rst SLEEP_B} n {VGND - rs} p {KAPWR rs KAPWR}}
  } else {
    lappend segs [list gates {rb qs} n {VGND - qbs} p {KAPWR qbs KAPWR} wn $wn2 wp $wp2]
  }
  # output driver (VPWR)
  lappend segs {gates {qbs} n {VGND Q} p {VPWR Q}}
  set pins {CLK input D input SLEEP_B input Q output}
  if {$r} { lappend pins RESET_B input }
  # internal nodes named for probing and for the retention benches' initial
  # state (tcl/icary/retention.tcl sets them with .ic)
  set labels {qs qbs m mb ckn cks sb rb}
  if {$r} { lappend labels rs }
  return [::icary::logic::draw [list pins $pins segments $segs labels $labels]]
}
