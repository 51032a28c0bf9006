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
# canaries can be drawn by skewing one side.  canary (1 or 0: the state the
# cell loses early) and step (its place in the ladder) name a canary; they
# change nothing drawn (cells/cells.tcl, char/retention.tcl canary).
proc ::icary::cells::srdfxtp {params} {
  return [::icary::cells::retff srdfxtp [dict merge {reset 0} $params]]
}

proc ::icary::cells::retff {who params} {
  set p [::icary::checkparams cells::$who {
    reset {default 0 type bool desc "asynchronous active-low RESET_B"}
    lfb {default 0 type bool desc "leakage-feedback slave (cells/srlfdfxtp)"}
    wnf {default 0.42 type double min 0.42 max 0.93 grid 0.005 rule difftap.2 desc "lfb: feedback nfet width (um)"}
    wpf {default 0.42 type double min 0.42 max 1.12 grid 0.005 rule difftap.2 desc "lfb: sleep and feedback pfets, width (um)"}
    wn1 {default 0.42 type double min 0.42 max 0.93 grid 0.005 rule difftap.2 desc "loop NAND qs: nfet width (um)"}
    wp1 {default 0.42 type double min 0.42 max 1.12 grid 0.005 rule difftap.2 desc "loop NAND qs: pfet width (um)"}
    wn2 {default 0.42 type double min 0.42 max 0.93 grid 0.005 rule difftap.2 desc "loop NAND qbs: nfet width (um)"}
    wp2 {default 0.42 type double min 0.42 max 1.12 grid 0.005 rule difftap.2 desc "loop NAND qbs: pfet width (um)"}
    fn1 {default svt type enum values {svt lvt} desc "loop NAND qs: nfet flavour (svt nfet_01v8, lvt nfet_01v8_lvt)"}
    fn2 {default svt type enum values {svt lvt} desc "loop NAND qbs: nfet flavour (svt nfet_01v8, lvt nfet_01v8_lvt)"}
    canary {default none type enum values {none 1 0} desc "canary of the core cell: the state it loses early (ladder metadata; the skew itself is wn1/wn2)"}
    step {default 0 type int min 0 max 9 desc "canary step (1 = nearest the core cell), 0 for a core cell"}
  } $params]
  dict with p {}
  if {($canary eq "none") != ($step == 0)} {
    ::icary::fail [list PARAM RANGE step] "cells::$who: parameter step=$step with canary=$canary; allowed: step 0 with canary none, step 1..9 with canary 1 or 0"
  }
  if {$lfb} {
    if {$reset} {
      ::icary::fail [list PARAM RANGE reset] "cells::$who: parameter reset=1 with lfb=1: the leakage-feedback flip-flop has no reset variant; allowed reset 0 with lfb 1"
    }
    return [lfbff $who $p]
  }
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
  lappend segs [list gates {sb qbs} n {VGND - qs} p {KAPWR qs KAPWR} wn $wn1 wp $wp1 fn $fn1]
  if {$r} {
    lappend segs [list gates {rb qs} n {VGND - xs} p {KAPWR qbs KAPWR} wn $wn2 wp $wp2 fn $fn2]
    lappend segs [list gates {rs} n {xs qbs} p {KAPWR qbs} wn $wn2 wp $wp2 fn $fn2]
    # reset of the slave, gated by SLEEP_B (KAPWR); rst = !RESET_B is on VPWR
    lappend segs {gates {rst SLEEP_B} n {VGND - rs} p {KAPWR rs KAPWR}}
  } else {
    lappend segs [list gates {rb qs} n {VGND - qbs} p {KAPWR qbs KAPWR} wn $wn2 wp $wp2 fn $fn2]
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

# ::icary::cells::lfbff -- the leakage-feedback flip-flop (LFBFF, after the
# first reference's section B: MTCMOS, fast devices on the active path,
# sleep devices cutting its leakage in sleep, a feedback path holding the
# state).  The clock gate, the slave gating and the master are those of
# retff; the slave loop is
#   qs  = !(sb & qbs)                KAPWR, pfet_01v8_hvt / nfet_01v8:
#                                    the holding gate
#   qbs = !(rb & qs) on rails vp/vn  pfet_01v8 / nfet_01v8_lvt: the fast
#                                    gate of the active path (CLK->Q)
#   vp: KAPWR through the feedback pfet_01v8_hvt (gate qs) and the sleep
#       pfet_01v8_hvt (gate rb)
#   vn: VGND through the feedback nfet_01v8 (gate qs)
# The feedback devices keep the one rail that the stored qbs needs (qbs =
# 1: qs = 0, the feedback pfet; qbs = 0: qs = 1, the feedback nfet).  The
# sleep pfet is on only while the slave writes a 1 (rb = 0, CLK high and
# SLEEP_B high); a 0 is written through qs, which turns the feedback nfet
# on first.  In sleep (and whenever the slave is closed) rb = 1: the fast
# gate's off path leaks only through an off feedback or sleep device in
# series.  Q (on the virtual VPWR, cut by the row's header in sleep) is
# fast too.  The master and its clock stay in the default flavours: they
# are not on the CLK->Q path, and drawn fast (tried) their pfet_01v8
# (about 100 pA/um off) made the cell leak 2.4 nW awake at tt against
# 0.37 nW for the kit's hs dfxtp_1.
# Segment order: found by trying every order of the slave's segments
# (the first that routes at the smallest width).
proc ::icary::cells::lfbff {who p} {
  dict with p {}
  set F {fn lvt fp svt}
  set segs {}
  lappend segs {gates {CLK SLEEP_B} n {VGND - ckn} p {KAPWR ckn KAPWR}}
  lappend segs {gates {ckn} n {VGND cks} p {KAPWR cks}}
  lappend segs {gates {cks} n {VGND ckm} p {VPWR ckm}}
  lappend segs {gates {D D ckm} n {db VGND - a} p {db VPWR a VPWR}}
  lappend segs {gates {db ckm} n {VGND - b} p {VPWR b VPWR}}
  lappend segs {gates {a mb} n {VGND - m} p {VPWR m VPWR}}
  lappend segs {gates {b m} n {VGND - mb} p {VPWR mb VPWR}}
  lappend segs {gates {mb cks} n {VGND - rb} p {KAPWR rb KAPWR}}
  lappend segs {gates {m cks} n {VGND - sb} p {KAPWR sb KAPWR}}
  lappend segs [list gates {rb} p {vp KAPWR} wp $wpf]
  lappend segs [list gates {qs} n {vn VGND} p {vp KAPWR} wn $wnf wp $wpf]
  lappend segs [list gates {sb qbs} n {VGND - qs} p {KAPWR qs KAPWR} wn $wn1 wp $wp1]
  lappend segs [dict merge [list gates {qs rb} n {qbs - vn} p {qbs vp qbs} wn $wn2 wp $wp2] $F]
  lappend segs [dict merge {gates {qbs} n {VGND Q} p {VPWR Q}} $F]
  set pins {CLK input D input SLEEP_B input Q output}
  set labels {qs qbs m mb ckn cks sb rb vp vn}
  return [::icary::logic::draw [list pins $pins segments $segs labels $labels]]
}
