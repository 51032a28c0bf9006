# ICARY cells (release 1, and release 2's retention flip-flops)

All cells sit on the hs row template (3.33 um high, 0.48 um sites; see
[template.md](template.md)); every signal cell is supplied from **KAPWR**
(pfet sources and the wells), so it keeps working while the row's **VPWR** is
the virtual rail of a gated domain. VPWR only passes through them (the
headers drive it). Devices: `sky130_fd_pr__nfet_01v8` (0.74/0.15 per finger)
and `sky130_fd_pr__pfet_01v8_hvt` (1.12/0.15 per finger). Logic cells are
drawn at kit minimums (rule mode `min`), with as many contacts per strip as fit.

The numbers below are read from the committed reports; `make test`
regenerates and checks them.

| cell | function | width (sites) | what it is for |
|---|---|---|---|
| `tapkapwrvgnd_1` | well tap | 1 | nwell -> KAPWR, substrate -> VGND; the only tap allowed in a gated row |
| `bufkapwr_2/4/8` | X = A | 7 / 10 / 15 | always-on buffers for sleep and retention control nets |
| `iso0n_1` | X = A & SLEEP_B | 8 | isolation clamp to 0 (enable active low) |
| `iso1p_1` | X = A \| SLEEP | 8 | isolation clamp to 1 (enable active high) |
| `tiehi_1`, `tielo_1` | HI = 1, LO = 0 | 6 | constants valid in standby (no gate tied to a rail) |
| `hvthdr_4/8/16` | switch KAPWR -> VPWR, off when SLEEP = 1 | 6 / 10 / 17 | header power switches |
| `srdfxtp_1` | retention D flip-flop, rising edge | 49 | state kept on KAPWR while VPWR is off |
| `srdfrtp_1` | the same with asynchronous RESET_B | 61 | as above, reset ignored in retention |
| `srlfdfxtp_1` | leakage-feedback retention D flip-flop (LFBFF) | 55 | as srdfxtp, with a fast slave gate behind sleep and feedback devices |

## Header sizing

On-resistance at |Vds| = 50 mV from the RC-extracted netlist
(`reports/headers.txt`): 1.17 kOhm / 593 Ohm / 299 Ohm at tt_025C_1v80
(1.51 k / 762 / 384 at ss_100C_1v60), about 5.3 kOhm.um; off-current at 1.8 V
5.9 / 11.8 / 23.6 pA (tt), Ion/Ioff about 9e7. Intended load current per
header, for at most 5 % (90 mV at 1.8 V) drop at tt: **hvthdr_4 77 uA,
hvthdr_8 150 uA, hvthdr_16 300 uA** (at ss, with 1.6 V and the higher Ron,
the same currents drop 117 / 114 / 115 mV, 7 %). A block picks one header per
row column by its row's switching current; the demonstration block uses one
per row (`block/README.md`).

## Isolation without crowbar

With the enable asserted, the data input may float: the series device of the
enable-driven stack is off, so a mid-rail A draws only leakage. Measured
(`reports/sim.txt`, A swept 0..VDD as the floating input's stand-in): peak
KAPWR current 1.6 pA (tt) / 6.8 pA (ss) asserted, against 9.6-11.9 uA (tt)
with the enable released; X stays at its clamp value over the sweep.

## Against the kit

`reports/kit-compare.txt` puts area, delay at 0.1 ns / 10 fF, input
capacitance, internal energy and leakage beside hs `buf_N`, `conb_1`, hd
`lpflow_clkbufkapwr_N` and `lpflow_inputiso*`. In short: our buffers are
1.25-1.43x the area of hs `buf_N` and up to 1.22x slower on the falling
edge (hvt pull-ups and svt pull-downs, where hs uses svt/lvt), but leak
0.06-0.12x as much; the isolation cells are 2x the area of hd's
(the wider hs row devices and a pad region per input). Our cells are wider
than the kit's because every input has its own contact pad region outside
the diffusion and gates are not shared across the middle band
(`tcl/icary/logic.tcl`).

## Views

LEF `lef/sky130_icary_sc_hsr.lef` (Magic `lef write`, checked by OpenROAD and
against the GDS), Liberty `lib/sky130_icary_sc_hsr__<corner>.lib` at the five
corners a sky130 designer signs off at: tt_025C_1v80, tt_100C_1v80 (the two
ORFS's sky130hs platform ships), ss_100C_1v60, ss_n40C_1v60 and ff_n40C_1v95
(named as the kit's hd files; characterised by `tcl/icary/char.tcl` with
ngspice on the RC extractions; power-aware: pg_pin, always_on,
is_isolation_cell, switch_cell_type).  What the faster and colder corners
showed the characteriser:
- a delay can be negative (iso1p_1 at ff_n40C_1v95, 1.5 ns input slew,
  0.5 fF: -1.4 ps; the kit's hd ff_n40C_1v95 file has many): the sanity
  check now stops only a delay earlier than the input's own start (half
  its full ramp);
- a minimum pulse width can lie below the narrowest full-swing pulse
  (srdfxtp_1 mpw_low at ff_n40C_1v95): the narrowest passing width
  searched is given, an upper bound and safe;
- a flip-flop's initial state is forced by `.ic` (no uic) instead of a
  `.nodeset` hint, which let srlfdfxtp_1 start with Q = 1 at ff_n40C_1v95.

`make test` regenerates tt_025C_1v80 and ss_100C_1v60 whole; at the other
three it characterises six sample cells (a flip-flop, a buffer, a clamp
and the three headers) whose groups must appear in the committed file byte
for byte, reads every file with OpenSTA and yosys, and re-simulates every
arc off the table grid (within 10 %).  `make libcheck-all` compares all
five whole.  Verilog
models `cells/*/*.functional{,.pp}.v`, LVS schematics written apart from the layout
`cells/*/<cell>.spice`.

## Retention flip-flops (release 2)

**Names**, in the grammar of the lp library's retention cells (`srdlxtp`,
`srsdfxtp`): `sr` state retention (a SLEEP_B pin and a KAPWR supply that
keep the state), `df` D flip-flop, `x` no reset / `r` asynchronous reset
(active low, RESET_B), `t` true output Q, `p` positive (rising) clock edge,
`_1` drive; `lf` (srlfdfxtp) leakage feedback. Pins as the lp cells: CLK, D, (RESET_B), SLEEP_B, Q; KAPWR, VPWR,
VGND, VPB, VNB.

**Structure** (static CMOS NANDs from the logic generator; LVS schematics written apart from the layout
`cells/srdf?tp/*.spice`). On **KAPWR**: the slave's clock gate `ckn =
!(CLK & SLEEP_B)`, `cks = !ckn`; the slave's gating NANDs `sb = !(m & cks)`,
`rb = !(mb & cks)`; the storage loop `qs = !(sb & qbs)`, `qbs = !(rb & qs [&
rs])`; in srdfrtp the slave reset `rs = !(rst & SLEEP_B)`. On the virtual
**VPWR**: the master clock `ckm = !cks`, the master (gating NANDs and NAND
latch, transparent while CLK = 0), `rst = !RESET_B`, and the output `Q =
!qbs`. With SLEEP_B = 0, `ckn` = 1 and `cks` = 0 whatever CLK does, so `sb`
= `rb` = 1 and the two loop NANDs are a pair of inverters on KAPWR. Every
KAPWR gate with an input from the VPWR domain or a pin (m, mb, rst, CLK) has
a series nfet on SLEEP_B or cks, so a floating input draws leakage only.
The nwell is KAPWR (our taps), so KAPWR must stay at or above VPWR.

**Sequence** (the benches of `make sim` and `make retention` use it):

1. CLK low; SLEEP_B falls (save). Setup of SLEEP_B before VPWR starts to
   fall: one ckn/cks delay, well under 1 ns; the benches give 10 ns.
2. VPWR may ramp to 0, float, or stay; CLK, D, RESET_B may be 0, 1 or float.
   KAPWR may be lowered to the retention voltage below plus a margin and
   raised again, **slowly**: at most 36 mV/ms (50 ms from 1.8 V), the
   canary banks' rule below, which every transient bench now uses.  100 ns
   ramps flipped a state held at 80 mV on the way up at tt (supply coupling
   while the pair regenerates on ms time scales); 0.5 ms ramps (3.6 V/ms)
   held the state at tt and ss but lost, on the way up, a 1 of srdfrtp_1 at
   ff, -40 C that the DC sweep and a 1 ms hold kept (50 ms ramps keep it).
3. VPWR back; then, **10 ns after VPWR has settled** (the benches' figure),
   SLEEP_B rises **with CLK low** (restore): Q shows the saved state without
   a clock edge; the next rising CLK captures D. SLEEP_B rising while CLK is
   high would open the slave to a master that has just been powered up (the
   Verilog model makes Q x then).
4. srdfrtp: RESET_B = 0 clears master and slave while SLEEP_B = 1. While
   SLEEP_B = 0 the slave ignores RESET_B (its reset is gated by SLEEP_B on
   KAPWR): a reset pulse in retention leaves the saved state (tested in `make
   sim`); a RESET_B still low when SLEEP_B rises clears the flip-flop then.

The Liberty files carry the retention attributes (`retention_cell`,
`retention_pin (save_restore, "1")` on SLEEP_B, KAPWR `backup_power`); they
have no attribute for the ramp and restore timing, which lives here.

**Retention voltage** (`make retention`, `reports/retention.txt`, method in
`tcl/icary/retention.tcl`, settings in `char/retention.tcl`). On the Magic
extraction with its wiring R shorted and its C dropped (a DC question),
SLEEP_B = 0 and VPWR = 0 V, ngspice's DC transfer curve steps KAPWR down
from 1.8 V by 5 mV, each point's Newton iteration started from the point
before (continuation), at gmin = abstol = 1e-18.  It starts from the stored
state clamped at 1.8 V and then released (ngspice's first prediction has no
history: without those points srlfdfxtp_1 at ss 100 C landed on the loop's
unstable middle solution).  A state is held while the pair (qs, qbs) keeps
its polarity 25 % of KAPWR apart.  Every combination of CLK, D (and
RESET_B) at 0 V and at 1.8 V is swept at tt 25 C, the two extremes
elsewhere; the report names the worst and the spread.

- **Converged.** The worst combination is swept again at gmin = abstol =
  1e-21, reltol 1e-4 and five continuation points a step; the figure must
  not move, or the run fails.  gmin was 1e-15 before: at ss 25 C that moved
  figures by 10-20 mV (srdfxtp_1 hold-1 130 -> 110 mV); 1e-18 -> 1e-21
  moves none.  A deck at gmin 1e-12 is rejected by this check
  (tests/retention.test ret-8.1).
- **A second method.** `tcl/icary/dcop.tcl`, written apart: an operating
  point at each level, its Newton iteration started from the stored state
  (no continuation), 50 mV then 5 mV levels, on its own reduction of the
  extraction.  It equals every figure of the report (88 of 88, table
  points included); `make test` requires 5 mV (tests/dcop.test).
- **One retention voltage a cell, the higher of the two figures.** Below it
  the loop has one state; the lower figure is where the sweep of that
  default state ends and is reported as such (marked d), never as a
  retention voltage.  At ss 25 C srdfrtp_1 keeps only its 1 below 155 mV:
  "holds a 1 down to 100 mV" is the state its loop falls into.
- **Transient confirmation.** At the figure + 5 mV and - 10 mV the deck
  starts in retention at that level from the DC solution (its operating
  point is the DC sweep's pair, within 0.1 mV in every report; 2 mV
  allowed), ramps KAPWR back in 50 ms, brings VPWR back, raises SLEEP_B and
  reads Q; from the ramp's end to the read the solver's steps are held to
  1 ns by breakpoints.  Above, every state comes back; below, it is lost or
  read back as the loop's default state there (the DC solution there holds
  no other state), which the report says.  A Q that differs from a fully
  restored pair is an error.  Why not a hold from a ramp down: next to a
  failure the pair relaxes along a nearly flat direction and where a hold
  ends depends on the solver's steps (srdfxtp_1, ss 25 C, a 0 at 115 mV:
  19.6 / 76.3 mV after 10 s and after 1000 s with steps of up to 10 ms,
  16.4 / 86.0 mV with 1 ms, the DC solution 17.2 / 83.1 mV).  That bench is
  kept, with the same equilibrium check: a hold of 1 ms at 0 V, which
  "keeps" the state, is rejected by it (ret-8.2).
- **No figure is raised any more.** The former raises (srdfrtp_1 tt hold-0
  80 -> 85, srlfdfxtp_1 tt hold-0 80 -> 90, srdfrtp_1 ss 25 C hold-1 105 ->
  170 and 40 table figures) came from the transient, not the cells: a 1 ms
  hold after 50 ms ramps left the pair far from its equilibrium, and the
  restore then resolved it either way.  Started from the DC solution, with
  breakpoints at the restore edges, every state one step above its figure
  comes back.

**Figures** (`reports/retention.txt`, mV; the cell's retention voltage,
then hold-1 / hold-0, d the default state's sweep end): tt 25 C: srdfxtp
75 (75 / 75), srdfrtp 80 (80 / 80), srlfdfxtp 75 (70d / 75); ss 25 C: 110
(110 / 110), 155 (100d / 155), 155 (155 / 10d); ss 100 C: 160 (160 / 160),
205 (165d / 205), 245 (245 / 5d).  KAPWR current in retention at 1.8 V:
7.5 / 8.7 / 6.4 pA (tt), 45 / 61 / 47 pA (ss, 100 C); at the retention
voltage + 50 mV it is 170-390x lower at tt and ss, 25 C, but only 1-2x
lower at ss, 100 C, where junction leakage (nearly independent of the
supply) dominates.

**Balance.** srdfxtp's loop is two equal NAND2s, so it fails in both
states together; its sizing-study start (the reference's MSFF starting
point: the qs NAND at logic size, the qbs NAND minimum) is far apart.
srdfrtp's qbs NAND is a NAND3 (the reset), whose series pull-down is weaker:
at minimum size it holds a 0 far lower than a 1; its three nfets at 0.49 um
balance it. The table's sizing study shows both starting points beside the
library cells.

**Leakage-feedback flip-flop** (`srlfdfxtp_1`, after the first
reference's section B). The clock gate, the slave gating and the master are
srdfxtp's. The slave loop is a holding NAND `qs = !(sb & qbs)` on KAPWR in
the default flavours (pfet_01v8_hvt, nfet_01v8: the holding devices) and a
fast NAND `qbs = !(rb & qs)` in pfet_01v8 / nfet_01v8_lvt on its own rails:
`vp` joins KAPWR through a feedback pfet_01v8_hvt gated by qs and a sleep
pfet_01v8_hvt gated by rb; `vn` joins VGND through a feedback nfet_01v8
gated by qs. The feedback devices keep the one rail the stored qbs needs
(qbs = 1: qs = 0 turns the feedback pfet on; qbs = 0: qs = 1 the feedback
nfet); the sleep pfet is on only while the slave writes a 1 (rb = 0, CLK and
SLEEP_B high). In sleep, and whenever the slave is closed, the fast gate's
off path leaks through an off feedback or sleep device in series. Q (on the
virtual VPWR, which the row header cuts) is fast too. The master stays in
the default flavours: drawn fast (tried) its pfet_01v8 (about 100 pA/um
off) made the cell leak 2.4 nW awake at tt, against 0.37 nW for the kit's
hs dfxtp_1; now 0.29 nW. The generator draws the flavours per segment
(`fn`, `fp`) and keeps the implant rules' distances between them (lvtn.9,
lvtn.3a, hvtp.4 with the implants' enclosures) and from the cell edges.
Balanced with the feedback and sleep pfets and the fast pullups at 0.74 um
(sizing study in the report: all-minimum 45 / 85 mV). It is slower than
srdfxtp on CLK->Q rise (645 against 551 ps at tt, 0.1 ns / 10 fF:
`reports/kit-compare.txt`, `make kitcompare`, on the RC netlists of issue 42's
extraction): a 1 is written through the sleep pfet and the fast pullup in
series.

**Not yet:** against the kit the flops lose on area (about 2.9x hs dfxtp_1 /
2.6x dfrtp_1, srlfdfxtp 3.2x: every gate is its own diffusion segment with
pads outside it) and on CLK->Q (hvt pull-ups, NAND master-slave);
`reports/kit-compare.txt` has the figures. At ss the LFBFF's loop is
skewed (155 / 10d mV at ss, 25 C): balanced at tt only.

**Why the retention leakage misses hd dfxtp_1 (x1.9).** It is almost all
gate-induced drain leakage (GIDL) of pfet_01v8_hvt devices that are off with
the gate at KAPWR and the drain at 0 V. Measured with ngspice `op` and
`show m : id igidl` on the LVS schematic of srdfxtp_1 at tt 25 C, KAPWR
1.8 V, SLEEP_B = CLK = D = VPWR = 0 V, gmin 1e-15:
- **Holding a 1:** the KAPWR current is 6.5 pA, of which 6.0 pA is GIDL. The
  two loop pfets on qbs = 0 (gates rb and qs at 1.8 V) give 2.25 pA each, and
  the cks inverter's pfet (gate ckn at 1.8 V) gives 1.47 pA.
- **Holding a 0:** the current is 9.4 pA, of which 7.4 pA is GIDL. The two
  loop pfets on qs give 2.25 pA each and the cks pfet gives 1.47 pA. The Q
  driver's pfet adds 1.47 pA: it sits on the virtual VPWR but in the
  KAPWR-tied nwell, with its gate at qbs = 1.8 V.

This term hardly depends on W: a minimum 0.42 um finger gives 2.25 pA
(docs/notes/kit-anchors.md measures the same). A NAND loop therefore pays
two pfets on the node that holds the 0. Drawing the two loop pfets in
pfet_01v8 instead raises the current to 27 pA (subthreshold), so hvt stays.
The way down is a topology with one pfet drain on each stored node
(clocked-inverter slave) and no KAPWR-nwell pfet gated by the loop. That is
future generator work, not a sizing change.

## Transmission-gate retention flip-flop (issue 30; not yet a library cell)

`::icary::cells::tgff` (`cells/srdfxtp/layout.tcl`, schematic
`cells/srdfxtp/tgff.spice`) is the replacement core for srdfxtp_1, drawn by
the dense column generator `tcl/icary/dense.tcl`: one diffusion per run,
gates contacted in the band between the n and p diffusions, one-sided
columns for the transmission gates' devices, the strips' widths found by
placing every element at the least x the rules allow (`tests/dense.test`).
Its circuit: the clock gate as srdfxtp's (`ckn = !(CLK & SLEEP_B)`, `cks =
!ckn` on KAPWR); the master an inverter `d1 = !D` (D reaches gates only), a
transmission gate from d1 to m (open while CLK = 0), `mb = !m` with a weak
keeper whose pull-down runs through an nfet on cks, and `mbb = !mb`; the
slave a transmission gate from mbb to qbs (open while CLK = 1 and SLEEP_B =
1), `qs = !qbs` and a keeper whose pull-down runs through an nfet on ckn (on
in retention), on KAPWR; `Q = !qbs` on VPWR with a pfet_01v8 pull-up. 26
devices against srdfxtp_1's 44; one pfet on each stored node besides the
slave gate's.

**Size: 21 sites, 10.08 x 3.33 um = 33.6 um2** (srdfxtp_1: 78.3 um2; hs
dfxtp_1 27.2, so 1.24x; the issue's target 40.8). `make dense` (in `make
test`) draws it and checks it between two of our taps, normal and flipped:
no error in the Magic or the KLayout deck, LVS matches its schematic.

**A first layout without the input inverter** (18 sites, 28.8 um2; D on the
master's transmission gate) was tried on a working tree where it stood in
srdfxtp_1's place (not committed; the figures are not from a committed
run). The library's characteriser (`make lib`, tt_025C_1v80, 0.1 ns / 10
fF, read by `make kitcompare`) gave CLK->Q 349.8 / 308.6 ps (hd dfxtp_1
367.7 / 340.7), D capacitance 9.25 fF (5.5x hd's), KAPWR leakage in
retention 10.5 pW (worst state; hd dfxtp_1 8.44), awake leakage 276 pW (the
pfet_01v8 Q driver, off). gcd routed with it in 4.5 min with no violation
and passed every domain check, its standby figures by both methods
(`tcl/icary/standby.tcl` pulls each flip-flop's master node m towards its D
while the storage pairs' holds ramp off, and releases the holds smoothly
with flat points before the rail moves, which this circuit needed). The
retention sweep's converge check then found a fault: the transmission
gate's pfet put a p+ diffusion on D into the KAPWR nwell, and with D held
high in retention and KAPWR lowered the junction conducted (canary c0s1 at
ss_025C, CLK = D = 1.8 V, VPWR off: -5e-7 A into KAPWR at 1.15 V, the stored
0 lost at 1.03 V). The input inverter removes it: in a stand-alone ngspice
DC sweep of the extraction (ss, 25 C, VPWR 0 V, SLEEP_B 0 V, CLK = D = 1.6
V) KAPWR from 1.6 V down to 0.2 V draws current only out of KAPWR and the
stored 0 holds; in a stand-alone bench of the extraction (tt, 25 C, 0.1 ns
ramps, 10 fF) CLK->Q reads 346 / 316 ps. Neither figure is from the
library's characteriser yet.

**What keeps it out of the library yet:**
- the canaries: the ladder's knobs (the slave inverter's / the keeper's
  nfet width, nfet_01v8_lvt) give steps 5 mV apart at tt, inputs 0 V (the
  inverter's nfet 0.55 -> 0.74 um moves hold-1 90 -> 115 mV, lvt there
  195-210 mV; the keeper's alike for hold-0), the slow corners not yet
  measured; a keeper pfet wider than 0.42 um left the tt retention sweep
  unconverged; the skewed inverter lies within 2 um of the right edge,
  so the canaries' edges are no longer the core's (tests/abut.test);
- the tap pitch of `make domain` (tests/tapfit.test) and the canary banks
  follow the flip-flop's width (8.64 um canaries put the bank's pins on
  its short sides, and a domain with two banks routed met3 within met3.2
  of them);
- its retention leakage (10.5 pW in the first layout) misses hd dfxtp_1's
  8.44 pW: junction and gate-induced leakage of pfets in the KAPWR nwell
  whose drains sit at 0 V in retention (the cks inverter's, the keeper's,
  the Q driver's);
- srdfrtp (reset) and srlfdfxtp (LFBFF) are still NAND latches.

## Canary flip-flops (release 2)

A canary is the retention flip-flop `srdfxtp_1` drawn by the same generator
with one storage-loop NAND's nfets widened (its P/N ratio lowered), so that
it loses one state at a higher KAPWR than the core cell; a standby controller
lowers KAPWR until a canary fails and backs off.

- **Names.** `srdfxtpc1sK_1` loses a stored 1 early (the qs NAND's nfets,
  `wn1`, pull qs down harder), `srdfxtpc0sK_1` a stored 0 (the qbs NAND's,
  `wn2`); K = 1..4 is the step, 1 nearest the core cell, 4 failing first.
  Each is one line of `cells/cells.tcl` (`canary 1 step 2 wn1 0.50`): the
  parameters `canary`/`step` name the cell's place in the ladder and draw
  nothing; the widths do the skewing.  Same function, pins, Verilog model
  (a wrapper module per cell), Liberty characterisation and every check of
  a library cell; each LVS schematic differs from `srdfxtp_1`'s in those
  two nfets only.
- **Widths: 0.46, 0.50, 0.54, 0.70 um** (core 0.42) for both polarities.
  The failure voltage moves with the log of the ratio and flattens at the
  slow corners: measured on variants, wn 0.42 -> 0.93 moves hold-1
  75 -> 130 mV at tt, 130 -> 190 mV at ss 25 C (flat from 0.56 on) and
  160 -> 210 mV at ss 100 C.  The pfet widths are no knob: the
  pfet_01v8_hvt models are binned by width, and widening the qbs NAND's
  pfets moved hold-1 +15, +10, 0, -5 mV at tt for 0.56 .. 1.12 um.
- **Spacing.** Aim 10 mV a step at tt (one step of a controller that scales
  in 10 mV steps), minimum 5 mV at every corner (the DC sweep's step):
  four steps and the gap to the core share only 50-60 mV at ss, so wider
  steps do not fit under wn 0.93 (the nmos band), and closer ones could
  not be told apart.  Measured (reports/retention.txt, canary ladder),
  steps 1..4 in mV, core in brackets:

  | state | tt 25 C | ss 25 C | ss 100 C |
  |---|---|---|---|
  | hold-1 | (75) 85 95 100 120 | (110) 130 150 165 185 | (160) 175 185 195 210 |
  | hold-0 | (75) 85 95 100 120 | (110) 130 150 165 185 | (160) 175 185 195 210 |

  The tt gaps are 10/10/5/20 mV: the aim is missed between steps 2-3.
  Under local mismatch a single canary cannot be trusted at all (next
  section): adjacent steps are out of order in 35-49 % of sample pairs.
- **Checks.** `make test` runs the order check (`::icary::ret::ladder`) on
  the extracted cells at tt 25 C, ss 25 C and ss 100 C, and a damaged copy
  (`tests/cases/mutants-ret/canary_flipped.tcl`: step 2 of the hold-1
  ladder with the other NAND widened) that the order check must catch: it
  holds a 1 down to 40 mV, below step 1 and the core.
- **Abutment.** A canary's 2 um at each edge (every layer) and its width are
  its core cell's (tests/abut.test checks it), so in the abutment rows the
  canaries stand in a ring (each left of the next, each pair after a tap)
  instead of in every pair.

## Every corner and temperature (release 3; `make corners`, reports/retention-corners.txt)

Every retention flip-flop and canary at tt, ss, ff, sf and fs, each at 25
and 125 C (110 runs, 22 min of CPU, 3.5 min on 7 cores), by the method
above (the two extreme input combinations except at tt 25 C); every figure
converged, none raised, every transient above its figure kept.

- **-40 C is not measured.** There the DC continuation does not converge:
  srdfxtp_1 at sf -40 C reads 355 mV at gmin 1e-18 and 375 mV at 1e-21; at
  tt -40 C ngspice restarts on 15 of the sweep's points at gmin 1e-18 and on
  23-25 at 1e-21 and 1e-24 (with or without gshunt), after which the sweep
  reads 1.34 V; a looser reltol (1e-2) converges and reads 125 mV, a figure
  that moves with reltol.  The off currents are 1e-19 A and below there.
  The former table's -40 C figures (245-470 mV, gmin 1e-15) were set by
  gmin and are withdrawn.  This is open.
- **Skewed and hot corners raise the retention voltage up to fivefold.**
  srdfxtp_1: 75 mV at tt 25 C, 125 at tt 125 C, 110 / 180 at ss 25 / 125 C,
  80 / 170 at ff, 300 / 225 at sf, 295 / 385 at fs; the worst point of every
  cell is fs 125 C: 385-400 mV.  The loop pairs pfet_01v8_hvt pull-ups with
  nfet_01v8 pull-downs, whose subthreshold currents part with the process
  skew, so at sf and fs the loop is skewed far enough that one state's
  figure is well below the other (marked d: the default state's sweep end,
  not a retention voltage).
- **The canary ladder keeps its order at tt and ss, 25 C and 125 C**
  (8 of 20 ladder checks); it breaks at every ff, sf and fs point (12
  checks, all listed).  There the failure is set by the core loop's own
  skew, which the canaries share; widening one NAND's nfets moves a
  canary's figure by 0-15 mV, less than the skew moves all of them.  A
  controller can trust the ladder's order only near tt/ss; elsewhere it
  needs a fixed floor from this table.
- `make test` runs the points tt_025C and ss_025C and `table ci` of
  `char/retention.tcl` for every cell and compares them, figures and order
  verdicts, with the committed table (tests/corners.test).

## Mismatch (release 3; `make mismatch`, reports/mismatch.txt)

Method in `tcl/icary/mismatch.tcl`: the kit's `<corner>_mm` model sections
(MC_MM_SWITCH=1: per-device AGAUSS offsets of threshold, oxide and
subthreshold slope, scaled by 1/sqrt(W L)), ten copies of the extracted
cell a deck (each copy its own sample, each clamped to its stored state at
1.8 V and released), the nominal DC sweep (DC continuation, inputs 0 V,
gmin = abstol = 1e-18, 5 mV steps from 1.8 V to 0 V), once holding 1 and
once holding 0 with the same seed, so that copy i is the same sample in
both (checked: a copy that keeps its 1 to the bottom is among the first to
lose its 0).  200 samples a cell and state at tt 25 C and ss 100 C, 440
decks, 2.6 h of CPU (33 min on 5 cores; the pseudo-transient sweep took
6.5 h).  Figures (mV, mean / sd; DRV = a sample's higher figure, its
retention voltage; the lower one is its default state's sweep end):

| cell | tt 25 C hold-1 | hold-0 | DRV | max | ss 100 C DRV | max |
|---|---|---|---|---|---|---|
| srdfxtp_1 | 86 / 50 | 78 / 56 | 124 / 33 | 250 | 184 / 19 | 260 |
| srdfrtp_1 | 89 / 43 | 75 / 54 | 121 / 27 | 210 | 207 / 21 | 260 |
| srlfdfxtp_1 | 71 / 60 | 86 / 46 | 124 / 29 | 235 | 251 / 38 | 370 |

The converged method moved the full run little: DRV means by -2 to +2 mV
(srdfxtp_1 tt 122.0 -> 123.8, sd 28.7 -> 33.2 mV), the per-state means by
up to 10 mV (the old sweep stopped at 20 mV, this one at 5 mV), and the
block figures of srdfxtp_1 at tt by +16 to +29 mV (the wider sd).

- **Mismatch dominates the retention voltage at tt.** The nominal figure
  (75 mV) is a sample near the middle of each state's distribution; under
  mismatch each loop is skewed, keeps the favoured state down to the
  bottom of the sweep (its default state) and loses the other one higher,
  so the DRV is 124 mV on average, 65-250 mV over 200 samples.  At ss
  100 C, where leakage dominates, the spread is smaller (sd 19 mV) and the
  mean (184 mV) close to the nominal 160 mV.
- **Order notches.** Adjacent canary steps (and step 1 against the core)
  are out of order in 33-49 % of (lower, upper) sample pairs at tt and
  33-43 % at ss 100 C: the steps' means are 4-27 mV apart and each state's
  sd is 26-56 mV.  Keeping the notch rate under 1 % needs the means about
  2.33 x sqrt(sd^2 + sd^2) apart: 135-174 mV at tt, 88-101 mV at ss 100 C
  per step.  The current ladder does not meet it by a factor of 6-30, and
  no P/N ratio in the n band could: the whole ladder spans 45 mV.  A
  controller therefore cannot read a single canary as a calibrated step;
  what a canary bank can still give is a statistical early warning (many
  canaries, a count), and the margin must come from the block figure
  below.
- **A block of N flip-flops** (every state kept with probability 0.999;
  normal fit of the DRV, independent flip-flops, the tail beyond ~2.5 sd
  extrapolated): srdfxtp_1 needs 227 / 282 / 323 mV at tt 25 C for N = 1 /
  1000 / 10^6, 242 / 273 / 296 mV at ss 100 C; srlfdfxtp_1 at ss 100 C
  369 / 432 / 479 mV.  Against 75 mV nominal: the mismatch margin is the
  larger part of a safe standby supply.
- **Pictures.** `make mismatch-png` writes `build/mismatch/mismatch-hold1.png`
  and `-hold0.png` (per corner, the histogram of the core and of each step,
  one colour per step) with gnuplot, which `scripts/install-gnuplot.sh`
  installs from Debian's gnuplot-nox when it is missing.
- **In make test:** one seeded chunk (10 samples) of the core and both
  step-1 canaries at tt; its report must equal the committed
  `reports/mismatch-ci.txt` (same seed, same numbers), notch rates included.
- **Not confirmed by transient.** These are DC-sweep figures; the nominal
  method's transient confirmation (from the DC solution, which keeps every
  nominal state one step above its figure) is not run per sample.

## Closed-loop standby scaling (`make loop`, reports/closed-loop.txt)

A testbench (not a regulator circuit) plays the standby controller on the
extracted cells: KAPWR goes down from 1.8 V in 10 mV steps, each held 10 s
(the controller's dwell); the controller stops at the first level at
which a watched canary has lost its state, backs off one step and holds
100 s.  The core flip-flop follows the same KAPWR waveform in both states
and must still hold them at the end; the retention transient (store, KAPWR
to the settled level for 10 s, back, restore, read Q) confirms it.  Each
cell runs in its own deck on the same waveform (they share only the forced
KAPWR, so this is exact).

- Policy `first` watches every canary (the first to fail, always step 4,
  stops it); `step1` watches the two step-1 canaries; `bottom` is the
  damaged controller that ignores them and settles at 60 mV: the core loses
  its state at every corner, so the check can fail.
- The open-loop reference is the best fixed KAPWR that keeps state at the
  worst corner simulated: the highest core retention voltage over tt 25 C,
  ss 25 C and ss 100 C (160 mV, ss 100 C).
- Standby power of the core flip-flop (mean of its two states), measured
  (`reports/closed-loop.txt`, `make loop`, on the RC netlists of issue 42's
  extraction):

  | corner | policy | settles at (core) | P at 1.8 V | P settled | P open loop | x 1.8 V | x open loop |
  |---|---|---|---|---|---|---|---|
  | tt 25 C | first | 120 (75) mV | 13.5 pW | 0.0043 pW | 0.0060 pW | 3151 | 1.40 |
  | tt 25 C | step1 | 90 mV | | 0.0030 pW | | 4456 | 1.97 |
  | ss 25 C | first | 190 (110) mV | 13.2 pW | 0.0035 pW | 0.0029 pW | 3730 | 0.83 |
  | ss 25 C | step1 | 130 mV | | 0.0024 pW | | 5598 | 1.25 |
  | ss 100 C | first | 210 (160) mV | 80.5 pW | 7.30 pW | 5.45 pW | 11 | 0.75 |
  | ss 100 C | step1 | 180 mV | | 6.19 pW | | 13 | 0.88 |

  Against open loop, the closed loop gains at the fast corner only (tt:
  1.40x watching every canary, 1.97x watching step 1; at ss 25 C 1.25x
  watching step 1, 0.83x watching every canary); at the worst corner
  it pays for its margin (0.75-0.88x), as the first reference's argument
  expects (its > 2x over open loop at 0.13 um is context, not a pass mark).
  At ss 100 C junction leakage, which hardly depends on KAPWR, keeps the
  saving against 1.8 V at 11-13x.

## Nine-step canary banks (release 3; `make bank`, `make bank-check`, reports/banks.txt)

`sky130_icary_sc_hsr__canarybank1` (loses a stored 1 step by step) and
`canarybank0` (a stored 0) are blocks of the library generated from their
description, `bank/banks.tcl`:

- **Cells.** Nine canaries of srdfxtp_1 in order of weakness: the four library
  steps (wn 0.46, 0.50, 0.54, 0.70 um) and, between and above them, five
  bank-only cells drawn by the same generator (wn 0.48 um; wn 0.55 um with
  the other loop NAND's pfets at 0.50 um; then nfet_01v8_lvt at 0.42, 0.50
  and 0.60 um, because the width alone flattens out at the slow corners).
  Step 5 was wn 0.60 um: once the DC sweep was converged in gmin it lost
  its state at ss 25 C at 185 mV, as step 6 does (every width from 0.555
  to 0.70 um does there: a model bin edge; 0.55 alone ties step 4 at tt
  and ss 100 C); the pfet change separates it at every corner.  Each bank-only cell has an LVS schematic (written apart from the layout) and
  its own LVS.
- **Row.** One hs row: our tap, step 1, tap, ... step 9, tap (216.48 um): every
  diffusion within 11.8 um of a tap.  Rails and the KAPWR met2 track abut
  through.  OpenROAD places the row and routes CLK, D, SLEEP_B and Q1..Q9
  on met1-met4 (`bank/route.tcl`, 0 violations) and writes the abstract LEF
  (`lef/<bank>.lef`, committed, checked against regeneration).  ORFS's
  `def2stream.py` merges the GDS in KLayout with the block's corrected
  technology file.  The GDS is clean in both DRC decks, and LVS matches the
  netlist written from the description.
- **Readout.** The bank sits in the gated domain it watches (VPWR virtual).
  For each KAPWR level the controller:
  1. writes the test value at 1.8 V (D, a CLK pulse, D back to 0);
  2. takes SLEEP_B low, VPWR off, ramps KAPWR to the level in 50 ms, holds
     it, ramps it back in 50 ms;
  3. turns VPWR on (100 ns edge), takes SLEEP_B high with CLK low and reads
     Q1..Q9.

  A canary that lost the value reads the other one.  The count of lost
  values is a thermometer code; Q9 flips first.  The Verilog model
  (`bank/sky130_icary_sc_hsr__canarybank.functional.v`) is logical only.
  What the simulations taught (standalone canaries and the banks):
  - **KAPWR slew.** A pair that sits just above its fold is moved by the
    ramp: at tt, c1b7 (DC 190 mV) lost its 1 at 190 mV with 0.5 ms ramps
    and kept it with 5 ms and 50 ms ramps; at ss 25 C, where every node is
    about ten times slower, c1s1 (DC 145 mV) lost its 1 at 150 mV with
    5 ms ramps and kept it with 50 ms ramps.  A controller ramps KAPWR at
    36 mV/ms or slower (50 ms for 1.8 V).
  - **Write every time.** Stepping down without a new write, a canary that
    lost the value at one level loses the other value too once KAPWR falls
    below the core cell's own retention voltage, and reads "held" again.
  - **Solver steps before a fast edge.** After a hold of seconds ngspice's
    step is ~0.1 ms; at the next fast VPWR edge it collapses to ~1 ns, and
    gear then put pairs on the wrong side: c1b9 alone (tt), a clean lost 0
    at 90 mV, came back as 1 after a 10 ns VPWR edge.  Started from the same
    node voltages (every node set by .ic), with any step limit from 10 ps
    to 5 ns, the edge does nothing -- the restore is sound and the flip was
    the solver's.  The readout deck therefore walks the step down with
    breakpoints a decade apart before each restore edge and before each
    ramp back (`::icary::bank::_ladder`).  The ramps' own PWL points bound
    the step inside them: with 20 points a 50 ms ramp back was
    mis-integrated at ss 25 C (c1s2 in the bank lost its 1 at 170 mV, DC
    160 mV, under every step limit and VPWR edge tried); with 200 and 2000
    points it keeps it, so the deck uses 200.
- **Order.** The DC retention sweep of every step (every input at 0 V, the
  bank's condition) must rise by at least 5 mV a step above the core cell
  at tt 25 C, ss 25 C and ss 100 C.  It does for both banks; at tt the
  steps read 85/90/95/100/105/120/190/195/200 mV against the core's 75 mV,
  at ss 25 C 130/140/150/165/170/185/220/235/245 against 110 mV.
  The gap between 120 and 190 mV is the width/flavour jump.
- **Spacing, and what it is for.** The spacing aimed for is the ladder's:
  10 mV at tt (one step of a controller that moves KAPWR in 10 mV steps, so
  each level it visits near the core cell changes the code by about one),
  at least 5 mV everywhere (the DC sweep's resolution: closer steps could
  not be told apart).  Steps 1-6 give 5-10 mV at tt and 5-20 mV at ss: that
  is where a controller stops, 10-45 mV above the core cell.  Steps 7-9
  (nfet_01v8_lvt) sit 70 mV higher at tt and 10-30 mV higher at ss: the
  width alone saturates at the nmos band (wn 0.93 um), and the lvt flavour
  is the next knob the generator has.  They warn early and read the corner
  (at ss 25 C they fail 35 mV above step 6, at tt 70 mV) rather than guard
  the core.  Whether mismatch reorders 5 mV steps is the mismatch issue's
  question (Monte-Carlo); until it is answered a controller backs off one
  step.
- **Transient.** The readout above runs on the bank's RC extraction, with
  KAPWR down in 10 mV levels held 10 s each (the closed loop's dwell), one
  transient per bank and corner (1 to 7 min on one core).
  - `make bank-readout` runs it at tt, ss 25 C and ss 100 C into the
    committed `reports/banks-readout.txt`: the code counts 0 -> 9 with no
    bubble in both banks down to the core's retention voltage, and each
    step reads lost at or at most 20 mV below its DC figure.
  - `make test` does not run it (six runs, over the CI budget): it checks
    the committed file, and that its order lines (the DC figures it was
    judged against) are this build's.
