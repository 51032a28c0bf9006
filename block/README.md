# make domain: a combinational design behind our headers

```
make domain VERILOG="<files>" TOP=<module> [PERIOD=<ns>] [CLAMP1="<outputs clamped to 1>"] [UTIL=<percent>]
            [CLOCK=<port>] [RETENTION=default|lfb] [MONITOR=none|banks] [RESET=<port>]
            [LOAD="<pF> | <output>=<pF> ..."]
```

takes any synthesizable Verilog design (combinational, or with D
flip-flops, which become our retention flip-flops) through ORFS
(sky130hs) into a power domain whose VPWR rails are *virtual*: our hvt
headers switch them from the always-on supply KAPWR. No file is edited
per design. `make test` runs four designs through it
(`DOMAIN_DESIGNS` in `mk/domain.mk`):

| design | file | settings | committed report |
|---|---|---|---|
| ISCAS-85 c432 (`Circuit432`), the block | `tests/fixtures/iscas85/c432.v` | `CLAMP1="out430 out431 out432"` | `reports/domain-Circuit432.txt`, `reports/block.txt`, `reports/block-standby.txt` |
| 32-bit adder, subtractor and comparator (`addcmp32`), ours | `tests/cases/domain/addcmp32.v` | `PERIOD=8 CLAMP1="gt"` | `reports/domain-addcmp32.txt` |
| ORFS's gcd, 35 flip-flops (issue 22) | `$FLOW_HOME/designs/src/gcd/gcd.v`, used where it lies | `CLOCK=clk PERIOD=5.0`; beside ORFS's own gcd run | `reports/domain-gcd.txt` |
| 8-bit accumulator with asynchronous-reset and plain registers (`retacc`), ours (issue 23) | `tests/cases/domain/retacc.v` | `CLOCK=clk PERIOD=5.0 RETENTION=lfb CLAMP1=nz MONITOR=banks LOAD="nz=0.3 parity=0.6"`: srdfrtp_1 x8, srlfdfxtp_1 x8, iso1p_1, both canary banks, tiehi_1, tielo_1, bufkapwr_4 and bufkapwr_8 on the two loaded outputs | `reports/domain-retacc.txt` |
| synchronous-reset, enable and asynchronous-reset registers (`regmix`), ours (issue 47) | `tests/cases/domain/regmix.v` | `CLOCK=clk PERIOD=5.0` only: the reset `rst` found by make domain | `reports/domain-regmix.txt` |

`make domains-small` (not in `make test`, which checks its committed report
against the design files) takes five more small designs of ours (issue 48:
a four-state FSM with a synchronous reset, `fsm4`; a mux-only shift register
with an enable and an asynchronous reset, `shen8`; reset and plain
registers past one slot, `rstmix`; ten gates and two flip-flops without a
reset, `tiny2`; issue 49: a registered 96-bit parity and all-zero flag,
`par96`, whose 96-input NOR random vectors exercise poorly) through `make
domain VERILOG=tests/cases/domain/<d>.v TOP=<d> CLOCK=clk PERIOD=5.0`, as a
user would: `reports/domains-small.txt`.

`make bench-domain` takes our 2,636-gate multiply-accumulate `macc`
(`tests/cases/domain/macc.v`, issue 49) through `make domain ... PERIOD=10`
on two cores and records the time of the whole and of each step
(`reports/bench-domain.txt`, a benchmark, not a test).

Which routed block uses each library cell and bank is `reports/coverage.txt`
(`make coverage`, below).

Everything is generated under `build/domain/<TOP>/` (nothing routed is
committed); `summary.txt` there ends with `verdict pass` or `verdict fail`
and the command exits non-zero unless it passes.

## The recipe, step by step

Each step is a make target of `mk/domain.mk`; the computations are in
`tcl/icary/domain.tcl` (tested alone by `tests/domain.test`), the steps in
`scripts/domain.tcl`, every number in `spec/signoff.tcl` (`domain`, `block`).
An ORFS user can run the same steps one at a time for their own design.

1. **Check the input** (`design.txt`). yosys reads the files:
   `TOP` must be one of their modules; its sequential cells must be D
   flip-flops we map (see "Sequential designs" below), with `CLOCK` given;
   every `CLAMP1` name must be an output bit; the design's generic gate
   count (`synth -run coarse; techmap`) must be at most the spec's
   `max_gates`; `PERIOD` and `UTIL` must lie in the spec's ranges. Any of
   these is a clear error before anything else runs, and the summary of an
   earlier run is removed first.
2. **Synthesise the design alone** (`synth.v`): ORFS's own synthesis on
   sky130hs with `block/config.mk`.
3. **Size the domain** (`sizing.txt`, `design.v`, `wrap.v`, `constraint.sdc`,
   `plan.mk`):
   - *Switching current, estimated, not simulated.* OpenSTA
     (`block/size.tcl`) on the synthesised netlist at the hs tt Liberty,
     ideal wires: the design's power with every input toggling 0.2 times a
     period (`set_power_activity -input`), and the latest output arrival
     (the time the outputs settle). The current is the energy of one period
     delivered while the outputs settle: `I = P x PERIOD / (VDD x t_settle)`.
   - *Headers.* Their conductances (1/Ron of `reports/headers.txt`, RC
     extracted, at |Vds| = 50 mV, tt) must reach `I / (0.05 x VDD)`, a drop
     of 5 % of VDD at tt: as many `hvthdr_16` as fit under the need, then the
     smallest header that covers the rest (one at least). `summary.txt`
     gives the current, the target drop, the pfet width needed and placed.
   - *Clamps.* Every output bit goes through an `iso0n_1` (X = A & SLEEP_B,
     clamp to 0) or, if named in `CLAMP1`, an `iso1p_1` (X = A | SLEEP).
   - *Output loads.* Each output drives the spec's block load (5 fF) unless
     `LOAD` says otherwise: a number for every output, `<port>=<pF>` for
     every bit of a port, `<bit>=<pF>` for one (`LOAD="0.05 q=0.3
     y[2]=0.6"`), 0 to 0.7 pF (`spec/signoff.tcl` domain load_max). Where
     the load and 4 fF of wire pass what the clamp drives within the SDC's
     max_transition (its `clamp_load_limits_pF` in `summary.txt`, about
     0.10 pF), the smallest always-on buffer that drives it goes after the
     clamp (`u_aon_out_<bit>`, on KAPWR: the output stays driven in
     standby); `output_buffers` lists them, and the loads go into the SDC
     (`set_load`) that ORFS and STA read.
   - *Always-on buffers.* Three control nets: `sleep` -> the headers' SLEEP,
     `sleep` -> the clamps to 1, `sleep_b` -> the clamps to 0. Each is driven
     by the smallest `bufkapwr` whose load limit holds its loads' pin
     capacitance plus 4 fF of wire a load (the limit: its Liberty
     max_capacitance, or less where its output transition would pass the
     SDC's max_transition at an STA corner; `buffer_load_limits_pF` in
     `summary.txt`), at most 16 loads (the
     SDC's max_fanout); past that, the loads split into groups with a buffer
     each, driven by a buffer above them (a tree).
   - *Wrapper.* `wrap.v`: module `<TOP>_domain`, the design as `u_dom`, the
     clamps, headers and buffers `(* keep *)` (yosys drops a cell with no
     used output, as the headers are). Ports: the design's, plus `sleep`
     (1 = off) and `sleep_b`.
   - *SDC.* `constraint.sdc`: `set period`, `block/constraint.sdc` (the
     spec's values), and `set_dont_touch` on `sleep`, `sleep_b`, every
     control net and every clamped output, so that no kit buffer (on the
     virtual VPWR, dead in standby) can be put on them.
   - *Die.* The core holds the design's cells at `UTIL` % (45 by default,
     below the placement density 0.60 with room for ORFS's repair buffers)
     plus the locked cells (taps, headers, clamps, buffers); near square: its
     width is the whole number of tap columns (10 sites, then 40 a column,
     then 20) nearest the square's side, its rows as many as the area needs;
     the die adds 5.28 um left and right and 6.66 um (two rows) top and
     bottom for the pins. `UTIL` is the design's (movable) cells' share of
     the core left free by the locked cells, not of the whole core. The
     core is at least 28.74 x 18.6 um (what `block/pdn.tcl`'s met4 and met5
     straps need). The locked cells are then packed into the slots between
     taps (`::icary::domain::pack`: widest first, the headers spread over
     the rows, the rest over all slots); where one fits nowhere, or they
     take more than 55 % of the slots' width (`slot_fill_max`: at 73 %,
     regmix's 15 flip-flops walled off two thirds of its core and ORFS's
     global placement diverged, GPL-0305), the core grows a column (while
     no wider than tall) or a row until they fit. The packing goes to
     `slots.txt`, and `block/tapcell_psw.tcl` places by it: the plan and the
     placement are one. `sizing.txt` gives `slot_fill_pct` and `plan_grown`.
     A design whose locked cells fit no core within 250 um a side is refused
     before ORFS, naming the cells, the limit and the last shape tried. If
     ORFS's global placement still diverges (GPL-0305), lower `UTIL`: the
     movable cells then get more room between the locked ones.
   Why our own tapcell and PDN steps and not ORFS's sky130hs ones: the
   platform's tapcell places the kit's `tapvpwrvgnd_1`, which ties the
   nwell to VPWR, here the virtual rail that the headers switch off (our
   `tapkapwrvgnd_1` ties it to KAPWR); our KAPWR cells (headers, clamps,
   buffers, retention flip-flops) must sit in the slots beside those taps,
   on the chain of met2 KAPWR tracks, which the platform's tapcell knows
   nothing of; and the platform's PDN has no third net: ours adds the KAPWR
   met2 straps over the tap columns and KAPWR on met5. ORFS's own synthesis,
   floorplan, placement, clock tree, routing and its sky130hs settings are
   used as they are (block/config.mk turns global placement's routability
   mode off; its comment gives why).
4. **ORFS on the wrapper and the synthesised design** (`orfs/`,
   `block/config.mk` with `plan.mk`; `design.v` is `synth.v`, with our
   retention flip-flops in a sequential design):
   - `block/tapcell_psw.tcl` (TAPCELL_TCL) puts an ICARY tap at sites 10,
     50, 90, ... of every row (the kit tap `tapvpwrvgnd_1` is never placed:
     it would tie the nwell to the virtual VPWR). Right of each tap is a
     slot up to the next one. The headers are spread evenly over the rows,
     the other ICARY cells evenly over all slots; each abuts the tap or the
     ICARY cell before it in its slot, so that it gets KAPWR through the
     chain of full-width met2 KAPWR tracks from the tap. All are LOCKED.
   - `block/pdn.tcl` (PDN_TCL) makes VPWR the followpin net (the virtual
     rail), ties its rails together with met4 stripes and met5 stripes over
     them, runs KAPWR as a vertical met2 strap down each tap column,
     via-stacked to met5 KAPWR stripes, which are the pins with VGND.
     `block/post_pdn.tcl` redoes the grid without trimming (the straps must
     reach the bottom and top rows) and removes the pin pdngen gives VPWR's
     met5 stripes: the virtual rail is no port of the block.
   - The straps lie over the taps only: a vertical met2 special wire over a
     cell with met1 signal pins fails detailed placement (`DPL-0010`).
   - `TAP_CELL_NAME` and `KLAYOUT_TECH_FILE` go on the make command line: the
     sky130hs platform config overrides them. `PWR_NETS_VOLTAGES` is empty
     (the hs LEF's VPB pins sit inside the VPWR rail). Every ICARY cell is in
     `DONT_USE_CELLS`; the only ICARY instances are the wrapper's.
   - The GDS merge uses the corrected `.lyt` of `scripts/block_lyt.tcl`
     (`build/domain/sky130hs_fixed.lyt`, toolchain-facts.md 6).
5. **Check** (`scripts/block_check.tcl`), each check with a damaged copy it
   must reject:

| check | on the domain | fault case (must fail) |
|---|---|---|
| layers | 68/20..72/20 routing in 6_final.gds | the same DEF merged with ORFS's own `klayout.lyt` with the fix undone |
| KLayout DRC | `sky130A_mr.drc` feol+beol+offgrid = 0 | two met1 squares 0.10 um apart added to a copy of the GDS: one more m1.2 |
| Magic DRC | drc(full), counted in context = 0 | the same copy: met1.2 |
| LVS | netgen (our scripts; ORFS's `make lvs` fails as installed): Magic extraction (`extract no all`) vs the powered netlist from the odb | the header driver's A and X swapped; header `u_hdr_00` on a clamp's control net |
| STA | OpenSTA, hs tt + our tt Liberty, the routed SPEF: setup and hold >= 0, no max_transition/capacitance/fanout violation | a copy of the SDC with a tenth of the period |
| standby (cell tables) | tt_025C_1v80 and ss_100C_1v60: off current < on/10, rail < VDD/2, rail on > 0.98 VDD, every storage pair held | every header's SLEEP on VGND (headers held on); the first retention flip-flop's storage pair one node (`loopshort`) |
| standby (full run, up to `standby_full_max_devices`) | the same limits by ngspice on the whole domain | the storage pair one node (`loopshort`) |
| standby cross-check | the two methods' KAPWR currents within `standby_xcheck_i_rel` each way, rails within `standby_xcheck_v_abs` | the tables with the cell type carrying most of the off current doubled (`tablex2`) |

The damaged copies the product does not make itself are test code
(`tests/lib/patch.tcl` applying `tests/cases/mutants-domain/<fault>.tcl`,
each file's first lines saying it is a deliberate test bug): the SDC at a
tenth of the period, the headers held on, a kit flip-flop left in place,
SLEEP_B of a flip-flop on the virtual VPWR, a bank's output left open, and
the gate-level fault (a cell the design has made to compute something
else: another master of the netlist with its pins, or two inputs of an
asymmetric function swapped, or a flip-flop's D on its own Q).

6. **Summarise** (`summary.txt`; `reports/domain-<TOP>.txt` without the run
   times for the designs `make test` runs): the verdict is pass when every
   check passes, every damaged copy fails, and the routed domain holds the
   headers, clamps, buffers, rows and taps the sizing chose, and no kit tap.

**What LVS proves.** The kit ships no hs SPICE; the hs cells' reference is
extracted from the kit's own hs GDS (`build/domain/hs_ref.spice`), so the hs
cells are compared with themselves. LVS checks the domain's wiring and our
cells (each against its schematic, written apart from the layout, in `cells/*/`), not the kit cells.

**Standby (issue 49).** Two methods read the LVS-extracted netlist (hs
cells with `nfet_01v8_lvt`/`pfet_01v8`, ours with `pfet_01v8_hvt`/
`nfet_01v8`, sizes and junction areas as drawn, no wire RC; the kit's
antenna diodes with their area and perimeter put in um), with the sky130
models, `.option gmin=1e-15`, and every input held static (about 2 in 5
high, the clock low, the reset inactive; `ret_b` low and `sleep` high
with the headers off).

- *Cell tables* (`tcl/icary/leak.tcl`; the figures of `standby-<corner>.txt`
  and the reports). Each net's logic value with the headers on and off
  comes from the cells' Liberty functions (every retention flip-flop and
  canary holding 1); a net at 1 sits at VDD when its driver's pull-up
  reaches KAPWR (or it is a port), at the rail when it reaches the virtual
  VPWR. Each cell type's extracted subcircuit is simulated once per state
  the domain puts it in, all states of a type in one deck, sweeping the
  rail: "off" from 0 up in the spec's `standby_step_V` to
  `standby_off_max_frac` of VDD, "on" from VDD down to
  `standby_on_min_frac` of VDD. The currents from KAPWR, from the rail and
  from each input source (counted to the input driver's supply) are summed
  over the instances; the rail floats where the sum drawn from it crosses
  zero, and the KAPWR current is read there. The cost grows with the cell
  types and states, not the devices: c432 (212 states) takes about 6 s a
  tolerance setting. The same tables at the spec's tight tolerances
  (`standby_tight_reltol`, `standby_tight_abstol`) give the rounding
  (`spread_*` in the result), 0.2 % or less on the designs of `make test`.
  An output whose level contradicts the logic values is an error.
- *Full run* (`tcl/icary/standby.tcl`; `full-<corner>.txt`), on domains of
  at most `standby_full_max_devices`: ngspice on the whole domain, "on" the
  operating point with the headers on, "off" the rail driven by a source
  swept from 0 in the same steps, the crossing of its current read as the
  floating level; the sweep stops at the first point past it. Its decks at
  tighter tolerances (reltol 1e-4, abstol 1e-15) gave addcmp32's tt off
  current to 8 digits (copies of its decks at this change; no test repeats
  it).
- *Cross-check* (`xcheck-<corner>.txt`): the two within the spec's
  tolerances, each way; a larger domain says "not run" and why.

Both hold each retention storage pair (qs towards KAPWR, qbs towards VGND)
with a current source released in four steps before the first point, so no
point sits between a pair's two states, and both require every pair held
(apart by `standby_loop_min_frac` of KAPWR, on its side) at every point a
figure is read from: a pair near its metastable point or flipped is an
error naming the flip-flop, never a figure. A DC sweep can jump a pair to
its other state in one step (retacc's canary c1s2 in bank 1 at ss 100 C,
held at 0.36 V and flipped at 0.38 V in 20 mV steps, held throughout in
5 mV steps): a sweep with a pair not held, or which ngspice restarted from
no solution, is run again at the spec's finer steps (`standby_refine`),
and is an error at the finest. A device kind without a model is an error
naming it before ngspice runs. The limits are the spec's (`spec/signoff.tcl`
block: `standby_min_ratio`, `standby_off_max_frac`, `standby_on_min_frac`).

## Sequential designs: our retention flip-flops (issue 22)

```
make domain VERILOG="$FLOW_HOME/designs/src/gcd/gcd.v" TOP=gcd CLOCK=clk PERIOD=5.0
```

- **Which flip-flops.** The check step reads the design's yosys gate types
  after `techmap` (`::icary::domain::seqclass`): a rising-edge D flip-flop,
  with or without an enable, a synchronous reset or set, or an asynchronous
  reset to 0, is mapped; a latch, a memory, a negative-edge flip-flop, an
  asynchronous set (or set and reset, or load) is refused, naming its type
  and an instance. A design with flip-flops needs `CLOCK`, a one-bit input,
  that clocks every flip-flop: a second clock, or a gated or derived clock,
  is refused naming it (`::icary::domain::clocks`).
- **The reset.** The check step finds the port the gate-level simulation
  holds active for its first cycles: yosys's `opt_dff` right after `proc`
  (before logic optimisation folds a synchronous reset into the D logic)
  gives each flip-flop's asynchronous or synchronous reset and its level
  (`::icary::domain::resets`); an asynchronous reset on an input port is
  taken first, else a synchronous one (gcd's `reset`, active high); where
  two ports (or two levels) remain, `RESET=<port>` names the one, and the
  check refuses to guess. `design.txt` keeps it (`reset <port> <level>` or
  `reset none`) and the simulation reads it from there.
- **Enables become logic.** In the sizing synthesis every kit sequential
  cell but `dfxtp_*` and `dfrtp_*` is dont_use (`design.txt` line
  `dont_use`, passed to ORFS as `DONT_USE_CELLS`): the enables of gcd's 32
  enable flip-flops become muxes before plain flip-flops, so that a plain
  D and a reset retention flip-flop of ours cover every flop. (We have no
  enable retention flip-flop; a mux before ours keeps the library small and
  every flop's retention the one we characterised.)
- **The swap.** Each kit `dfxtp_*` of the synthesised netlist becomes
  `srdfxtp_1` (`RETENTION=lfb`: `srlfdfxtp_1`), each `dfrtp_*` `srdfrtp_1`,
  their pins kept, SLEEP_B added on a bit of a new input port `icary_ret_b`
  of the design (`design.v`, `::icary::domain::swap`). The wrapper drives
  those bits from a new block port `ret_b` (1 = awake, 0 = retain) through
  a tree of our always-on buffers, at most 16 flip-flops a buffer. ORFS
  then builds the domain from the wrapper and this netlist.
- **Placement.** Our flip-flops are fed from KAPWR (their slave) through
  the same chain of met2 KAPWR tracks from a tap as the other cells of
  ours, so they too are placed LOCKED in the tap slots, the widest first.
  The tap pitch widens to fit the widest (`::icary::domain::colpitch`:
  `srdfxtp_1` 50 sites, `srdfrtp_1` 62), held below twice the latch-up
  distance of the kit's Magic rules (LU.2/LU.3, 15 um) so that every cell
  in a slot is within reach of a tap; `make checks` proves each cell in
  such a slot beside kit cells, rows N and MX, in both decks
  (`reports/tapfit.txt`).
- **The clock tree in sleep.** CTS builds the clock tree of kit buffers on
  the virtual VPWR: in standby it collapses and CLK floats low with VPWR.
  Our flip-flops hold their state with SLEEP_B = 0 whatever CLK does (the
  cells' retention tests run with CLK floating and at 0); SLEEP_B must fall
  before the headers turn off and rise only after VPWR is back and CLK is
  low (the order of issue 26's power cycle).
- **Checks added.** No kit flip-flop is left in the routed domain (fault:
  one of ours made a kit `dfxtp_1`); SLEEP_B of a flip-flop on the virtual
  VPWR fails LVS (fault); STA at tt_025C_1v80 and tt_100C_1v80 with the
  routed SPEF; a gate-level simulation of the routed netlist against the
  RTL (`scripts/glsim.tcl`: our cells' Verilog models, the kit cells'
  functions from the hs Liberty, a fixed seed; fault: a cell of the design
  made to compute something else, `tests/lib/patch.tcl` kind gate);
  the standby runs hold `ret_b` low in the "off" point.
- **Beside ORFS's own run.** For gcd, `make test` also runs ORFS's own gcd
  (its `designs/sky130hs/gcd/config.mk`, kit flip-flops) at our period:
  its `constraint.sdc` with the `set clk_period` line set to the design's
  PERIOD (`build/domain/gcd/ref.sdc`, `scripts/domain.tcl refsdc`), so both
  runs do the same work. Area, fmax and leakage (OpenSTA at tt with each
  run's SPEF) are set beside ours in `reports/domain-gcd.txt` with
  `ref_period_ns`; the summary fails if ORFS's run was at another period.

## The canary banks as the domain's retention monitor (issue 23)

```
make domain VERILOG=tests/cases/domain/retacc.v TOP=retacc CLOCK=clk PERIOD=5.0 RETENTION=lfb CLAMP1=nz MONITOR=banks LOAD="nz=0.3 parity=0.6"
```

`MONITOR=banks` puts both nine-step canary banks (`bank/banks.tcl`:
`canarybank1` holds 1, `canarybank0` holds 0) into the domain, on its
virtual VPWR and on KAPWR like the flip-flops they watch:

- **Wiring** (`::icary::domain::banks`). Each bank's D is tied to the state
  it holds by our tie cell on KAPWR (`tiehi_1`, `tielo_1`); CLK is the new
  block port `mon_clk` (the banks' write: a rising edge with the domain on
  stores the state); SLEEP_B is a load of the retention tree from `ret_b`
  (the port is added to a design without flip-flops too); Qk goes through a
  clamp to 0 to port `mon1_q[k]` / `mon0_q[k]`. After a standby, with the
  domain back on and `ret_b` high and before the next `mon_clk` edge, the
  ports read the states the canaries kept: a thermometer code, Q9 lost
  first (the readout `make bank-readout` simulates on the bank alone).
  `mon_clk` and `ret_b` are kept whole (no kit buffer on them).
- **Views.** ORFS reads each bank's abstract LEF (`lef/`, CLASS BLOCK) and
  its Liberty (`lib/<bank>__<corner>.lib`, `make bank-lib`, characterised
  on the bank's extraction); the bank's GDS carries every signal pin's box
  as metal (`bank/route.tcl`), as its LEF says.
- **Floorplan** (`::icary::domain::plan` `bandw`, `bandrows`;
  `block/macro_place.tcl`). The banks take a band of the core's bottom
  rows: bank i at row 4i, flipped (MX), one tap right of the first tap
  column: that column's tap and a second one beside it abut each bank's
  cell row and feed its KAPWR track from the column's strap, and the row
  segment left of the bank carries two met4 stripes (VGND, VPWR) that tie
  the band's rails to the grid (`block/pdn.tcl`); the row above each bank
  stays empty over its span, and the band's rows keep only that left
  segment (`block/tapcell_psw.tcl`); KAPWR straps right of the banks'
  left edge start above the band (`block/post_pdn.tcl`: pdngen cut them at
  the banks' obstructions and let them reach over their pins). The core
  is at least as wide as the band; the band's rows come on top of the
  cells' rows.
- **Checks.** LVS reads the banks' own schematics (written from
  `bank/banks.tcl`) with our cells'; STA and the figures read the banks'
  Liberty; the standby run holds each canary's storage loop like a
  flip-flop's (inside the bank's subcircuit) and `mon_clk` low; the
  gate-level simulation holds `mon_clk` low and leaves the monitor ports
  unobserved (no RTL computes them); the summary's routed cells must hold
  both banks. Fault: a bank's thermometer output Q5 left unconnected in a
  copy of the powered netlist (`tests/cases/mutants-domain/bankopen.tcl`)
  must fail LVS.
- **Coverage** (`make coverage`, `reports/coverage.txt`): every library
  cell and both banks, with the routed designs that use them (a bank's
  canaries and taps are listed from `bank/banks.tcl` under the bank, which
  the block's LVS compares). Fault: the same check on a copy of the designs'
  list with retacc dropped (`tests/cases/mutants-domain/coverage-drop.tcl`)
  must fail. While a cell is used by no block the verdict is reported, not
  gated, and each such cell is a row of `reports/unmet.txt`.

## What OpenROAD does not do for switched domains

OpenROAD's power-domain machinery is used only where it works
(`docs/notes/power-switch-facts.md`): pdngen's switch insertion
(`define_power_switch_cell`, `-power_switch_cell`) rejects single-row
switch cells, and our headers are single-row (3.33 um) (section 2); UPF in
OpenROAD inserts no switches and no isolation, it only makes domain regions
(section 4), and one domain covers the whole core here, so no UPF is read.
Switches and taps are therefore placed by our TAPCELL_TCL in columns under
our own KAPWR straps (section 2b), the clamps and always-on buffers are
explicit instances of the generated wrapper, and the nets they drive or
read are dont_touch (section 2b, pitfall c). pdngen also refuses a virtual
rail whose met4 stripes are tied only through the met1 rails
(`PDN-0179 Unable to repair all channels`, seen on the addcmp32 domain),
hence VPWR's met5 stripes.

## Limits of this recipe

- The switching current is an estimate from OpenSTA's power at a stated
  activity; no transient of the routed domain checks the drop under
  switching (a row of `reports/unmet.txt`).
- One domain a block: the whole core is switched; ports are not buffered
  into an always-on region.

## Files

| file | what |
|---|---|
| `config.mk` | ORFS design config of every run (design, Verilog, SDC and floorplan passed in by `mk/domain.mk`) |
| `constraint.sdc` | the spec's SDC values (virtual clock, io delays, load, driver, derates, limits); each design's SDC adds its period and dont_touch nets |
| `size.tcl` | OpenSTA: power, settle time and area of the synthesised design (the sizing) |
| `tapcell_psw.tcl` | TAPCELL_TCL: tap columns; headers, clamps and buffers placed LOCKED; rows cut around the banks |
| `macro_place.tcl` | MACRO_PLACEMENT_TCL of `MONITOR=banks`: the canary banks placed LOCKED in their band |
| `pdn.tcl`, `post_pdn.tcl` | PDN_TCL (VPWR followpins + met4/met5, KAPWR met2 straps + met5) and the untrimmed redo without a VPWR pin |
| `pre_droute.tcl` | PRE_DETAIL_ROUTE_TCL: the dont_touch of the control nets lifted before detailed routing, whose antenna repair may add a kit diode to one |
| `hsref.tcl`, `extract.tcl` | Magic: hs reference from the kit GDS; LVS extraction of 6_final.gds |
| `pwr_netlist.tcl`, `stats.tcl` | openroad: powered netlist and cell statistics from 6_final.odb |
| `lvs.tcl`, `sta.tcl` | netgen and OpenSTA scripts |
| `../mk/domain.mk` | the make rules; `../scripts/domain.tcl` the steps; `../scripts/block_check.tcl` the checkers; `../scripts/block_lyt.tcl` the .lyt fix |

## Targets and costs

`make domain ...`, `make domains` (the designs of `make test`), `make block`
(c432 and its reports), `make block-png`. A domain's ORFS run starts from
scratch each time any input changes (Verilog, settings, Tcl, LEF, Liberty,
cell GDS). What each run costs is in its `summary.txt` (`synth_wall_s`,
`orfs_wall_s`, and for gcd `ref_wall_s`, ORFS's own gcd run) and, for
`make test`, in `build/ci-cost.txt` (area `block`, every step of every
design). gcd costs the most of the four: two ORFS runs (ours and ORFS's
own) and its full standby runs on 4 185 devices (on and off at tt and ss,
and the storage-pair fault's "on" sweep). `make bench-domain` times `make
domain` whole on our 2,636-gate multiply-accumulate `macc` on two cores
(`reports/bench-domain.txt`, a benchmark, not a test).
In `make test` each design's chain runs in a make of its own
(`domain-gate-<TOP>`): in one make with everything else, each step of a
chain waited behind every job queued before it (c432's sizing synthesis
started 980 s into the record of 52b9007).
