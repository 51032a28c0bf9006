```
make
make test
```

# ICARY — retention and standby cells for SKY130 hs rows

`make` checks the tools and kit files, copies the shared documents, and builds
every primitive array and library cell (GDS in `build/gds/`). `make test` runs
every check (DRC in both decks, LVS, cut counts, well bias, damaged copies)
and the tcltest suite, prints the unmet list (`reports/unmet.txt`: every
figure of the spec not met and every part of the brief not built yet, with
its row count) and ends with a line `N passed, N failed`; it exits non-zero
on any failure (a skipped test counts as failed). `.ci/run` calls `make
test`. Both use `make -j` on all cores (`JOBS=2 make test` to limit).

The library is **`sky130_icary_sc_hsr`** (source `icary`, type `sc`, name
`hsr`: hs-compatible retention); cells are named `sky130_icary_sc_hsr__<func>_<drive>`.
It uses the kit `sky130A` under `$PDK_ROOT` only, and the kit's hs views where
they lie (`$FLOW_HOME/platforms/sky130hs`); nothing of the kit is copied.

## What is here (release 1)

| piece | where | status |
|---|---|---|
| row template (3.33 um, 0.48 um site, rails, tracks, wells, implant bands, KAPWR met2 track) | `tech/template.tcl`, [docs/template.md](docs/template.md) | kit values re-measured by `make template-check` (`reports/template-measured.txt`) |
| design rules with kit names, relaxed-rule margin | `tech/rules.tcl` | relaxed = kit minimum + 0.020 um on every width/spacing/enclosure/extension, cut sizes exact, 2 cuts on every node |
| primitives (Magic Tcl, one proc each) | `tcl/icary/prim.tcl` | fingered `nfet_01v8` and `pfet_01v8_hvt`, tap strip (h/v), guard ring, li1->met3 via stack; min-edge report `reports/minedges.txt` |
| cell frame and logic generator | `tcl/icary/cell.tcl`, `tcl/icary/logic.tcl` | rails, bodies, implant/npc bands, KAPWR track; static CMOS columns routed in li/met1 |
| release 1 cells | `cells/`, [docs/cells.md](docs/cells.md) | well tap, hvt headers 4/8/16 fingers, always-on buffers x2/x4/x8, isolation clamps to 0 and 1, tie-high/low |
| views | `lef/`, `lib/`, `cells/*/*.v` | LEF by Magic; Liberty at tt_025C_1v80, tt_100C_1v80, ss_100C_1v60, ss_n40C_1v60 and ff_n40C_1v95 by our ngspice characteriser (`make lib` writes all five; `make test` regenerates tt_025C_1v80 and ss_100C_1v60 whole and, at the other three, six sample cells whose groups must appear in the committed file byte for byte, and re-simulates every arc off-grid at all five: `char/config.tcl` ci; `make libcheck-all` compares every corner whole); Verilog models |
| checks | `tcl/icary/{tools,gds,geom,check,sim,char}.tcl`, `scripts/` | Magic drc(full), KLayout `sky130A_mr.drc` (feol, beol, offgrid), netgen LVS against schematics written apart from the layout, cut count, well bias, post-extraction simulation, OpenSTA/yosys, kit XOR, each with damaged copies |
| header-gated domains | `make domain`, `block/`, `mk/domain.mk`, [block/README.md](block/README.md) | any combinational Verilog design through ORFS behind our headers by one command: headers sized from the design's switching current, clamps on every output, always-on control, our taps, KAPWR; flip-flops become our retention flip-flops; merged GDS DRC/LVS, STA, standby current (cell tables summed and the rail solved, `tcl/icary/leak.tcl`, cross-checked by ngspice on the whole domain up to the spec's `standby_full_max_devices`), gate-level simulation. `make test` runs ISCAS-85 c432 (the block, `reports/block*.txt`), a 32-bit adder and comparator of ours, ORFS's gcd beside ORFS's own gcd run, our accumulator retacc with both canary banks as its retention monitor (`MONITOR=banks`) and two outputs on long wires (`LOAD`), and our register mix regmix given only its file, top, clock and period (`reports/domain-*.txt`); `make domains-small` takes five more small designs of ours through it (`reports/domains-small.txt`); `reports/coverage.txt` lists the routed design that uses each library cell and bank |
| release 2: retention flip-flops | `cells/srdfxtp`, `cells/srdfrtp`, `cells/srlfdfxtp`, [docs/cells.md](docs/cells.md) | retention D flip-flop, its reset variant and the leakage-feedback flip-flop (LFBFF: fast nfet_01v8_lvt / pfet_01v8 slave gate on sleep and feedback devices), slave on KAPWR; every view and check of a release-1 cell; retention voltage by `make retention` (`reports/retention.txt`, run by `make test`): DC continuation at gmin 1e-18, each figure shown converged (gmin, abstol, reltol, step), checked by a second DC method written apart (`tcl/icary/dcop.tcl`, `make dcop`), confirmed by a transient started from the DC solution; the cell's retention voltage is the higher of its two states' figures, the lower one reported as the loop's default state |

| release 2: canary flip-flops | `cells/cells.tcl` (srdfxtpc1s1..4, c0s1..4), [docs/cells.md](docs/cells.md) | srdfxtp_1 with one storage NAND's nfets widened: four steps per polarity losing their state above the core cell in thermometer order at tt 25 C, ss 25 C and ss 100 C (order check and a flipped-ratio damaged copy in `make test`, `reports/retention.txt`) |
| closed-loop standby scaling | `tcl/icary/loop.tcl`, `reports/closed-loop.txt` | a testbench plays the controller on the extracted core and canary cells: KAPWR down in 10 mV steps until a canary fails, one step back, 100 s hold; the core keeps both states there (DC and transient) at tt, ss 25 C and ss 100 C, and a controller that ignores the canaries loses them |
| release 3: nine-step canary banks | `bank/`, `mk/bank.mk`, `tcl/icary/bank.tcl`, `tcl/icary/bankcheck.tcl`, `lef/*canarybank*.lef`, [docs/cells.md](docs/cells.md) | canarybank1/0: nine canaries of increasing weakness (the four library steps and five bank-only cells) on one row with our taps, placed and routed by OpenROAD, merged by ORFS's def2stream.py; DRC both decks, LVS against the netlist written from `bank/banks.tcl`, abstract LEF, Verilog model; order by the DC sweep at tt/ss25/ss100 and the thermometer readout (a write, a KAPWR step held 10 s, a restore, a read, per 10 mV level) on the extracted bank at tt, ss 25 C and ss 100 C by `make bank-readout` (`reports/banks-readout.txt`, checked by `make test`): 0 -> 9 with no bubble down to the core cell, each step lost at or within 20 mV below its DC figure |

| release 3: retention over every corner and temperature | `make corners`, `reports/retention-corners.txt` | every retention flip-flop and canary at tt, ss, ff, sf and fs, each at 25 and 125 C, by the method of `reports/retention.txt` (-40 C not measured: the DC continuation does not converge there, see `char/retention.tcl` table); each cell's worst point; the canary order at every point, broken points listed. `make test` runs the points tt_025C, ss_025C and `table ci` of `char/retention.tcl` and checks the committed table there |
| release 3: mismatch | `make mismatch`, `reports/mismatch.txt`, `tcl/icary/mismatch.tcl` | 200 Monte-Carlo samples a cell and state (the kit's `*_mm` model sections) at tt 25 C and ss 100 C on the RC extractions: mean, sd, min, max, DRV; the order-notch rate of each pair of adjacent ladder steps and the spacing that keeps it under 1 %; the KAPWR a block of 1, 1000 and 10^6 flip-flops needs. `make test` runs a seeded run of 10 samples of the core and both step-1 canaries (`reports/mismatch-ci.txt`). `make mismatch-png`: histograms per polarity, drawn by gnuplot, which `scripts/install-gnuplot.sh` installs (Debian's gnuplot-nox) |

## The spec and the unmet list

| piece | where | what |
|---|---|---|
| targets | `spec/targets.tcl` | every figure the library is held to (area, delay, leakage against the kit; header density and Ron x W; retention balance, floor ratio, canary spacing, notch rate, spread under mismatch; closed loop against open loop; block standby reduction; CI time; re-simulation tolerance): limit, side, unit, the report and reader that measure it, the source (brief, issue, or kit figure with its file) |
| inventory | `spec/inventory.tcl` | every cell, bank, view, corner, block, report, plot, make target and planted fault the brief and the issues ask for, built or not; whether each is built is probed (a cell: DRC in both decks, LVS, extracted simulation, abutment row, routed block, every view) |
| sign-off settings | `spec/signoff.tcl` | the five corners (model section, temperature, VDD, RC corner), the block's SDC values, Liberty defaults; `tests/spec.test` compares them with `char/config.tcl`, the Liberty headers, `mk/sim.mk`, `char/retention.tcl`, `block/constraint.sdc`, `block/config.mk` and the STA scripts |
| the list | `make unmet` -> `reports/unmet.txt` (`tcl/icary/unmet.tcl`) | one row per figure not met (id, key, measured, side, limit, unit, what, source) and per item not built (id, what, source, what is missing); a report that is missing or unreadable fails the run; `make test` runs it last and prints it |
| release | `make release VERSION=x.y` | refuses, with the row count, while `reports/unmet.txt` holds a row; otherwise tags `vx.y` and packs LEF, Liberty, Verilog, SPICE and GDS under `build/release/x.y/` |
| CI time | `make ci-record` -> `reports/ci-times.txt` | `make` and `.ci/run` on a clean clone, empty HOME, two cores (`taskset -c 0,1`), timed, with the machine's core count and load and the run's cost by area; its `clean_clone_s` is the CI figure of the list |
| CI cost | `make test` -> `build/ci-cost.txt` (`scripts/costsh`, `tcl/icary/cost.tcl`) | every recipe line of make test runs through `scripts/costsh` (make's shell there), which logs its target, start, end and CPU; the tool runners log which tool each target ran: each stage's wall and CPU seconds, the targets that ran a tool by area (characterisation, retention, DRC, ...) and one by one, with their start and end within the run |
| benchmark | `make bench` -> `reports/bench.txt` (`scripts/bench.tcl`), `reports/bench-domain.txt` (`make bench-domain`, `scripts/bench_domain.tcl`) | after a make test: the slowest ngspice deck of each kind, copied, run alone and single-threaded three times; minimum, median and maximum wall time, median CPU; and `make domain` whole on our 2,636-gate multiply-accumulate `macc` (`tests/cases/domain/macc.v`) on two cores, by step |

## Layout of the project

```
Makefile, mk/config.mk      one Makefile; every layout is a pattern target (make -j)
tech/rules.tcl              every rule value the drawing code uses, with its kit name
tech/template.tcl           the row template as data, each value with its source
spec/                       targets, inventory and sign-off settings as data (make unmet)
tcl/icary/                  package icary: util (checked parameters), rules, template,
                            geom, gds (GDSII reader/writer), check (cuts, min edges),
                            tools (Magic/KLayout/netgen/ngspice wrappers);
                            package icary::draw: draw (painting), prim, cell
cells/cells.tcl             the cell list (name, function, rule mode, parameters)
cells/<func>/               layout.tcl (places primitives) and the SPICE schematic written apart from the layout
scripts/                    Magic batch entry points, check.tcl, summary.tcl, setup.sh,
                            klayout_png.rb (Ruby: KLayout's screenshot API has no Tcl)
tests/*.test                tcltest, one file per concern, each runnable alone
tests/cases/                rows and damaged copies (mutants) the project writes
tests/fixtures/iscas85/     ISCAS-85 c432, copied by `make refs` (source in SOURCE)
docs/references, docs/notes copied from ../shared by `make refs`, never edited
reports/                    short tables a reviewer reads in a diff
build/                      everything generated (git-ignored)
```

## Make targets

`make primitives` (arrays of every primitive over a parameter sweep, both rule
modes), `make cells`, `make drc`, `make lvs`, `make wellbias`, `make mutants`,
`make pex` (the RC extraction of every cell), `make sim`, `make lef` and `make lib` (regenerate the committed views),
`make lefcheck`, `make libcheck`, `make resim`, `make xor`, `make kitcompare`, `make pexcheck` (`reports/pex.txt`), `make kitcal` (`reports/kit-calibration.txt`: our extraction and characteriser on the kit's hs buf_2, inv_4 and dfxtp_1 against the kit's Liberty),
`make domain VERILOG=... TOP=...` (below), `make domains` (the four designs of `make test`), `make coverage` (`reports/coverage.txt`), `make bank-lib` / `make bank-lib-copy` (the banks' Liberty), `make block` (c432), `make retention` (retention voltages and the
canary ladder, `reports/retention.txt`), `make dcop` (the second DC method's figures beside them), `make loop` (the closed-loop standby
testbench, `reports/closed-loop.txt`), `make bank` / `make bank-check` (the canary
banks, `reports/banks.txt`), `make abutment` (every row cell beside every kit hs
cell edge, `reports/abutment.txt`), all run by `make test`; outside it, each with a
committed report that `make test` checks: `make bank-readout` (the banks'
thermometer readout at tt 25 C, ss 25 C and ss 100 C, `reports/banks-readout.txt`,
six ngspice runs of 1-7 minutes), `make corners` (`reports/retention-corners.txt`,
110 jobs of 15-30 s), `make mismatch` (`reports/mismatch.txt`, ~2.6 h of CPU),
`make mismatch-png`, `make libcheck-all`; `make bank-lef` (copy the
banks' LEF to `lef/`), `make checks` (every report), `make images`
(PNGs in `build/images/`, `docs/template.png`), `make block-png` (`build/domain/Circuit432/Circuit432_domain.png`),
`make test` (timed stages, `build/ci-times.txt`, then `make unmet`, whose list it prints last), `make unmet`,
`make release VERSION=x.y`, `make ci-record` (the clean-clone CI run on 2 cores, `reports/ci-times.txt`), `make bench` (`reports/bench.txt`, `reports/bench-domain.txt`), `make clean`.

## A design behind our headers: make domain

```
make domain VERILOG="tests/cases/domain/addcmp32.v" TOP=addcmp32 PERIOD=8 CLAMP1="gt"
```

takes any synthesizable combinational Verilog design through ORFS into a
domain whose VPWR is switched by our hvt headers from the always-on KAPWR:
every output through our clamps (to 0, or to 1 for the outputs in
`CLAMP1`), the sleep controls from the ports `sleep` (1 = off) and
`sleep_b` through our always-on buffers (a tree past 16 loads), our taps,
KAPWR on met2. The headers' number and widths follow from the design's own
switching current (OpenSTA power at the spec's input activity over the
time its outputs settle) and a drop of 5 % of VDD at tt, with the Ron of
`reports/headers.txt`; `PERIOD` (ns, default 5) and `UTIL` (core
utilisation %, default 45) are optional. Everything is built under
`build/domain/<TOP>/`; `summary.txt` holds every figure (cells, area, die,
rows, headers, taps, clamps, buffers, DRC in both decks, LVS, slack,
standby current at tt and ss, the sizing, the ORFS time), the verdict of
each check and of its damaged copy, and ends with `verdict pass` or
`verdict fail`; the command exits non-zero unless it passes. A bad input
(a missing file, an unknown TOP, a latch or a flip-flop of a kind we do
not map, flip-flops without CLOCK, a design too large, a CLAMP1 name that
is no output) is refused before anything runs, and no summary of an
earlier run is left. A design with flip-flops takes `CLOCK=<port>` (and
`RETENTION=lfb` for the leakage-feedback flip-flop): its flip-flops become
our retention flip-flops on an always-on `ret_b` net, placed beside our
taps; `make test` routes ORFS's gcd that way, beside ORFS's own gcd run
(`reports/domain-gcd.txt`). `MONITOR=banks` adds both canary banks to the
domain as its retention monitor (their D tied by our tie cells, write clock
port `mon_clk`, SLEEP_B on `ret_b`, thermometer outputs clamped to ports
`mon1_q` and `mon0_q`); `make test` routes retacc that way
(`reports/domain-retacc.txt`), and `make coverage` lists which routed
design uses each library cell and bank (`reports/coverage.txt`). The recipe, step by step, for an ORFS user:
[block/README.md](block/README.md).

## How a check decides

Magic, netgen and KLayout exit 0 on failure, so every verdict is read from the
tool's report: Magic `drc listall why` in context, KLayout `<item>` count in the
lyrdb (and an error if no rule category ran), netgen's last `Final result:` plus
no `Property errors` plus the JSON. Each checker has a damaged copy in
`tests/cases/mutants/` that it must catch (`tests/mutants.test`):
a met1 gap cut below m1.2 (both decks), the only contact of a drain removed
(LVS), a relaxed-mode node left with one cut (the cut check); and
`tests/cases/rows/kittap.tcl` (a kit tap sharing our nwell) fails the well-bias
check.

## Abutment beside the kit (issue 41)

`make abutment` checks every row cell beside both side edges of every kit hs
cell (read where it lies) in both decks, in islands "our tap | kit | ours |
kit | our tap" over the same row mirrored below it sharing VGND, our cell
drawn and mirrored, built by KLayout (`scripts/abutment.rb`, Ruby for its
layout API). Each edge is reduced at every run, from the kit's GDS and our
current GDS, to its profile per rule group (the report's header names the
rules and reaches), and a cover puts every pair of kit and our classes side
by side; the reduction is proven on a sample and by a one-shape probe, a
marker wholly inside a kit cell is listed as the kit's, and latch-up counts
only where taps stand at most 2 x 14 um apart (ORFS tapcell -distance 14).
Faults in `tests/cases/abutment/`; about 3 minutes of CPU, under 2 on 2 cores.

## Simulation models

Every ngspice deck includes the MOSFET part of one section of the kit's
`combined/sky130.lib.spice` (`::icary::tools::models`), binned for the
deck's netlists: the kit's device subcircuits hold 40-56 `.model` bins each,
and every instance expands all of them (50 s to load the block's 1280
devices, 0.5 s for a flip-flop). The binned copy keeps, in each subcircuit,
only the bins whose W/L box holds a device of the deck, in the kit's order,
so the device gets the same card and the figures are the same to the last
digit (`tests/tools.test` compares a DC sweep byte for byte); a device the
deck did not declare finds no bin and fails loudly. The copy is derived text
of the kit, so it lives outside the project (`$TMPDIR/icary-cache-<user>`,
or `$ICARY_CACHE`), named by its content.

## Extraction: each capacitance once

Every simulation of a cell (characterisation, `make sim`, retention
transients, the closed loop, the banks' readout) reads the RC netlist that
`::icary::tools::extract` writes (`tcl/icary/pex.tcl`). Magic 8.3.629's
`extresist` adds each coupling capacitor to both of its nodes' substrate
capacitance and `ext2spice` keeps the coupling too, while a net that
`extresist` renames whole loses its couplings: the netlist the project used
before counted a signal net's capacitance up to 1.9x (`reports/pex.txt`,
column raw). Magic's documented R-C recipe (`extract do resistance`) does the same
on the installed Magic. The recipe chosen: one extraction writes a C-only
netlist (`ext2spice cthresh 0 rthresh 0`, no `extresist`) and the
`extresist` netlist; the RC netlist keeps the devices and resistor networks
of the second and its capacitors where they sit, each pair of nets' scaled
by one factor to the first netlist's capacitance between those nets; a
pair `extresist` dropped is spread over the two nets' sub-nodes in
proportion to the share `extresist` gave them.  (The first form of this
recipe spread every pair that way: the same totals with 3-5x the
capacitors, and flip-flop decks 3x slower.) A node is placed on
its net through the devices it connects and its resistor network, not its
name alone (a canary bank's substrate is VGND in one netlist and a canary's
VNB in the other); a layout with subcells (a bank) is flattened for these
two passes. Supply and well
nets (VPWR, VGND, VPB, VNB, KAPWR) have their resistance inside the cell
shorted, their capacitance kept, as the kit's Liberty does (`make kitcal`);
a header keeps the resistance of the nets it switches. Every extraction is
checked before it is used: each net's total and each pair's coupling
within the tolerance of `spec/signoff.tcl` (pex) of the C-only netlist's;
`make pexcheck` (in `make test`) writes `reports/pex.txt`, where Magic's
`extresist` netlist and a copy with one capacitor removed must fail.

## Tools

Magic 8.3, netgen 1.5, KLayout 0.30, ngspice 45, yosys, OpenROAD and OpenSTA,
OpenROAD-flow-scripts (sky130hs), Tcl 8.6 with tcltest, make — all already on
the machine; `scripts/setup.sh` checks them and records the versions in
`build/nodeinfo.txt`. No tcllib and no Python packages are used. Ruby is
used for KLayout's batch API only, where KLayout offers no Tcl
(`scripts/klayout_png.rb` pictures, `scripts/row.rb` row assembly,
`scripts/klayout_drc_batch.rb` DRC batches, `scripts/abutment.rb` the
abutment check's edge survey and rows).

Tool traps met on the way (beyond `docs/notes/toolchain-facts.md`):
a GDS that Magic reads and writes back without `gds maskhints yes` loses
every implant band it cannot attach to diffusion and grows nsdm again from
the diffusion, leaving 0.375 um gaps between cells that KLayout flags as
nsdm.1: rows of our cells beside kit cells, and of kit cells alone, fail
that way (issue 41), so rows are assembled by KLayout from the cells' own
GDS, as the flow's GDS merge does;
Magic 8.3.629's RC extraction gives capacitances 100x too large unless it
uses `extract do all` (`tests/tools.test` tools-3.1b); its `.mag` save drops
mask-hint values (we write GDS first and keep the hints beside it); netgen
misreads SPICE instance names like `XP1` (our schematics use `X<n>`); KLayout's
`sky130A_mr.drc` checks nothing without feol/beol.
