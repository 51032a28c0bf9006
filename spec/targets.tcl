# spec/targets.tcl -- every figure the library is held to (Tcl data, no code).
# Read by ::icary::spec (tcl/icary/spec.tcl); `make unmet` measures each from
# its report and lists the ones not met in reports/unmet.txt.
#
# reports   name -> {path <file, from the repository root> make <target that writes it>}
#           The only reports a target may name.  A report that is missing or
#           that its reader cannot read fails `make unmet` (never a row).
# targets   id -> dict:
#   what    the figure, as a reader of reports/unmet.txt needs it
#   side    max (measured <= limit), min (measured >= limit), range ({lo hi})
#   limit   a number ({lo hi} for range), or {key number ...} when each
#           measured key has its own limit (every key must have one)
#   unit    of measured and limit
#   report  one or more names of reports (above)
#   reader  the proc of ::icary::unmet::read that yields {key value ...}
#   args    the reader's arguments (optional)
#   best    min|max: the target holds for the best of the keys (the library
#           needs one such cell), not for each (optional)
#   kit     {lib hs|hd cell <kit cell> figure <kitcompare figure> value <as
#           read> factor <limit = value x factor>}: the kit figure a limit is
#           derived from; tests/spec.test reads it again from the kit file
#           (hs: $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib,
#           hd: $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib)
#           at the kit-compare point (char/config.tcl kitcompare: 0.1 ns, 10 fF)
#   source  the brief (../shared/brief/mission.md, copied as docs: see README),
#           an issue by number, or the kit figure above

set reports {
  headers    {path reports/headers.txt            make sim}
  lef        {path lef/sky130_icary_sc_hsr.lef    make lef}
  kitcompare {path reports/kit-compare.txt        make kitcompare}
  retention  {path reports/retention.txt          make retention}
  corners    {path reports/retention-corners.txt  make corners}
  mismatch   {path reports/mismatch.txt           make mismatch}
  loop       {path reports/closed-loop.txt        make loop}
  standby    {path reports/block-standby.txt      make block-check}
  citimes    {path reports/ci-times.txt           make ci-record}
  resim      {path build/reports/char/resim.txt   make resim}
}

set targets {
  header_density {
    what   "pfet_01v8_hvt width per um2 of cell area, each header"
    side min limit 1.2 unit um/um2
    report {headers lef} reader header_density
    source "issue 31 (the kit's lp sleep_pargate cells carry 0.92)"
  }
  header_ronw {
    what   "extracted Ron x W at tt_025C_1v80, each header"
    side max limit 4600 unit ohm.um
    report headers reader headers args {column ronw corner tt_025C_1v80}
    source "issue 31"
  }
  header_ron_ratio {
    what   "extracted Ron / LVS-schematic Ron in the same deck, tt_025C_1v80"
    side max limit 1.10 unit x
    report headers reader headers args {column extsch corner tt_025C_1v80}
    source "issue 31"
  }
  bufkapwr_area {
    what   "always-on buffer area / hs buf_N area (same drive)"
    side max limit 1.1 unit x
    report kitcompare reader kitrow args {cells {bufkapwr_2 bufkapwr_4 bufkapwr_8} row {area um2} col ratio1}
    source "issue 32; hs buf_2/4/8 area from the hs Liberty (reports/kit-compare.txt)"
  }
  bufkapwr_rise {
    what   "always-on buffer A->X rise delay at 0.1 ns / 10 fF, no worse than at issue 32's filing"
    side max unit ps
    limit  {bufkapwr_2 122.7 bufkapwr_4 103.0 bufkapwr_8 98.5}
    report kitcompare reader kitrow args {cells {bufkapwr_2 bufkapwr_4 bufkapwr_8} row {delay r ps.*} col ours}
    source "issue 32 (delay no worse than today: reports/kit-compare.txt at 8452b5c)"
  }
  bufkapwr_fall {
    what   "always-on buffer A->X fall delay at 0.1 ns / 10 fF, no worse than at issue 32's filing"
    side max unit ps
    limit  {bufkapwr_2 145.5 bufkapwr_4 130.3 bufkapwr_8 128.4}
    report kitcompare reader kitrow args {cells {bufkapwr_2 bufkapwr_4 bufkapwr_8} row {delay f ps} col ours}
    source "issue 32 (delay no worse than today: reports/kit-compare.txt at 8452b5c)"
  }
  iso_area {
    what   "isolation clamp area, against 1.3 x hd inputiso scaled by row height 3.33/2.72"
    side max limit 9.96 unit um2
    report kitcompare reader kitrow args {cells {iso0n_1 iso1p_1} row {area um2} col ours}
    kit    {lib hd cell sky130_fd_sc_hd__lpflow_inputiso0n_1 figure area value 6.256 factor 1.5915}
    source "issue 32; issue 18 (1.3 x 6.256 x 3.33/2.72)"
  }
  tie_area {
    what   "tie cell area, against hs conb_1 (which gives HI and LO in one cell)"
    side max limit 4.795 unit um2
    report kitcompare reader kitrow args {cells {tiehi_1 tielo_1} row {area um2} col ours}
    kit    {lib hs cell sky130_fd_sc_hs__conb_1 figure area value 4.7952 factor 1}
    source "issue 32; issue 18"
  }
  ff_area_dfxtp {
    what   "retention flip-flop area, against 1.5 x hs dfxtp_1"
    side max limit 40.76 unit um2
    report kitcompare reader kitrow args {cells {srdfxtp_1 srlfdfxtp_1} row {area um2} col ours}
    kit    {lib hs cell sky130_fd_sc_hs__dfxtp_1 figure area value 27.1728 factor 1.5}
    source "issue 30; issue 18"
  }
  ff_area_dfrtp {
    what   "reset retention flip-flop area, against 1.5 x hs dfrtp_1"
    side max limit 55.14 unit um2
    report kitcompare reader kitrow args {cells {srdfrtp_1} row {area um2} col ours}
    kit    {lib hs cell sky130_fd_sc_hs__dfrtp_1 figure area value 36.7632 factor 1.5}
    source "issue 30; issue 18"
  }
  ff_clkq_rise {
    what   "retention flip-flop CLK->Q rise at 0.1 ns / 10 fF, against hd dfxtp_1"
    side max limit 367.72 unit ps
    report kitcompare reader kitrow args {cells {srdfxtp_1 srdfrtp_1 srlfdfxtp_1} row {delay r ps.*} col ours}
    kit    {lib hd cell sky130_fd_sc_hd__dfxtp_1 figure rise value 367.72 factor 1}
    source "issue 30; issue 18"
  }
  ff_clkq_fall {
    what   "retention flip-flop CLK->Q fall at 0.1 ns / 10 fF, against hd dfxtp_1"
    side max limit 340.67 unit ps
    report kitcompare reader kitrow args {cells {srdfxtp_1 srdfrtp_1 srlfdfxtp_1} row {delay f ps} col ours}
    kit    {lib hd cell sky130_fd_sc_hd__dfxtp_1 figure fall value 340.67 factor 1}
    source "issue 30; issue 18"
  }
  ff_window_rise {
    what   "retention flip-flop setup + hold of a rising D, against hd dfxtp_1's (58.71 - 35.45)"
    side max limit 23.27 unit ps
    report kitcompare reader window args {cells {srdfxtp_1 srdfrtp_1 srlfdfxtp_1} edge r}
    kit    {lib hd cell sky130_fd_sc_hd__dfxtp_1 figure window_r value 23.267 factor 1}
    source "issue 30"
  }
  ff_window_fall {
    what   "retention flip-flop setup + hold of a falling D, against hd dfxtp_1's (121.76 - 64.09)"
    side max limit 57.67 unit ps
    report kitcompare reader window args {cells {srdfxtp_1 srdfrtp_1 srlfdfxtp_1} edge f}
    kit    {lib hd cell sky130_fd_sc_hd__dfxtp_1 figure window_f value 57.671 factor 1}
    source "issue 30"
  }
  ff_ret_leakage {
    what   "KAPWR leakage in retention at 1.8 V (worst state), against hd dfxtp_1 cell_leakage_power"
    side max limit 8.44 unit pW
    report kitcompare reader kitrow args {cells {srdfxtp_1 srdfrtp_1 srlfdfxtp_1} row {leakage retention pW} col ours}
    kit    {lib hd cell sky130_fd_sc_hd__dfxtp_1 figure leak value 8.43864 factor 1}
    source "issue 30; issue 18"
  }
  ret_balance {
    what   "|hold-1 - hold-0| of each core retention flip-flop at tt_025C (published, transient-confirmed)"
    side max limit 10 unit mV
    report retention reader balance args {corner tt_025C cells {srdfxtp_1 srdfrtp_1 srlfdfxtp_1}}
    source "brief (hold-one and hold-zero failure points match); issue 18; issue 30"
  }
  ret_floor {
    what   "retention voltage / loop floor, every cell and corner of reports/retention.txt"
    side max limit 1.5 unit x
    report retention reader floor
    source "issue 18; issue 30"
  }
  canary_spacing {
    what   "smallest gap of a canary ladder (step 1 over the core, each step over the one below)"
    side min limit 5 unit mV
    report {retention corners} reader ladder
    source "brief (steps in monotonic thermometer order); issue 18; issue 29; char/retention.tcl canary spacing"
  }
  mm_notch {
    what   "order-notch rate of adjacent ladder steps under local mismatch"
    side max limit 1 unit %
    report mismatch reader notch
    source "issue 18; issue 29; char/retention.tcl mismatch notch_max"
  }
  mm_drv_sd_tt {
    what   "DRV standard deviation under mismatch at tt_025C, best retention flip-flop"
    side max limit 14 unit mV best min
    report mismatch reader drv args {corner tt_025C column sd}
    source "issue 28"
  }
  mm_drv_sd_ss {
    what   "DRV standard deviation under mismatch at ss_100C, best retention flip-flop"
    side max limit 10 unit mV best min
    report mismatch reader drv args {corner ss_100C column sd}
    source "issue 28"
  }
  mm_block_tt {
    what   "KAPWR a block of 10^6 flip-flops needs (p 0.999) at tt_025C, best retention flip-flop"
    side max limit 200 unit mV best min
    report mismatch reader drv args {corner tt_025C column N=1000000}
    source "issue 28"
  }
  mm_block_ss {
    what   "KAPWR a block of 10^6 flip-flops needs (p 0.999) at ss_100C, best retention flip-flop"
    side max limit 250 unit mV best min
    report mismatch reader drv args {corner ss_100C column N=1000000}
    source "issue 28"
  }
  loop_vs_open {
    what   "closed-loop standby power saving over the best open loop (xopen), every corner"
    side min limit 1 unit x
    report loop reader loop args {policy first}
    source "issue 18; issue 29"
  }
  loop_2x_tt {
    what   "closed-loop standby power saving over the best open loop (xopen) at tt_025C"
    side min limit 2 unit x
    report loop reader loop args {policy first corner tt_025C}
    source "issue 29"
  }
  block_standby {
    what   "block standby reduction, headers off against on, tt_025C_1v80"
    side min limit 99.9 unit %
    report standby reader standby args {corner tt_025C_1v80}
    source "issue 18; issue 27"
  }
  ci_goal {
    what   "clean-clone CI wall time on 2 cores (make + make test), goal"
    side max limit 25 unit min
    report citimes reader citime
    source "issue 19; the team's goal"
  }
  ci_limit {
    what   "clean-clone CI wall time on 2 cores (make + make test), hard limit"
    side max limit 60 unit min
    report citimes reader citime
    source "brief (CI ends within 60 minutes)"
  }
  resim {
    what   "worst re-simulation error of a Liberty arc against its table"
    side max limit 10 unit %
    report resim reader resim
    source "brief (one arc a cell re-simulates within 10 % of its table)"
  }
}
