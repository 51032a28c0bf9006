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

# a canary names its state and its step together (cells/cells.tcl); a core
# cell neither (retff and tgff)
proc ::icary::cells::_canary {who canary step} {
  if {($canary eq "none") != ($step == 0)} {
    ::icary::fail [list PARAM RANGE step] "$who: parameter step=$step with canary=$canary; allowed: step 0 with canary none, step 1..9 with canary 1 or 0"
  }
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
  _canary cells::$who $canary $step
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

# ::icary::cells::tgff -- the transmission-gate retention flip-flop drawn by
# the dense column generator (tcl/icary/dense.tcl): issue 30's replacement
# for srdfxtp's NAND latches, not yet a library cell (its canaries, banks,
# retention figures at every corner and the routed blocks are still to be
# moved onto it; docs/cells.md, status).  Schematic, written apart from the
# layout: cells/srdfxtp/tgff.spice.
#   ckn = !(CLK & SLEEP_B), cks = !ckn          KAPWR  slave clock, forced
#                                                      to ckn 1 in retention
#   d1  = !D                                     VPWR   D reaches gates only
#   m   = d1 through a TG (n: ckn, p: cks)       VPWR   master, open at CLK 0
#   mb  = !m; m kept by a weak inverter of mb    VPWR   (its pull-down
#         through an nfet on cks: off while the master is open)
#   mbb = !mb                                    VPWR   the slave's source
#   qbs = mbb through a TG (n: cks, p: ckn)      KAPWR  slave, open at CLK 1
#   qs  = !qbs; qbs kept by an inverter of qs    KAPWR  the storage loop
#         (its pull-down through an nfet on ckn: off while the slave writes)
#   Q   = !qbs                                   VPWR   output driver
# With SLEEP_B = 0, ckn = 1 and cks = 0 whatever CLK does: the slave's TG is
# off and both keeper halves are on, so qs / qbs hold on KAPWR while VPWR
# is off.  The slave's only inputs from the VPWR domain reach it through
# that TG (off) -- no KAPWR gate has a VPWR-domain input.  D reaches gates
# only: on a TG, its pfet's diffusion sat in the KAPWR nwell, and a D held
# high in retention forward-biased it once KAPWR was lowered (the retention
# sweep's converge check found it: docs/cells.md).
# Layout: three diffusion runs -- the clock gate (NAND2 + inverter, KAPWR;
# its CLK and SLEEP_B pads at the cell's left, below them no metal, so a
# router reaches them on met2 from below), master and slave on one run
# (VPWR and KAPWR pfets on one pdiff, split by gates), the output inverter
# (its gate joined to the slave inverter's by a poly bar).  ckn runs on a
# met2 track above the pads, cks on a met1 track below them, mb on met1
# above them; qbs on a met1 loop round the pads, m and qs on met2 at pad
# height.  The Q driver's pfet is pfet_01v8 (its hvt twin made CLK->Q
# 20 ps slower); every other pfet pfet_01v8_hvt.
# Parameters: the storage loop's widths (qs side, the inverter qbs -> qs:
# wn1/wp1; qbs side, the keeper qs -> qbs: wn2 its nfet stack, wp2 its
# pfet) and flavours (fn1, fn2), the slave TG's nfet (wt, ft), so that a
# canary can be drawn by skewing one side; canary/step name a canary.
proc ::icary::cells::tgff {params} {
  set who cells::tgff
  set p [::icary::checkparams $who {
    wn1 {default 0.55 type double min 0.42 max 0.74 grid 0.005 rule difftap.2 desc "slave inverter qbs -> qs: nfet width (um)"}
    wp1 {default 1.0 type double min 0.42 max 1.0 grid 0.005 rule difftap.2 desc "slave inverter qbs -> qs: pfet width (um)"}
    wn2 {default 0.55 type double min 0.42 max 0.74 grid 0.005 rule difftap.2 desc "slave keeper qs -> qbs: nfet stack width (um)"}
    wp2 {default 0.42 type double min 0.42 max 1.0 grid 0.005 rule difftap.2 desc "slave keeper qs -> qbs: pfet width (um)"}
    fn1 {default svt type enum values {svt lvt} desc "slave inverter nfet flavour (svt nfet_01v8, lvt nfet_01v8_lvt)"}
    fn2 {default svt type enum values {svt lvt} desc "slave keeper nfets' flavour (svt nfet_01v8, lvt nfet_01v8_lvt)"}
    wt {default 0.55 type double min 0.42 max 0.74 grid 0.005 rule difftap.2 desc "slave TG: nfet width (um)"}
    ft {default svt type enum values {svt lvt} desc "slave TG nfet flavour (svt nfet_01v8, lvt nfet_01v8_lvt)"}
    wnc {default 0.74 type double min 0.42 max 0.74 grid 0.005 rule difftap.2 desc "clock gate: nfet width (um)"}
    wpc {default 1.12 type double min 0.42 max 1.12 grid 0.005 rule difftap.2 desc "clock gate: pfet width (um)"}
    wnm {default 0.55 type double min 0.42 max 0.74 grid 0.005 rule difftap.2 desc "master and slave TGs and inverters: nfet width (um)"}
    wpm {default 1.0 type double min 0.42 max 1.12 grid 0.005 rule difftap.2 desc "master and slave TGs and inverters: pfet width (um)"}
    wpk {default 0.42 type double min 0.42 max 1.0 grid 0.005 rule difftap.2 desc "master keeper: pfet width (um)"}
    wnq {default 0.74 type double min 0.42 max 0.74 grid 0.005 rule difftap.2 desc "output driver: nfet width (um; at most the bar's poly.4 from its ndiff)"}
    wpq {default 1.12 type double min 0.42 max 1.12 grid 0.005 rule difftap.2 desc "output driver: pfet width (um)"}
    ylo {default 0.53 type double min 0.5 max 1 grid 0.005 desc "the m and qbs met1 loops' low side: the lowest met1 track clear of the VGND rail (um)"}
    yhi {default 2.0 type double min 1.9 max 2.1 grid 0.005 desc "their high side and the ckn met2 track, below the KAPWR pads (um)"}
    yck {default 0.96 type double min 0.9 max 1.1 grid 0.005 desc "the cks track, between the low loops and the pads (um)"}
    ypad {default 1.34 type double min 1.1 max 1.45 grid 0.005 desc "the pads' contact bottom, clear of the cks track's metal (um)"}
    ytap {default 1.07 type double min 0.9 max 1.2 grid 0.005 desc "where the clock gate's ckn n strip climbs to the ckn track (um)"}
    canary {default none type enum values {none 1 0} desc "canary of the core cell: the state it loses early (ladder metadata; the skew itself is wn1/wn2)"}
    step {default 0 type int min 0 max 9 desc "canary step (1 = nearest the core), 0 for a core cell"}
  } $params]
  dict with p {}
  _canary $who $canary $step
  # heights (um): met1 loops of m and qbs, the ckn / cks met2 tracks; the
  # master-slave run's pads in one row (yp: its height, dense::draw's)
  set lo $ylo
  set hi $yhi
  set yk $yck
  set pady $ypad
  set yp pad
  set r1 [list wn $wnc wp $wpc padrow 1 items [list \
    [list kind strip name c_nn n ckn p KAPWR taps [list [list $ytap m2]] vert2 [list ckn $ytap $hi]] \
    [list kind col g SLEEP_B pady $pady] \
    [list kind strip n - p ckn taps [list [list $hi m2]]] \
    [list kind col g CLK pady $pady] \
    {kind strip n VGND p KAPWR} \
    [list kind col g ckn land m2 vert2 $hi pady $pady] \
    [list kind strip name c_cks n cks p cks taps [list [list $yk m1]]] \
  ]]
  set r2 [list wn $wnm wp $wpm padrow 1 items [list \
    [list kind strip name s_mb n mb p mb taps [list [list $hi m1]]] \
    [list kind col name invm g m land m2 pady $pady] \
    {kind strip n VGND p VPWR} \
    [list kind col name kmd g mb wp $wpk land m1 vert $hi] \
    {kind strip n - p m} \
    [list kind col name kmc g cks side n land m1 vert $yk] \
    [list kind strip name s_m n m p m taps [list [list $yp m2]]] \
    [list kind col g ckn side n land m2 vert2 $hi] \
    {kind strip n - p -} \
    [list kind col name tgmp g cks side p land m1 vert $yk] \
    {kind strip n d1 p d1} \
    {kind col g D} \
    {kind strip n VGND p VPWR} \
    [list kind col name invb g mb land m1 vert $hi] \
    {kind strip n mbb p mbb} \
    [list kind col name tgsn g cks side n wn $wt fn $ft land m1 vert $yk] \
    [list kind strip name s5 n qbs p - taps [list [list $lo m1]]] \
    [list kind col name ksc g ckn wn $wn2 fn $fn2 land m2 vert2 $hi] \
    [list kind strip name s6 n - p qbs taps [list [list $hi m1]]] \
    [list kind col name ksd g qs wn $wn2 wp $wp2 fn $fn2 land m2] \
    [list kind strip name s7 n VGND p KAPWR vert [list qbs $lo $hi]] \
    [list kind col name invs g qbs wn $wn1 wp $wp1 fn $fn1 land m1] \
    [list kind strip name s8 n qs p qs taps [list [list $yp m2]]] \
  ]]
  set r3 [list wn $wnq wp $wpq items [list \
    {kind strip n VGND p VPWR} \
    {kind col g qbs pad 0 bar invs fp svt} \
    {kind strip n Q p Q} \
  ]]
  set spans [list \
    [list m1 cks $yk c_cks tgsn] \
    [list m2 ckn $hi c_nn ksc] \
    [list m2 m $yp invm s_m] \
    [list m1 mb $hi s_mb invb] \
    [list m1 qbs $lo s5 s7] [list m1 qbs $hi s6 s7] [list m1 qbs $yp invs s7] \
    [list m2 qs $yp ksd s8] \
  ]
  # internal nodes named for probing and for the retention benches' initial
  # state (tcl/icary/retention.tcl sets them with .ic)
  return [::icary::dense::draw [list runs [list $r1 $r2 $r3] spans $spans \
    pins {CLK input D input SLEEP_B input Q output} labels {qs qbs m mb ckn cks}]]
}
