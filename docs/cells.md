# ICARY release 1 cells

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
against the GDS), Liberty `lib/sky130_icary_sc_hsr__{tt_025C_1v80,ss_100C_1v60}.lib`
(characterised by `tcl/icary/char.tcl` with ngspice on the RC extractions;
power-aware: pg_pin, always_on, is_isolation_cell, switch_cell_type), Verilog
models `cells/*/*.functional{,.pp}.v`, hand-written LVS schematics
`cells/*/<cell>.spice`.
