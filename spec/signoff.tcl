# spec/signoff.tcl -- the sign-off settings (Tcl data, no code).  The files
# that use them take their values from here or are compared with it by
# tests/spec.test: char/config.tcl (corners, thresholds, default
# max_transition), mk/sim.mk (simulation corners), char/retention.tcl
# (retention corners), block/constraint.sdc and block/sta.tcl (the block's
# SDC and STA), block/config.mk (floorplan), the committed Liberty headers.
#
# corners   name -> {section <model section of $PDK_ROOT/sky130A/libs.tech/
#           combined/sky130.lib.spice> temp <degC> vdd <V> rc <RC corner>}
#           The five corners `make lib` writes (mission: Liberty at five
#           corners; names as the kit's hd Liberty files).
# rc        RC corner -> {magic <Magic extract style> spef <OpenRCX rules>}.
#           One RC corner is used everywhere: Magic's default extract style
#           (the first `style` of the extract section of sky130A.tech, which
#           our extraction scripts never change) for every cell, bank and
#           block netlist, and OpenRCX with the sky130hs platform's
#           rcx_patterns.rules (its only rules file) for the SPEF OpenSTA
#           reads.  The tech's hrhc/lrlc styles are not used (no per-corner
#           RC corners yet).
# sim       corners of the extracted simulation against the Verilog model
#           (brief: a typical and a slow corner)
# char_full corners characterised whole in make test (the rest sampled)
# retention name -> {section temp}: the retention figures' corners
#           (brief: typical and slow corners)
# block     the routed block: STA corner, standby corners, SDC values
#           (period ns, input/output delay as a fraction of the period,
#           output load pF, driving cell, clock uncertainty ns, timing
#           derates, max_transition ns, max_capacitance pF, max_fanout),
#           floorplan place density; the standby check's limits
#           (standby_min_ratio: KAPWR current on / off; standby_off_max_frac,
#           standby_on_min_frac: the virtual VPWR off and on as a fraction
#           of VDD), its rail sweep step (standby_step_V) and ngspice's
#           iteration limit for each point of its DC sweeps (standby_itl2)
# domain    make domain (tcl/icary/domain.tcl, scripts/domain.tcl): how a
#           design's headers, always-on buffers and die are sized, and the
#           inputs the command accepts.  activity: input toggles per clock
#           period for the OpenSTA power estimate; drop_fraction: the
#           virtual-VPWR drop target as a fraction of VDD at drop_corner;
#           wire_cap: pF of wire per load pin assumed for a control net;
#           util: default core utilisation % (UTIL), util_min/util_max its
#           range; period_min/period_max the PERIOD range (ns);
#           max_core_um the largest core side; max_gates the largest
#           design (yosys generic gates, before mapping); core_margin_x/y
#           the die margin around the core (um); col_offset_sites and
#           col_pitch_sites the tap columns (sites), lu_um the latch-up
#           distance a slot between taps is held to; slot_fill_max the
#           largest share of the slots' width the locked cells may fill;
#           core_min_w/core_min_h the least core (um) the power grid needs;
#           load_max the largest
#           output load (pF) LOAD may give a design's output
# pex       the RC netlists' capacitance gate (::icary::pex::check, run on
#           every extraction and by make pexcheck): every net's capacitance
#           to the others, and every pair of nets' coupling, within
#           net_abs + net_rel x the C-only extraction's (fF).  The RC
#           netlist rounds each capacitor to 3 significant digits
#           (::icary::tools::canonical_caps: at most 0.5 % each, at 1.005),
#           so a total or a pair moves by at most 0.5 % from rounding; a
#           coupling counted twice adds 45-80 % (issue "Extraction right").
# kitcal    the calibration gate (make kitcal, reports/kit-calibration.txt,
#           tcl/icary/kitcal.tcl): our extraction and characteriser on the
#           kit's hs buf_2, inv_4 and dfxtp_1 against the kit's tt_025C_1v80
#           Liberty, ratio = ours / kit.  Each delay (cell_rise, cell_fall),
#           transition and pin capacitance within 1 +- delay_rel, trans_rel,
#           cap_rel; the mean ratio of all within 1 +- mean_rel; the mean of
#           |ratio - 1| within mean_abs.  The library's RC netlist must pass;
#           Magic's extresist netlist as written (couplings counted twice)
#           must fail, and the report shows both.
# liberty   Liberty defaults: default_max_transition (ns, the last slew
#           index), delay threshold and slew thresholds (% of VDD; the kit's
#           hs and hd Liberty use the same)

set signoff {
  corners {
    tt_025C_1v80 {section tt temp 25  vdd 1.80 rc nom}
    ss_100C_1v60 {section ss temp 100 vdd 1.60 rc nom}
    tt_100C_1v80 {section tt temp 100 vdd 1.80 rc nom}
    ff_n40C_1v95 {section ff temp -40 vdd 1.95 rc nom}
    ss_n40C_1v60 {section ss temp -40 vdd 1.60 rc nom}
  }
  rc {
    nom {magic ngspice() spef rcx_patterns.rules}
  }
  sim {tt_025C_1v80 ss_100C_1v60}
  char_full {tt_025C_1v80 ss_100C_1v60}
  retention {
    tt_025C {section tt temp 25}
    ss_025C {section ss temp 25}
    ss_100C {section ss temp 100}
  }
  block {
    sta_corner tt_025C_1v80
    standby_corners {tt_025C_1v80 ss_100C_1v60}
    period 5.0
    io_fraction 0.2
    load 0.005
    driving_cell sky130_fd_sc_hs__buf_2
    clock_uncertainty 0.1
    derate_early 0.95
    derate_late 1.05
    max_transition 1.0
    max_capacitance 1.4
    max_fanout 16
    place_density 0.60
    slew_margin_pct 40
    cap_margin_pct 40
    standby_min_ratio 10
    standby_off_max_frac 0.5
    standby_on_min_frac 0.98
    standby_step_V 0.02
    standby_itl2 500
    standby_loop_min_frac 0.8
    standby_refine {1 4 16}
    standby_full_max_devices 6000
    standby_xcheck_i_rel 0.15
    standby_xcheck_v_abs 0.025
    standby_tight_reltol 1e-4
    standby_tight_abstol 1e-14
    sources {
      period            "block/README.md: c432 at 5 ns at tt (issue 4), kept"
      io_fraction       "ORFS's designs (clk_io_pct 0.2)"
      load              "ours: 5 fF on each block output"
      driving_cell      "ours: a kit hs buf_2 drives each input"
      clock_uncertainty "ours: 2 % of the period"
      derate_early      "ours: flat on-chip variation, -5 %"
      derate_late       "ours: flat on-chip variation, +5 %"
      max_transition    "kit: default_max_transition of the hs tt Liberty (1.0 ns)"
      max_capacitance   "ours: the largest last load index of our cells (char/config.tcl loads, bufkapwr_8 1.40 pF); each pin is also held to its own Liberty max_capacitance"
      max_fanout        "ours"
      place_density     "block/config.mk (issue 4)"
      slew_margin_pct   "ours: ORFS repair_design fixes slews to this much below the SDC's max_transition (SLEW_MARGIN), for the routed wires it cannot see yet: our 2,636-gate macc routed with 21 pins at up to 1.23 ns against 1.0 without a margin, 11 at 1.10 ns with 30 %, none with 40 % (issue 49)"
      cap_margin_pct    "ours: the same for max_capacitance (CAP_MARGIN): macc's worst routed pin was 0.17 pF against a kit buffer's 0.15 with margins of 0 and 20 %, none past with 40 %"
      standby_min_ratio    "ours: headers off must cut the KAPWR current at least tenfold"
      standby_off_max_frac "ours: with the headers off the virtual VPWR floats below half VDD"
      standby_on_min_frac  "ours: with the headers on the virtual VPWR sits within 2 % of VDD"
      standby_step_V       "ours: the step of the rail source swept in the standby \"off\" run (V); the crossing is interpolated between steps"
      standby_loop_min_frac "ours: a retention storage pair is held when qs - qbs is at least this fraction of KAPWR (issue 49: 'apart by most of KAPWR'); the held pairs of the designs of make test sit 0.99 and more apart, a pair on its metastable point 0"
      standby_refine       "ours: the step divisors of a standby sweep whose storage pairs are not all held or that ngspice restarted from no solution: a DC sweep can jump a pair into its other state in one step (retacc's canary c1s2 at ss_100C_1v60: flipped at a step of 0.02 V, held at 0.005 V); held or converged at none is an error"
      standby_full_max_devices "ours: the full transistor-level standby run (the cross-check) on domains of at most this many devices: the designs of make test hold 1,300 (regmix) to 4,622 (addcmp32) and cost under two minutes a corner; the issue's 11,885-device multiplier took 16 minutes for its tt \"on\" sweep alone"
      standby_xcheck_i_rel "ours: the cell tables' KAPWR current (on and off) within this fraction of the full run's, each way (ratio within 1/(1+x)..1+x): the tables put a net's high level at the ideal rail or VDD where the full run has the driver's real level; on the designs of make test they agreed within 9 % (addcmp32 tt off, build of this change)"
      standby_xcheck_v_abs "ours: the floating rail of the two methods within this many volts: they agreed within 18 mV (retacc tt, build of this change); a doubled table of the headers moves the rail by more"
      standby_tight_reltol "ours: the second tolerance setting of the cell tables (ngspice reltol), beside its default 1e-3: the figure's rounding is the spread of the two, stated beside it (reltol 1e-6 with abstol 1e-16 restarted c432's a211o_1 deck, 1e-5 with 1e-15 retacc's canarybank0 deck; 1e-4 with 1e-14 gave c432's tt figures of 1e-5 with 1e-15 to four digits)"
      standby_tight_abstol "ours: the second setting's abstol (A), beside ngspice's default 1e-12"
      standby_itl2         "ours: ngspice's iteration limit for one point of a DC sweep (itl2, its default 50): at 50, retacc's ss_100C_1v60 \"off\" sweep (with the canary banks) ran out at one point, ngspice restarted it by gmin stepping from no solution, and retention loops landed on their metastable points (4.3e-05 A); at 500 every point converged from the one before (2.26e-09 A, the figure before the restart)"
    }
  }
  domain {
    activity 0.2
    drop_fraction 0.05
    drop_corner tt_025C_1v80
    sta_corners {tt_025C_1v80 tt_100C_1v80}
    wire_cap 0.004
    util 45
    util_min 10
    util_max 55
    period_min 0.5
    period_max 100
    max_core_um 300
    max_gates 3000
    core_margin_x 5.28
    core_margin_y 6.66
    col_offset_sites 10
    col_pitch_sites 40
    lu_um 15.0
    load_max 0.7
    slot_fill_max 0.55
    core_min_w 28.74
    core_min_h 18.6
    sources {
      activity         "ours: 0.2 toggles per input per period, twice ORFS's default 0.1 (conservative for the switching current)"
      drop_fraction    "issue 20: a virtual-VPWR drop of 5 % of VDD at tt"
      drop_corner      "issue 20 (tt)"
      sta_corners      "issue 22: the corners where both the kit's hs Liberty and ours exist (tt 25 C and 100 C); the first is the block's sta_corner"
      wire_cap         "ours: 4 fF of wire per load pin of a control net, above the c432 block's three control nets (SPEF of make block at cb63c2f: 13.3 fF over 14 loads, 9.1 over 3, 12.8 over 4: 0.9-3.2 fF a load)"
      util             "ours: 45 % of the core for the design's kit cells, below place_density 0.60 with room for ORFS's buffers"
      util_min         "ours: below 10 % the die is mostly empty rows"
      util_max         "ours: place_density 0.60 less room for ORFS's repair buffers and the locked always-on cells"
      period_min       "ours: below 0.5 ns no hs path of two cells meets timing"
      period_max       "ours: 100 ns"
      max_core_um      "ours: the largest core side the flow has been run on: macc (tests/cases/domain/macc.v, 2,636 generic gates) needs 230 x 256 um (make bench-domain, reports/bench-domain.txt); ORFS and the checks grow with the core, the standby sign-off with the cell states (issue 49)"
      max_gates        "ours: a guard before synthesis at the largest size issue 49 asks the flow to sign off (2,500 to 3,000 gates); the largest run is macc, 2,636 generic gates, make bench-domain (reports/bench-domain.txt); the exact limit is the die (max_core_um), checked after the sizing synthesis"
      core_margin_x    "block/config.mk (issue 4): 11 sites each side for the pins"
      core_margin_y    "block/config.mk (issue 4): 2 rows each side"
      col_offset_sites "block/config.mk (issue 4)"
      col_pitch_sites  "block/config.mk (issue 4): 19.2 um, within the LU.2 tap distance; wider where a retention flip-flop needs it"
      lu_um            "kit: sky130A.tech (Magic) LU.2 and LU.3, diffusion to tap < 15.0 um; a slot between taps stays under twice it"
      core_min_w       "block/pdn.tcl: its met4 straps (VGND and VPWR, 1.6 um wide, 11.97 um apart, the first at 13.57 um) need 13.57 + 2 x 1.6 + 11.97 = 28.74 um of core width (tiny2, 4 rows x 80 sites: PDN-0185 on met5 before this)"
      core_min_h       "block/pdn.tcl: its met5 straps (KAPWR, VGND, VPWR, 1.6 um wide, 5.2 um apart, the first at 3.4 um) need 3.4 + 3 x 1.6 + 2 x 5.2 = 18.6 um of core height (ORFS PDN-0185 on tiny2's 13.32 um core)"
      slot_fill_max    "ours: the largest share of the slots' width between taps the locked cells (flip-flops, headers, clamps, buffers) may take; past it the core grows. The routed designs converged at 0.07-0.50 (c432, addcmp32, gcd 0.38, retacc 0.50, build of 924308c); regmix at about 0.73 (2 columns x 18 rows, the plan before issue 48) diverged in ORFS global placement (GPL-0305, overflow held at 0.14), and converged at about 0.53-0.64 on 3 and 4 columns (plan.mk edited outside the product, ORFS global placement alone); at 0.55 regmix, fsm4, shen8, rstmix and tiny2 pass make domain (reports/domains-small.txt, reports/domain-regmix.txt)"
      load_max         "ours: an output load LOAD may give (pF); past its clamp's limit an always-on buffer drives it, and the largest, bufkapwr_8, reaches the SDC's max_transition 1.0 ns at 0.776 pF at tt (reports/domain-retacc.txt buffer_load_limits_pF), 0.7 pF plus the wire_cap within it"
    }
  }
  pex {
    net_rel 0.005
    net_abs 0.0002
    sources {
      net_rel "ours: the largest error of rounding to 3 significant digits (1.005 -> 1.00 or 1.01: 0.5 %)"
      net_abs "ours: 0.2 aF, so that a net of almost no capacitance is not judged by the relative term alone"
    }
  }
  kitcal {
    delay_rel 0.10
    trans_rel 0.15
    cap_rel   0.05
    mean_rel  0.04
    mean_abs  0.06
    sources {
      delay_rel "ours (make kitcal): the RC netlist's worst delay is 7.5 % off the kit's (inv_4 cell_fall at 0.15 ns, 20 fF), the extresist netlist's 15.7, 13.9 and 10.7 %; 10 % passes the first with 2.5 points to spare and fails the second"
      trans_rel "ours (make kitcal): the RC netlist's worst transition is 12.4 % off (dfxtp_1 rise_transition at 0.15 ns, 20 fF), the extresist netlist's 26.2, 25.9, 17.8 and 17.0 %; 15 % lies between"
      cap_rel   "ours (make kitcal): the RC netlist's worst pin capacitance is 3.3 % off (buf_2 A), the extresist netlist's 7.5, 7.3 and 5.3 %; 5 % lies between"
      mean_rel  "ours (make kitcal): mean ratio 1.014 (RC netlist) against 1.090 (extresist netlist); 4 % lies between"
      mean_abs  "ours (make kitcal): mean deviation 3.4 % (RC netlist) against 9.9 % (extresist netlist); 6 % lies between"
    }
  }
  liberty {
    default_max_transition 1.5
    delay 50
    slew_lower 20
    slew_upper 80
  }
}
