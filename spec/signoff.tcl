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
#           floorplan place density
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
    }
  }
  liberty {
    default_max_transition 1.5
    delay 50
    slew_lower 20
    slew_upper 80
  }
}
