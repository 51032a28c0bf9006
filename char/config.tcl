# char/config.tcl -- characterisation settings of sky130_icary_sc_hsr (Tcl data).
# Read by ::icary::char::config (tcl/icary/char.tcl); every value is used
# from there, nothing is repeated in code.  Units: ns, pF, V, degC.
#
# corners     name -> {section <models section of combined/sky130.lib.spice>
#                      temp <degC> vdd <V> process <Liberty nom_process>}
#             The five are the corners a sky130 designer signs off at:
#             tt_025C_1v80 and tt_100C_1v80 (the two ORFS's sky130hs platform
#             ships), ss_100C_1v60, ss_n40C_1v60 and ff_n40C_1v95 (named as
#             the kit's hd Liberty files).  `make lib` writes all five.
# ci          what `make test` regenerates.  full: corners characterised
#             whole and compared with the committed library at
#             compare_tolerance (every cell, ~280 s of CPU a corner);
#             sample: at every other corner these cells (one of each class:
#             seq, logic, isolation, and every header, whose Ron / Ioff at
#             every corner reports/kit-compare.txt lists; ~30 s a corner) are
#             characterised and their regenerated groups must appear in the
#             committed library byte for byte.  Every corner is also read by
#             OpenSTA and yosys and every arc re-simulated off-grid (resim).
# thresholds  percent of VDD: delays at 50 %, slews between 20 % and 80 %
#             (the kit's hs/hd Liberty use the same numbers).
# slews       index_1 of every table (input transition, 20-80 %, ns).
#             5 points spanning the kit hs range (0.01 ... 1.5 ns, 13 points
#             there), roughly geometric so that bilinear interpolation stays
#             within a few percent (checked by `make resim`).
# loads       index_2 (output load, pF) per cell; the last value is the
#             pin's max_capacitance.  Chosen as ~ the kit's range for the same
#             drive: hs buf_2 / buf_4 / buf_8 tables end at 0.355 / 0.757 /
#             1.37 pF, hd lpflow_inputiso*_1 at 0.158 pF.  First point 0.5 fF
#             (the kit's hd tables start there), then roughly geometric.
# settle      ns of settling allowed per pF of load after each input edge
#             (the transient holds each input level for ramp + 0.5 ns +
#             settle * load); every run checks that the output really settled
#             to within 1 % of its rail, so too small a value is an error, not
#             a wrong number.
# cappoint    {slew load} where input pin capacitance is measured (charge
#             into the pin over a full edge / VDD) -- the kit-compare point.
# compare_tolerance  relative tolerance of "committed lib == regenerated lib"
#             (structure is always exact): 0, because ngspice is deterministic
#             here -- two full regenerations gave byte-identical libraries.
# tstep       transient max step (ns) for fast outputs; tstep_max for slow
#             ones (step = 0.3 * settle * load / 100, clamped): checked against
#             a 0.5 ps step, delays and slews agree within 1 %.
# gmin        ngspice gmin for every analysis (1e-15: the default 1e-12 adds
#             ~1.8 pA per junction at 1.8 V and swamps hvt leakage;
#             toolchain-facts.md, pitfall 8).
# parasitic_limit  pF per um of cell width: largest believable extracted
#             wiring capacitance of a signal pin (its wires span at most the
#             cell); correct extractions give <= 0.5 fF/um here, the faulty
#             Magic option sequence ~38 fF/um.  Above it the run stops.
# seq         retention flip-flops (class seq; method in tcl/icary/char.tcl):
#   point       {slew load} of the constraint / pulse-width searches (CLK, D,
#               RESET_B edges at this slew, Q load) and of their reference
#               CLK->Q / RESET_B->Q delays.
#   base        ns per corner allowed after a CLK / RESET_B edge for Q to
#               move (plus settle x load); quiet: ns after an edge that
#               moves no output; init: width (ns) of the initialising clock
#               pulse.  Too short a wait is an error (Q checked at 1 %).
#   reltol, trtol  ngspice tolerances of the seq decks; tstep, tstep_per_pf,
#               tstep_max: step limit of the table runs (per_pf x load,
#               clamped): against a 2 ps step with the same tolerances the
#               25 table points of srdfrtp_1 at tt (CLK->Q and RESET_B->Q)
#               agree within 0.1 % (delays), 0.7 % (transitions), 1 %
#               (energy); search_tstep: step limit of the searches and the
#               capacitance run.
#   pushout, rail, glitch  the search criterion: a constraint or pulse width
#               passes when the expected Q edge crosses 50 % VDD no later
#               than (1 + pushout) x the reference delay after its trigger's
#               50 % point AND Q ends within rail x VDD of the right rail;
#               removal (Q must not move): Q stays below glitch x VDD and
#               ends within rail x VDD of 0.
#   bracket, bracket_width, steps  search intervals (ns; constraints,
#               pulse widths -- the lower width end is raised to just above
#               the ramp) and the number of halvings (resolution = bracket /
#               2^steps: 12.5 ps, 6.5 ps).  A search that sees no pass or
#               no fail is an error.  Each search first runs the two points
#               its bisection would end on for the committed library's
#               answer (lib/, when there): that answer passing and the grid
#               point below it failing is the bisection's answer, and its
#               loop is skipped (2 runs instead of steps); otherwise the loop
#               runs whole.  The answer never depends on the committed file
#               (make test's bisectcheck moves every committed answer of
#               srdfrtp_1 one step: refused, and the whole search finds the
#               committed figure); ICARY_CHAR_HINTS=0 turns the hints off.
#   leak_hold   s a leakage state is held (Gear) before the currents are read;
#               vpwr_ramp: ns of the VPWR ramp to 0 in the retention states.
# overrides   Liberty attributes replacing a definition.tcl value for a cell
#             pattern, each with its reason (none at present).
# bank        the Liberty view of each canary bank (tcl/icary/banklib.tcl,
#             make bank-lib; issue 23): the CLK slews (index_1) and Q loads
#             (index_2) of its CLK->Qk tables, points of the grid of the
#             bank's core flip-flop above (slews, loads of its core): the
#             two ends of each, so max_transition and max_capacitance are
#             simulated points.  One transient of the whole bank (nine
#             flip-flops, ~400 devices) a point, 2-5 s each: with the
#             reference, capacitance and search runs (config seq) a 2 x 2
#             grid costs ~25-40 s a bank and corner, ten of them within the
#             CI budget; 3 x 3 cost 40-85 s.  The srdfxtp_1 tables at
#             tt_025C_1v80 show what the ends leave out: delay is linear in
#             the load within 2.5 %, and concave in the slew, the straight
#             line between 0.01 and 1.5 ns up to 8 % low at 0.5 ns.
set config {
  corners {
    tt_025C_1v80 {section tt temp 25 vdd 1.80 process 1.0}
    ss_100C_1v60 {section ss temp 100 vdd 1.60 process 1.0}
    tt_100C_1v80 {section tt temp 100 vdd 1.80 process 1.0}
    ff_n40C_1v95 {section ff temp -40 vdd 1.95 process 1.0}
    ss_n40C_1v60 {section ss temp -40 vdd 1.60 process 1.0}
  }
  ci {
    full {tt_025C_1v80 ss_100C_1v60}
    sample {sky130_icary_sc_hsr__srdfxtp_1 sky130_icary_sc_hsr__bufkapwr_2 sky130_icary_sc_hsr__iso0n_1 sky130_icary_sc_hsr__hvthdr_4 sky130_icary_sc_hsr__hvthdr_8 sky130_icary_sc_hsr__hvthdr_16}
  }
  thresholds {delay 50 slew_lower 20 slew_upper 80}
  slews {0.01 0.04 0.15 0.5 1.5}
  loads {
    sky130_icary_sc_hsr__bufkapwr_2 {0.0005 0.01 0.04 0.12 0.35}
    sky130_icary_sc_hsr__bufkapwr_4 {0.0005 0.02 0.08 0.24 0.70}
    sky130_icary_sc_hsr__bufkapwr_8 {0.0005 0.04 0.16 0.48 1.40}
    sky130_icary_sc_hsr__iso0n_1    {0.0005 0.005 0.02 0.06 0.15}
    sky130_icary_sc_hsr__iso1p_1    {0.0005 0.005 0.02 0.06 0.15}
    sky130_icary_sc_hsr__srdfxtp_1  {0.0005 0.005 0.02 0.06 0.15}
    sky130_icary_sc_hsr__srdfrtp_1  {0.0005 0.005 0.02 0.06 0.15}
    sky130_icary_sc_hsr__srlfdfxtp_1 {0.0005 0.005 0.02 0.06 0.15}
    sky130_icary_sc_hsr__srdfxtpc1s1_1 {0.0005 0.005 0.02 0.06 0.15}
    sky130_icary_sc_hsr__srdfxtpc1s2_1 {0.0005 0.005 0.02 0.06 0.15}
    sky130_icary_sc_hsr__srdfxtpc1s3_1 {0.0005 0.005 0.02 0.06 0.15}
    sky130_icary_sc_hsr__srdfxtpc1s4_1 {0.0005 0.005 0.02 0.06 0.15}
    sky130_icary_sc_hsr__srdfxtpc0s1_1 {0.0005 0.005 0.02 0.06 0.15}
    sky130_icary_sc_hsr__srdfxtpc0s2_1 {0.0005 0.005 0.02 0.06 0.15}
    sky130_icary_sc_hsr__srdfxtpc0s3_1 {0.0005 0.005 0.02 0.06 0.15}
    sky130_icary_sc_hsr__srdfxtpc0s4_1 {0.0005 0.005 0.02 0.06 0.15}
  }
  settle {
    sky130_icary_sc_hsr__bufkapwr_2 24
    sky130_icary_sc_hsr__bufkapwr_4 12
    sky130_icary_sc_hsr__bufkapwr_8 6
    sky130_icary_sc_hsr__iso0n_1    40
    sky130_icary_sc_hsr__iso1p_1    40
    sky130_icary_sc_hsr__srdfxtp_1  40
    sky130_icary_sc_hsr__srdfrtp_1  40
    sky130_icary_sc_hsr__srlfdfxtp_1 40
    sky130_icary_sc_hsr__srdfxtpc1s1_1 40
    sky130_icary_sc_hsr__srdfxtpc1s2_1 40
    sky130_icary_sc_hsr__srdfxtpc1s3_1 40
    sky130_icary_sc_hsr__srdfxtpc1s4_1 40
    sky130_icary_sc_hsr__srdfxtpc0s1_1 40
    sky130_icary_sc_hsr__srdfxtpc0s2_1 40
    sky130_icary_sc_hsr__srdfxtpc0s3_1 40
    sky130_icary_sc_hsr__srdfxtpc0s4_1 40
  }
  cappoint {0.1 0.01}
  compare_tolerance 0
  tstep 0.002
  tstep_max 0.01
  gmin 1e-15
  parasitic_limit 0.001
  max_transition 1.5
  overrides {}
  dont_use {switch tap tie}
  resim {
    slew_between {1 2}
    load_between {2 3}
    tolerance 0.10
  }
  seq {
    point {0.1 0.01}
    base {tt_025C_1v80 1.0 ss_100C_1v60 2.0 tt_100C_1v80 1.0 ff_n40C_1v95 1.0 ss_n40C_1v60 2.5}
    quiet 0.3
    init 1.0
    reltol 1e-4
    trtol 1
    tstep 0.005
    tstep_per_pf 0.5
    tstep_max 0.05
    search_tstep 0.05
    pushout 0.10
    rail 0.10
    glitch 0.20
    bracket {-0.8 0.8}
    bracket_width {0.0 1.0}
    steps 7
    leak_hold 1.0
    vpwr_ramp 10
  }
  kitcompare {
    point {0.1 0.01}
    corner tt_025C_1v80
  }
  bank {
    slews {0.01 1.5}
    loads {0.0005 0.15}
  }
}
