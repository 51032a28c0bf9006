# spec/inventory.tcl -- everything the brief and the issues ask the library
# to have (Tcl data, no code), built or not.  Whether an item is built is
# computed by `make unmet` (tcl/icary/unmet.tcl, one probe per kind) from the
# repository and the build; an item not built is a row of reports/unmet.txt.
#
# inventory  id -> {what <text> kind <probe> ... source <brief | issue N>}
# kinds and their fields:
#   cell   name <cell>: built when the cell is in cells/cells.tcl and its GDS,
#          DRC (Magic drc(full) and KLayout sky130A_mr.drc, between taps),
#          LVS, extracted simulation (every sim corner of spec/signoff.tcl;
#          a tap, with no devices or logic: the well-bias check instead),
#          abutment row (in it, both decks clean), routed block (a block
#          report below lists it), LEF macro, Liberty cell at every corner,
#          Verilog model with and without power pins and hand SPICE
#          schematic all exist and pass.  The row names what is missing.
#   cells  pattern <glob of cell names> count <n>: at least n cells of
#          cells/cells.tcl match, each built as `cell` (a cell not named yet)
#   bank   name <bank>: DRC both decks, LVS, order check at every retention
#          corner, LEF, routed block
#   file   path <file>: exists (and is not empty)
#   glob   pattern <glob> count <n>: at least n files match
#   grep   path <file> match <regexp>: the file exists and matches
#   make   target <name>: a make target of that name exists (make -n works)
#   fault  match <regexp>: a line of reports/mutants.txt whose damage
#          matches, with "yes" in its caught column
#   libpin cell <cell> pin <pin> group <group>: the Liberty at every corner
#          has that group in that pin of that cell
#   libattr cell <cell> group <group> attr <attr>: every such group of the
#          cell in the Liberty at every corner has that attribute
# blocks     the reports of routed blocks (cell and bank probes)

set blocks {reports/block.txt reports/domain-addcmp32.txt reports/domain-gcd.txt reports/domain-retacc.txt}

set inventory {
  cell.tapkapwrvgnd_1 {what "well tap, nwell to KAPWR"                kind cell name sky130_icary_sc_hsr__tapkapwrvgnd_1 source "brief (tap); mission"}
  cell.hvthdr_4   {what "hvt header switch, 4 fingers"                kind cell name sky130_icary_sc_hsr__hvthdr_4   source "brief (headers at three widths)"}
  cell.hvthdr_8   {what "hvt header switch, 8 fingers"                kind cell name sky130_icary_sc_hsr__hvthdr_8   source "brief (headers at three widths)"}
  cell.hvthdr_16  {what "hvt header switch, 16 fingers"               kind cell name sky130_icary_sc_hsr__hvthdr_16  source "brief (headers at three widths)"}
  cell.hvthdr_4th {what "a fourth header width"                       kind cells pattern sky130_icary_sc_hsr__hvthdr_* count 4 source "issue 31; issue 18"}
  cell.bufkapwr_2 {what "always-on buffer x2"                         kind cell name sky130_icary_sc_hsr__bufkapwr_2 source "brief"}
  cell.bufkapwr_4 {what "always-on buffer x4"                         kind cell name sky130_icary_sc_hsr__bufkapwr_4 source "brief"}
  cell.bufkapwr_8 {what "always-on buffer x8"                         kind cell name sky130_icary_sc_hsr__bufkapwr_8 source "brief"}
  cell.invkapwr   {what "always-on inverter"                          kind cells pattern sky130_icary_sc_hsr__invkapwr_* count 1 source "issue 32; issue 18"}
  cell.clkbufkapwr {what "always-on clock buffer"                     kind cells pattern sky130_icary_sc_hsr__clkbufkapwr_* count 1 source "issue 32; issue 18"}
  cell.iso0n_1    {what "isolation clamp to 0, x1"                    kind cell name sky130_icary_sc_hsr__iso0n_1    source "brief"}
  cell.iso1p_1    {what "isolation clamp to 1, x1"                    kind cell name sky130_icary_sc_hsr__iso1p_1    source "brief"}
  cell.iso0n_2    {what "isolation clamp to 0, x2"                    kind cell name sky130_icary_sc_hsr__iso0n_2    source "issue 32; issue 18"}
  cell.iso0n_4    {what "isolation clamp to 0, x4"                    kind cell name sky130_icary_sc_hsr__iso0n_4    source "issue 32; issue 18"}
  cell.iso1p_2    {what "isolation clamp to 1, x2"                    kind cell name sky130_icary_sc_hsr__iso1p_2    source "issue 32; issue 18"}
  cell.iso1p_4    {what "isolation clamp to 1, x4"                    kind cell name sky130_icary_sc_hsr__iso1p_4    source "issue 32; issue 18"}
  cell.tiehi_1    {what "tie high on KAPWR"                           kind cell name sky130_icary_sc_hsr__tiehi_1    source "brief (tie cells)"}
  cell.tielo_1    {what "tie low on KAPWR"                            kind cell name sky130_icary_sc_hsr__tielo_1    source "brief (tie cells)"}
  cell.conb_1     {what "one tie cell with both HI and LO outputs"    kind cells pattern sky130_icary_sc_hsr__conb_* count 1 source "issue 32; issue 18"}
  cell.srdfxtp_1  {what "retention flip-flop (MSFF, slave on KAPWR)"  kind cell name sky130_icary_sc_hsr__srdfxtp_1  source "brief (release 2)"}
  cell.srdfrtp_1  {what "retention flip-flop with reset"              kind cell name sky130_icary_sc_hsr__srdfrtp_1  source "brief (release 2)"}
  cell.srlfdfxtp_1 {what "leakage-feedback retention flip-flop"       kind cell name sky130_icary_sc_hsr__srlfdfxtp_1 source "brief (release 2)"}
  cell.srdfstp    {what "retention flip-flop with asynchronous set (make domain refuses a design with set registers)" kind cells pattern sky130_icary_sc_hsr__srdfstp_* count 1 source "issue 47 (the kit has dfstp_1; we have none)"}
  cell.c1s1 {what "canary hold-1 step 1" kind cell name sky130_icary_sc_hsr__srdfxtpc1s1_1 source "brief (four steps per polarity)"}
  cell.c1s2 {what "canary hold-1 step 2" kind cell name sky130_icary_sc_hsr__srdfxtpc1s2_1 source "brief (four steps per polarity)"}
  cell.c1s3 {what "canary hold-1 step 3" kind cell name sky130_icary_sc_hsr__srdfxtpc1s3_1 source "brief (four steps per polarity)"}
  cell.c1s4 {what "canary hold-1 step 4" kind cell name sky130_icary_sc_hsr__srdfxtpc1s4_1 source "brief (four steps per polarity)"}
  cell.c0s1 {what "canary hold-0 step 1" kind cell name sky130_icary_sc_hsr__srdfxtpc0s1_1 source "brief (four steps per polarity)"}
  cell.c0s2 {what "canary hold-0 step 2" kind cell name sky130_icary_sc_hsr__srdfxtpc0s2_1 source "brief (four steps per polarity)"}
  cell.c0s3 {what "canary hold-0 step 3" kind cell name sky130_icary_sc_hsr__srdfxtpc0s3_1 source "brief (four steps per polarity)"}
  cell.c0s4 {what "canary hold-0 step 4" kind cell name sky130_icary_sc_hsr__srdfxtpc0s4_1 source "brief (four steps per polarity)"}
  bank.canarybank1 {what "nine-step hold-1 canary bank" kind bank name sky130_icary_sc_hsr__canarybank1 source "brief (release 3)"}
  bank.canarybank0 {what "nine-step hold-0 canary bank" kind bank name sky130_icary_sc_hsr__canarybank0 source "brief (release 3)"}
  bank.lib {what "Liberty views of both banks at every corner" kind glob pattern lib/sky130_icary_sc_hsr__canarybank*.lib count 10 source "issue 23"}

  view.lef      {what "library LEF"                            kind file path lef/sky130_icary_sc_hsr.lef source "brief"}
  view.lib.tt   {what "Liberty tt_025C_1v80"                   kind file path lib/sky130_icary_sc_hsr__tt_025C_1v80.lib source "brief; mission (five corners)"}
  view.lib.tt100 {what "Liberty tt_100C_1v80"                  kind file path lib/sky130_icary_sc_hsr__tt_100C_1v80.lib source "mission (five corners)"}
  view.lib.ss   {what "Liberty ss_100C_1v60"                   kind file path lib/sky130_icary_sc_hsr__ss_100C_1v60.lib source "mission (five corners)"}
  view.lib.ssn40 {what "Liberty ss_n40C_1v60"                  kind file path lib/sky130_icary_sc_hsr__ss_n40C_1v60.lib source "mission (five corners)"}
  view.lib.ffn40 {what "Liberty ff_n40C_1v95"                  kind file path lib/sky130_icary_sc_hsr__ff_n40C_1v95.lib source "mission (five corners)"}
  view.libpower.clk {what "flip-flop internal_power on CLK (clock energy with Q still)" kind libpin cell sky130_icary_sc_hsr__srdfxtp_1 pin CLK group internal_power source "issue 21"}
  view.libpower.d   {what "flip-flop internal_power on D"        kind libpin cell sky130_icary_sc_hsr__srdfxtp_1 pin D group internal_power source "issue 21"}
  view.libpg    {what "leakage_power with related_pg_pin in logic cells" kind libattr cell sky130_icary_sc_hsr__bufkapwr_2 group leakage_power attr related_pg_pin source "issue 21"}

  corner.ret125 {what "retention figures at 125 C (make corners)" kind grep path reports/retention-corners.txt match {125 C} source "brief (release 3: -40 and 125 C)"}
  corner.retn40 {what "retention figures at -40 C (make corners)" kind grep path reports/retention-corners.txt match {section \S+ .*-40 C} source "brief (release 3: -40 and 125 C); issue 29"}

  block.c432    {what "c432 routed behind our headers, checked" kind grep path reports/block.txt match {ISCAS-85 c432} source "brief (a routed block places kit hs logic behind our headers)"}
  block.domain  {what "make domain: any combinational design in a header-gated domain" kind make target domain source "issue 20"}
  block.domain.c432 {what "c432 through make domain, every check and fault as expected (committed report)" kind grep path reports/domain-Circuit432.txt match {^verdict pass$} source "issue 20"}
  block.domain.second {what "a second combinational design of ours through make domain, every check and fault as expected" kind grep path reports/domain-addcmp32.txt match {^verdict pass$} source "issue 20"}
  block.domain.droop {what "the virtual-VPWR drop under switching simulated on a routed domain, against make domain's estimate (5 % of VDD at tt)" kind file path reports/domain-droop.txt source "issue 20 (the headers are sized from an estimated current); mission (every figure checked by a second simulation)"}
  block.gcd     {what "ORFS gcd with retention flip-flops, routed and signed off" kind grep path reports/domain-gcd.txt match {^verdict pass$} source "issue 22"}
  fixture.c432  {what "the shared c432 fixture drives its outputs: it writes assign PA = out223 (yosys takes the two names as one net, a simulator leaves out223 undriven), so the gate-level simulation reads c432 as yosys does" kind grep path tests/fixtures/iscas85/c432.v match {assign\s+out223\s*=} source "issue 22 (found by the gate-level simulation; the fixture is shared, copied by make refs)"}
  block.gcdvsorfs {what "gcd beside ORFS's own gcd at one clock period: area, fmax and leakage both ways" kind grep path reports/domain-gcd.txt match {^ref_period_ns \S+$} source "issue 47 (fmax_vs_ref had compared ours at 5 ns with ORFS's at its own period)"}
  block.regmix  {what "a sequential design of ours (synchronous reset, enable and asynchronous-reset registers) through make domain in make test given only VERILOG, TOP, CLOCK and PERIOD: tests/cases/domain/regmix.v" kind grep path reports/domain-regmix.txt match {^verdict pass$} source "issue 47"}
  block.bench   {what "make domain on a design of 2,500 to 3,000 gates of ours (tests/cases/domain/macc.v, 2,636 generic gates) signed off whole, standby included, timed on 2 cores by make bench-domain" kind grep path reports/bench-domain.txt match {^verdict pass$} source "issue 49"}
  block.antenna {what "a routed design of make test whose ORFS run adds the kit's antenna diodes, through the standby check (the five designs of make test get none; tests/leak.test 11.1 adds the kit's diode_2 to c432's extraction and runs both methods; macc gets 11 in make bench-domain)" kind grep path reports/block-standby.txt match {antenna diodes: [1-9]} source "issue 49"}
  block.small   {what "the small designs of issues 48 and 49 (an FSM with a synchronous reset, a mux-only shift register with an enable and an asynchronous reset, reset and plain registers past one slot, ten gates and two flip-flops, a registered 96-bit parity and all-zero flag) through make domain given only VERILOG, TOP, CLOCK and PERIOD, every check passing (make domains-small)" kind grep path reports/domains-small.txt match {^failed 0$} source "issue 48; issue 49"}
  lib.maxcap    {what "every output's max_capacitance in our Liberty at the load where its transition reaches the library's max_transition at that corner, with a test on the table's loads in both orders and a damaged copy" kind grep path reports/lib-maxcap.txt match {^verdict pass$} source "issue 47 (bufkapwr_2 carried 0.35 pF, its table's last load)"}
  block.coverage {what "every library cell and both canary banks used by a routed block (the coverage check)" kind grep path reports/coverage.txt match {^verdict pass$} source "issue 23"}
  block.gcdsleep {what "gcd power-cycled after extraction (save, headers off, KAPWR low, restore)" kind file path reports/domain-gcd-sleep.txt source "issue 26"}
  block.standbykapwr {what "block standby current against KAPWR, table" kind file path reports/block-standby-kapwr.txt source "brief (release 3); issue 27"}
  plot.standbykapwr {what "block standby current against KAPWR, plot beside the first reference's trend" kind make target standby-png source "brief (release 3); issue 27"}
  block.banksloop {what "closed loop on the block's own canary banks" kind grep path reports/block-standby-kapwr.txt match {closed loop} source "issue 27"}
  mm.alarm      {what "first alarm before any of 1000 flip-flops fails, probability under mismatch" kind grep path reports/mismatch.txt match {alarm} source "issue 29"}
  header.ioff   {what "header Ioff per um against the device alone" kind grep path reports/headers.txt match {alone} source "issue 31"}

  report.primitives {what "primitive arrays in both rule modes: DRC both decks, LVS, cut counts" kind file path reports/primitives.txt source "brief (release 1 proof)"}
  report.minedges {what "every edge exactly at minimum (relaxed mode)" kind file path reports/minedges.txt source "brief (release 1)"}
  report.headers {what "header Ron, Ion and Ioff from extracted netlists" kind file path reports/headers.txt source "brief (release 1 proof)"}
  report.kitxor {what "kit XOR: no cell equal to a kit cell" kind file path reports/kit-xor.txt source brief}
  report.kitcompare {what "area, delay and energy beside the kit's cells" kind file path reports/kit-compare.txt source mission}
  report.retention {what "retention voltage after extraction, typical and slow corners" kind file path reports/retention.txt source "brief (release 2)"}
  report.corners {what "retention at every corner and temperature" kind file path reports/retention-corners.txt source "brief (release 3)"}
  report.mismatch {what "mismatch runs showing order notches" kind grep path reports/mismatch.txt match {Order notches} source "brief (release 3)"}
  report.banks {what "nine-step banks in order, thermometer readout" kind file path reports/banks-readout.txt source "brief (release 3)"}
  report.block {what "routed block: merged GDS DRC, LVS, STA" kind file path reports/block.txt source brief}
  report.standby {what "block standby current, headers on and off" kind file path reports/block-standby.txt source "brief (release 1: a routed block behind our headers)"}
  report.xcheck {what "second simulation of every Liberty entry type (reports/xcheck.txt)" kind file path reports/xcheck.txt source "issue 24"}
  report.gates  {what "every gate at its edge (reports/gates.txt)" kind file path reports/gates.txt source "issue 25"}
  report.cost   {what "CI cost by area, from a clean clone" kind grep path reports/ci-times.txt match {^area } source "issue 19"}
  cell.tapfit   {what "every row cell fits between the domain flow's taps, next to kit cells, clean in both decks (make domain widens its tap pitch for a wide flip-flop: srdfrtp_1 is 29.28 um wide)" kind grep path reports/tapfit.txt match {^tap fit: every cell} source "issue 41 (found by its check); issue 22"}
  report.abutment {what "every row cell beside every kit hs cell edge, both sides, N and MX, both decks" kind file path reports/abutment.txt source "issue 41"}
  report.extraction {what "klayout-pex beside Magic on every library cell, net by net" kind file path reports/extraction.txt source "issue 37"}
  report.pex    {what "every cell's RC netlist: each capacitance once, against the C-only extraction" kind grep path reports/pex.txt match {^cells \d+, verdicts as expected \d+, not 0$} source "issue 42"}
  report.kitcal {what "calibration against the kit's own Liberty (kit hs buf_2, inv_4, dfxtp_1): RC netlist passes, extresist netlist fails" kind grep path reports/kit-calibration.txt match {^gate rc pass raw fail: as expected$} source "issue 42"}

  make.cells   {what "make cells"   kind make target cells   source mission}
  make.drc     {what "make drc"     kind make target drc     source mission}
  make.lvs     {what "make lvs"     kind make target lvs     source mission}
  make.pex     {what "make pex"     kind make target pex     source mission}
  make.sim     {what "make sim"     kind make target sim     source mission}
  make.lef     {what "make lef"     kind make target lef     source mission}
  make.lib     {what "make lib"     kind make target lib     source mission}
  make.block   {what "make block"   kind make target block   source mission}
  make.test    {what "make test"    kind make target test    source mission}
  make.clean   {what "make clean"   kind make target clean   source mission}
  make.unmet   {what "make unmet"   kind make target unmet   source "issue 18"}
  make.release {what "make release" kind make target release source "issue 18"}
  make.bench   {what "make bench"   kind make target bench   source "issue 19"}
  make.corners {what "make corners (-40 and 125 C)" kind make target corners source "brief (release 3)"}
  make.mismatch {what "make mismatch" kind make target mismatch source "brief (release 3)"}
  make.kitcal  {what "make kitcal"  kind make target kitcal  source "issue 42"}
  make.pexcheck {what "make pexcheck" kind make target pexcheck source "issue 42"}

  fault.contact  {what "every contact on the slave storage node deleted" kind fault match {storage node .* without contacts} source brief}
  fault.swap     {what "D and CLK of the retention flip-flop swapped"    kind fault match {inputs D and CLK swapped} source brief}
  fault.canary   {what "a canary with its ratio flipped breaks the order" kind fault match {ratio flipped} source brief}
  fault.spacing  {what "a spacing cut below the rule"                   kind fault match {gap cut below} source brief}
  fault.onecut   {what "the only contact of a node removed"             kind fault match {only contact of} source brief}
  fault.inputs   {what "two inputs of an asymmetric cell swapped"       kind fault match {inputs A and SLEEP_B swapped} source brief}
  fault.inner    {what "an inner node cut"                              kind fault match {inner node} source brief}
  fault.lefpin   {what "a LEF pin moved off its shape"                  kind fault match {LEF pin .* moved off} source brief}
  fault.libdelay {what "a Liberty delay halved"                         kind fault match {Liberty delay halved} source brief}
  fault.kitcopy  {what "a kit cell copied as ours, found by the XOR"    kind fault match {kit .* copied} source brief}
  fault.libclkpower {what "a flip-flop's CLK power group removed"       kind fault match {CLK power group removed} source "issue 21"}
  fault.libenergy {what "a Liberty energy doubled"                      kind fault match {energy doubled} source "issue 21"}
  fault.ffunmapped {what "a kit flip-flop left in a retention domain"   kind fault match {flip-flop left unreplaced} source "issue 22"}
  fault.sleepvpwr {what "SLEEP_B of one flip-flop on the virtual VPWR"  kind fault match {SLEEP_B .* virtual VPWR} source "issue 22"}
  fault.bankopen {what "a bank thermometer output left unconnected"     kind fault match {thermometer output .* unconnected} source "issue 23"}
  fault.coverage {what "a library cell removed from every block"        kind fault match {removed from every block} source "issue 23"}
  fault.earlyrestore {what "restore before VPWR is back"                kind fault match {restore before VPWR} source "issue 26"}
  fault.earlyoff {what "headers off before SLEEP_B falls"               kind fault match {headers off before SLEEP_B} source "issue 26"}
  fault.lowkapwr {what "KAPWR held at 40 mV until equilibrium"          kind fault match {KAPWR .* 40 mV} source "issue 26"}
  fault.blockloop {what "block controller ignoring the block's banks"   kind fault match {block .* ignoring the banks} source "issue 27"}
  fault.unweakened {what "a canary step left unweakened"                kind fault match {unweakened} source "issue 29"}
  fault.lvsports {what "LVS: two ports swapped in the .subckt line of a copy of our schematic" kind fault match {ports swapped in the .subckt} source "issue 39; issue 25"}
  fault.lvsw    {what "LVS: one device's W just past netgen's tolerance"  kind fault match {W just past netgen} source "issue 39; issue 25"}
  fault.lvsl    {what "LVS: one device's L just past netgen's tolerance"  kind fault match {L just past netgen} source "issue 39; issue 25"}
  fault.abutnsdm {what "a cell whose nsdm band ends 0.005 um short, beside kit nand4_1" kind fault match {nsdm band .* short} source "issue 41"}
  fault.abutlist {what "a kit cell missing from the abutment check's list" kind fault match {kit cell missing from the abutment} source "issue 41"}
  fault.pexraw  {what "RC netlist: Magic's extresist netlist as written (couplings twice)" kind fault match {extresist netlist as written} source "issue 42"}
  fault.pexdrop {what "RC netlist: one capacitor dropped"                kind fault match {one capacitor dropped} source "issue 42"}
  fault.kitcalraw {what "kit calibration on the extresist netlist"      kind fault match {kit calibration on the extresist netlist} source "issue 42"}
  fault.libswap  {what "Liberty rise and fall swapped, sense inverted, setup as hold, max_capacitance smallest" kind fault match {rise and fall swapped} source "issue 24"}
}
