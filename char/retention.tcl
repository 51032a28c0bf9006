# char/retention.tcl -- settings of the retention-voltage measurement
# (tcl/icary/retention.tcl, `make retention`).  Units: V, ns, fF, degC.
#
# corners       name -> {section <models section> temp <degC>}: tt at 25 C,
#               ss at 25 C and ss at 100 C (the issue's set; the other
#               corners come with the corner table).
# table         the corner table of make corners (reports/retention-corners.txt):
#               every section at every temperature, each point named
#               <section>_<temp>C (tt_025C, ss_125C); the same method as
#               the corners above, with the two extreme input combinations.
#               cold: temperatures the table cannot show (listed in it as
#               not measured): at -40 C the DC continuation does not
#               converge -- srdfxtp_1 at sf -40 C reads 355 mV at the dc
#               settings and 375 mV at the converge settings; at tt -40 C
#               ngspice restarts on 15 of the sweep's points at gmin 1e-18
#               and on 23-25 at 1e-21 and 1e-24 (with gshunt 1e-20 or
#               1e-19 too), the sweep then reads 1.34 V; a looser reltol
#               (1e-2) converges and reads 125 mV, a figure that moves with
#               reltol.  The off currents there are 1e-19 A and below, at
#               the edge of what double precision resolves beside the on
#               devices' conductances.
#               ci: the points make test runs besides the corners above
#               (every retention cell, order checks; compared with the
#               committed table): ff_125C, another corner and temperature
#               where the ladder's order breaks, and one of the cheapest
#               points (11 runs of ~20 s; the -40 C points take ~3 min).
# mismatch      Monte-Carlo with the kit's mismatch models (tcl/icary/mismatch.tcl,
#               make mismatch -> reports/mismatch.txt): samples per cell and
#               state at each of corners, per_deck copies a deck (a chunk:
#               seed x 1000 + chunk number), each swept as the nominal DC
#               sweep (vstart to 0 V, the dc settings; a sample not held at
#               vstart is an error); block: the
#               block sizes whose KAPWR is estimated to keep every state
#               with probability prob; notch_max: the order-notch rate a
#               step spacing must stay under.  ci: the seeded run of make
#               test (chunks at corner for cells), checked against the
#               committed reports/mismatch-ci.txt.
# vstart        KAPWR at the start of every sweep and in active mode (V).
# combos_all_at corners at which every combination of the hold inputs at 0 V
#               / VDD is swept; elsewhere only all-0 V and all-VDD.  At tt,
#               25 C the spread over all combinations is 0-5 mV (the gating
#               shields the loop), and the whole set at every corner would
#               take ~18 min of the 30-minute CI budget on 2 cores.
# step          DC sweep step (V): at most 5 mV.
# ptc           the pseudo-transient staircase of the closed-loop testbench
#               (tcl/icary/loop.tcl: a controller stepping KAPWR in time):
#               each KAPWR step a ramp of ramp_s and a hold of hold_s (s),
#               solver steps of at most tmax_s; a level counts as held when
#               the pair moves by at most settle_v (V) over the last tenth of
#               its hold.  (It was the retention figure's method until the
#               DC continuation below: next to a failure the pair does not
#               come to rest in 10 s at ss 25 C, which cost up to 10 mV.)
# dc            the DC sweep (tcl/icary/retention.tcl _dcdeck): ngspice's DC
#               transfer curve of KAPWR, each point's Newton iteration from
#               the point before, on the extraction with R shorted and C
#               dropped; gmin, abstol, reltol and itl2 (iterations a point)
#               as ngspice options; pad: points at vstart before the sweep
#               (the first half with the stored state clamped through
#               clamp_s (S), the second free): ngspice extrapolates its first
#               prediction from an empty history and landed srlfdfxtp_1 at
#               ss 100 C on the loop's unstable middle solution at 1.795 V
#               without them.  gmin 1e-18: the figures at ss 25 C move from
#               gmin 1e-15 to 1e-18 (srdfxtp_1 hold-1 125 -> 110 mV) and not
#               further (1e-21); abstol with it (the default 1e-12 A is a
#               thousand times the currents that set the figure).
# converge      the settings every figure must not move at (converged): gmin,
#               abstol, reltol tighter, substeps continuation points per
#               step; tol the allowed difference (V).  reltol 1e-4, not
#               tighter: at 1e-5 ngspice fails to converge on many points
#               (srdfxtp_1 ss 25 C, 21 restarts, a figure of 1.43 V).
# opcheck       the second DC method (tcl/icary/dcop.tcl: an operating point
#               at each level from the stored state, coarse then fine):
#               coarse (V) its first scan's step; agree (V) how far its
#               figures may lie from these.
# separation    a state is held while the stored pair keeps its polarity
#               with v(one) - v(zero) >= separation * KAPWR.  0.25: near the
#               failure the pair either still sits well apart (>= 40 % of
#               KAPWR one step above) or has flipped or merged, so the figure
#               hardly depends on the exact value; a pair this far apart
#               regenerates to full swing when KAPWR returns (checked by the
#               transient).
# current_margin  the "retention voltage + margin" at which the KAPWR
#               current is reported (V).
# restore_wait_ns  time from VPWR reaching its final value to SLEEP_B rising
#               used in every bench (docs/cells.md, Liberty).
# floor         the open-loop sweep: KAPWR from the higher retention voltage
#               + above down to it - below, in steps of step (V): {below
#               above step}; the input step as a fraction of KAPWR.  (A full
#               scan of the whole cell took 590 s a deck; the loop's devices
#               alone take seconds, and the floor lies below the retention
#               voltage, so only that band is scanned.)  retry: wider
#               bands (V above / below the retention voltage) scanned when
#               the loop is not bistable at the top (ff, 125 C: the cell
#               keeps both states below the opened loop's floor) or still
#               bistable at the bottom (ff, -40 C: far above it).
# tran          transient confirmation (tcl/icary/retention.tcl confirm): at
#               the figure + 1 step and - 2 steps, the restore started from
#               the DC solution there (the deck begins in retention at the
#               level, its operating point the DC sweep's pair within eq_tol
#               V a node), KAPWR ramped back in ramp_s over ramp_points
#               breakpoints, VPWR ramped in vpwr_ns, SLEEP_B high, Q read
#               read_ns later into load_ff; from the end of the ramp to the
#               read the solver's steps are held to edge_bp_ns by
#               breakpoints (a restored pair flipped within one step at
#               VPWR 0.6 V without them).  The other start (the store at
#               1.8 V, the ramp down, a hold of holds s in turn until the
#               pair is at the DC solution, steps up to tmax_s in the hold)
#               is kept for the closed loop and the equilibrium check's
#               damaged copy: next to a failure where a hold ends depends on
#               the solver's steps (srdfxtp_1 ss 25 C, a 0 at 115 mV:
#               19.6 / 76.3 mV after 10 s and 1000 s with 10 ms steps, 16.4 /
#               86.0 mV with 1 ms, the DC solution 17.0 / 84.0 mV).  Runs on
#               the extraction with R shorted, C kept (the DC sweep's
#               solution is its operating point; the full RC netlist's
#               differs by up to 2 mV next to a failure).  solver: abstol
#               1e-15 over dc's (1e-18 stopped srdfrtp_1 at ss 100 C at its
#               first step; 1e-15 to 1e-17 give the same node voltages).
#               raise_max: steps the figure may be raised, one at a time,
#               where the state is lost on the ramp back from its DC
#               solution one step above (dc1/dc0 keep the DC figures,
#               raised1/raised0 the steps added).
# sizing      the sizing study shown in reports/retention.txt: variants of
#               the retention cells drawn by the same generator with other
#               storage-loop widths (name {cell <cell> params {...} note ..}),
#               DC sweep only, at tt_025C with every input at 0 V.  "start"
#               is where each cell began: srdfxtp with its qs NAND at the
#               generator's logic size and the qbs NAND at minimum (the
#               reference's MSFF starting point: critical path sized,
#               feedback minimum); srdfrtp with every loop device at minimum
#               (its NAND3 pull-down is weaker than the NAND2's).  The
#               library cells are the balanced points (cells/cells.tcl).
# canary      the canary ladder (cells/cells.tcl: canary/step, ::icary::ret::
#               ladder): spacing (V) is the minimum each step must lose its
#               state above the step below it (step 1: above the core
#               cell), checked at every corner; aim (V) the spacing the
#               widths were chosen for at tt_025C.  Why these: the only knob
#               is the width of one storage NAND's nfets (its P/N ratio),
#               and the failure voltage moves with the log of that ratio --
#               measured on srdfxtp variants (DC sweep, inputs 0 V), wn
#               0.42 -> 0.93 um moves hold-1 75 -> 130 mV at tt, 130 -> 190
#               at ss 25 C (flat from wn 0.56 on: the last steps above the
#               failure are still moving after 10 s there) and 160 -> 210 at
#               ss 100 C.  Four steps and the gap to the core thus share
#               50-60 mV at the slow corners: 10 mV a step, and the 5 mV
#               sweep step is the resolution.  So: aim 10 mV at tt (one step
#               of a controller that scales KAPWR in 10 mV steps between two
#               canaries), minimum 5 mV everywhere (strict thermometer order
#               at the sweep's resolution).  Closer steps could not be told
#               apart by the sweep; wider ones do not fit under wn 0.93 (the
#               nmos band).  Whether mismatch reorders steps this close is
#               the mismatch issue's question (Monte-Carlo); until it is
#               answered a controller should back off one step.
# loop        the closed-loop testbench (tcl/icary/loop.tcl, make loop): the
#               controller's KAPWR step (V; each level held ptc hold_s, as
#               the DC sweep), the level its canary pass goes down to
#               (bottom, V), the hold after backing off (settle_s, s), the
#               core cells it runs for and its policies (first: every canary
#               watched; step1: the step-1 canaries only; bottom: the damaged
#               controller that ignores them and settles one step above
#               bottom, which must lose the core's state).  10 mV: the
#               ladder's aim; 100 s: ten dwells, longer than any relaxation
#               seen at tt (ms to s).
# bank        the canary banks' thermometer readout (tcl/icary/bankcheck.tcl,
#               docs/cells.md): per level a write at 1.8 V, retention at the
#               level, a restore and a read.  edge_s: CLK, D and SLEEP_B
#               edges (1 ns, within the Liberty slews); vpwr_s: VPWR's edges
#               (100 ns, a header-gated rail's); gap_s: between events;
#               tmax_s: the solver's largest step (its smallest grows with
#               it); ramp_s, ramp_step_s: KAPWR's ramps and their PWL point
#               spacing (50 ms, 200 points at ss: 5 ms ramps lost c1s1's 1 at 150
#               mV, 5 mV above its DC figure, at ss 25 C, and 0.5 ms ramps
#               c1b7's at its DC figure at tt; 50 ms keep both; with 20
#               points gear mis-integrated the ramp back at ss 25 C and c1s2
#               lost its 1 at 170 mV in the bank, DC 160; 200 and 2000
#               points keep it; per corner: at tt, where the nodes are
#               about ten times faster, 20 and 200 points gave the same
#               code at every level in both banks, and 20 take a sixth of
#               the time); agree: each
#               step must read lost at or below its DC retention voltage
#               and at most this (V) below it -- two levels of 10 mV;
#               levels: per corner {top bottom step} (V) of KAPWR, from
#               above every bank step's failure to below the core cell's
#               retention voltage, in 10 mV.
set retention {
  canary {spacing 0.005 aim 0.010}
  bank {agree 0.02 tmax_s 1 edge_s 1e-9 vpwr_s 1e-7 gap_s 2e-6 ramp_s 5e-2 ramp_step_s {tt_025C 2.5e-3 ss_025C 2.5e-4 ss_100C 2.5e-4} levels {tt_025C {0.22 0.06 0.01} ss_025C {0.28 0.12 0.01} ss_100C {0.26 0.15 0.01}}}
  loop {step 0.010 bottom 0.05 settle_s 100 cores {sky130_icary_sc_hsr__srdfxtp_1} policies {first step1 bottom}}
  table {sections {tt ss ff sf fs} temps {25 125} cold {-40} ci {ff_125C}}
  mismatch {samples 200 per_deck 10 seed 1 corners {tt_025C ss_100C} block {1 1000 1000000} prob 0.999 notch_max 0.01 ci {corner tt_025C chunks 1 cells {sky130_icary_sc_hsr__srdfxtp_1 sky130_icary_sc_hsr__srdfxtpc1s1_1 sky130_icary_sc_hsr__srdfxtpc0s1_1}}}
  corners {
    tt_025C {section tt temp 25}
    ss_025C {section ss temp 25}
    ss_100C {section ss temp 100}
  }
  vstart 1.8
  combos_all_at {tt_025C}
  step 0.005
  ptc {hold_s 10 ramp_s 0.001 tstep_s 0.001 tmax_s 10 settle_v 0.001}
  separation 0.25
  current_margin 0.05
  dc {gmin 1e-18 abstol 1e-18 reltol 1e-3 itl2 1000 pad 10 clamp_s 1e-3}
  converge {gmin 1e-21 abstol 1e-21 reltol 1e-4 substeps 5 tol 0}
  opcheck {coarse 0.05 agree 0.005}
  restore_wait_ns 10
  floor {range {0.06 0.02 0.001} frac_step 0.005 retry {0.1 0.3}}
  tran {ramp_s 0.05 ramp_points 200 holds {10 100 1000} eq_tol 0.002 tmax_s 0.01 edge_bp_ns 1 vpwr_ns 10 read_ns 20 load_ff 5 step_ns 0.05 raise_max 20 solver {abstol 1e-15}}
  sizing {
    srdfxtp_start {cell sky130_icary_sc_hsr__srdfxtp_1 params {wn1 0.74 wp1 1.12 wn2 0.42 wp2 0.42} note "qs NAND logic-sized, qbs NAND minimum"}
    srdfrtp_start {cell sky130_icary_sc_hsr__srdfrtp_1 params {wn1 0.42 wp1 0.42 wn2 0.42 wp2 0.42} note "every loop device minimum"}
    srdfrtp_wn2_74 {cell sky130_icary_sc_hsr__srdfrtp_1 params {wn2 0.74} note "NAND3 nfets 0.74: overshoots"}
    srlfdfxtp_start {cell sky130_icary_sc_hsr__srlfdfxtp_1 params {wn1 0.42 wp1 0.42 wn2 0.42 wp2 0.42 wnf 0.42 wpf 0.42} note "every loop, sleep and feedback device minimum"}
    srlfdfxtp_wn1_74 {cell sky130_icary_sc_hsr__srlfdfxtp_1 params {wn1 0.74 wp2 0.74 wpf 0.74} note "holding NAND nfets 0.74: overshoots"}
  }
}
