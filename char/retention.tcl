# char/retention.tcl -- settings of the retention-voltage measurement
# (tcl/icary/retention.tcl, `make retention`).  Units: V, ns, fF, degC.
#
# corners       name -> {section <models section> temp <degC>}: tt at 25 C,
#               ss at 25 C and ss at 100 C (the issue's set; the other
#               corners come with the corner table).
# table         the corner table of make corners (reports/retention-corners.txt):
#               every section at every temperature, each point named
#               <section>_<temp>C (tt_n40C, ss_125C); the same method as
#               the corners above, with the two extreme input combinations.
#               ci: the points make test runs besides the corners above
#               (every retention cell, order checks; compared with the
#               committed table): ff_125C, another corner and temperature
#               where the ladder's order breaks, and one of the cheapest
#               points (11 runs of ~20 s; the -40 C points take ~3 min).
# mismatch      Monte-Carlo with the kit's mismatch models (tcl/icary/mismatch.tcl,
#               make mismatch -> reports/mismatch.txt): samples per cell and
#               state at each of corners, per_deck copies a deck (a chunk:
#               seed x 1000 + chunk number), KAPWR swept from top (per
#               corner, above every sample's failure; a sample not held
#               at top is an error) down to bottom in `step`; block: the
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
# ptc           the DC sweep as pseudo-transient continuation: each KAPWR
#               step a ramp of ramp_s and a hold of hold_s (s), solver steps
#               of at most tmax_s; a held step must move its pair by at most
#               settle_v (V) over the last tenth of the hold (1 mV: above
#               the integration noise of 10 s gear steps, ~0.4 mV, and far
#               below the separation margin at the lowest held step).  Node time
#               constants here are C/G ~ 1 fF / 1e-13 S = 10 ms at the lowest
#               supplies at tt, and longer next to the failure (critical slowing:
#               at the failure itself the pair never comes to rest).  A step
#               still moving at the end of its hold does not count as held,
#               so the figure errs high: at ss, 25 C the last one or two steps
#               above the failure still move after 10 s (and after 100 s),
#               which costs at most 10 mV there; the report counts them
#               (moving_*).  10 s keeps a deck near a minute.
# separation    a state is held while the stored pair keeps its polarity
#               with v(one) - v(zero) >= separation * KAPWR.  0.25: near the
#               failure the pair either still sits well apart (>= 40 % of
#               KAPWR one step above) or has flipped or merged, so the figure
#               hardly depends on the exact value; a pair this far apart
#               regenerates to full swing when KAPWR returns (checked by the
#               transient).
# current_margin  the "retention voltage + margin" at which the KAPWR
#               current is reported (V).
# gmin          1e-15 (the default 1e-12 swamps hvt leakage; toolchain-facts).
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
# tran          transient confirmation: KAPWR ramp and hold, VPWR ramp,
#               time from SLEEP_B rising to reading Q, Q load, steps.  The
#               hold is 1 ms (the issue asks for at least 1 us).  Next to the
#               failure the stored pair relaxes on time scales of ms to s
#               (node C over fA leakage; the DC sweep needs 10 s holds there),
#               so two steps below the failure the state is still there after
#               1 us, 1 ms and 10 ms (seen at tt, 25 C): the report says so,
#               and the DC sweep is the figure.  KAPWR ramps in 50 ms
#               (36 mV/ms, the controller's rule in docs/cells.md): with
#               0.5 ms ramps srdfrtp_1 at ff, -40 C lost on the way up a 1
#               that the DC sweep and the 1 ms hold kept (pair 266 mV apart
#               at the end of the hold, 185 mV); with 50 ms ramps it comes
#               back; with 100 ns ramps the coupling through the junction
#               and overlap capacitances flipped both states at 80 mV at
#               tt.  Solver steps of at most 100 us: 3.6 mV of ramp a step
#               (250 us gave the same node voltages to 0.1 mV at ff, -40 C;
#               1 ms ramps with 100 us steps, 180 mV a step, were
#               mis-integrated: a 1 flipped at 80 mV in the simulation
#               only).  raise_max: steps the figure may be raised, one at a
#               time, until the transient one step above it keeps the state
#               (tcl/icary/retention.tcl run; dc1/dc0 keep the DC sweep's
#               own figures, raised1/raised0 the steps added).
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
  table {sections {tt ss ff sf fs} temps {-40 25 125} ci {ff_125C}}
  mismatch {samples 200 per_deck 10 seed 1 corners {tt_025C ss_100C} top {tt_025C 0.40 ss_100C 0.55} bottom 0.02 block {1 1000 1000000} prob 0.999 notch_max 0.01 ci {corner tt_025C chunks 1 cells {sky130_icary_sc_hsr__srdfxtp_1 sky130_icary_sc_hsr__srdfxtpc1s1_1 sky130_icary_sc_hsr__srdfxtpc0s1_1}}}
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
  gmin 1e-15
  restore_wait_ns 10
  floor {range {0.06 0.02 0.001} frac_step 0.005 retry {0.1 0.3}}
  tran {ramp_ns 5e7 hold_ns 1e6 vpwr_ns 10 read_ns 20 load_ff 5 step_ns 0.05 maxstep_ns 1e5 raise_max 20}
  sizing {
    srdfxtp_start {cell sky130_icary_sc_hsr__srdfxtp_1 params {wn1 0.74 wp1 1.12 wn2 0.42 wp2 0.42} note "qs NAND logic-sized, qbs NAND minimum"}
    srdfrtp_start {cell sky130_icary_sc_hsr__srdfrtp_1 params {wn1 0.42 wp1 0.42 wn2 0.42 wp2 0.42} note "every loop device minimum"}
    srdfrtp_wn2_74 {cell sky130_icary_sc_hsr__srdfrtp_1 params {wn2 0.74} note "NAND3 nfets 0.74: overshoots"}
    srlfdfxtp_start {cell sky130_icary_sc_hsr__srlfdfxtp_1 params {wn1 0.42 wp1 0.42 wn2 0.42 wp2 0.42 wnf 0.42 wpf 0.42} note "every loop, sleep and feedback device minimum"}
    srlfdfxtp_wn1_74 {cell sky130_icary_sc_hsr__srlfdfxtp_1 params {wn1 0.74 wp2 0.74 wpf 0.74} note "holding NAND nfets 0.74: overshoots"}
  }
}
