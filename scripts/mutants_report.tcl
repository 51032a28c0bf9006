# scripts/mutants_report.tcl -- one table of every damaged copy (mutant) the
# checks are run on, the check that must catch it, whether it did, and the
# check's message (from the reports the make rules wrote).
#   tclsh scripts/mutants_report.tcl BUILD_REPORTS_DIR BLOCK_DIR GCD_DIR MON_DIR OUT
# (BLOCK_DIR: build/domain/Circuit432, the c432 block; GCD_DIR:
# build/domain/gcd, the domain with retention flip-flops; MON_DIR: the
# domain with the canary banks, make domain MONITOR=banks)
# A row whose report is missing or whose check passed is "MISSED"; the script
# then exits 1 (tests/mutants.test asserts none is missed).
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require icary
lassign $argv R BB GD MD out

# damage | report file | check | regexp that means "caught" | regexp whose
# first group is the message
set rows [list \
  "met1 gap cut below m1.2 (primitive)"      $R/drc/mut_spacing.klayout.txt  "KLayout DRC" {total [1-9]} {\n\d+\t(\S+)} \
  "met1 gap cut below m1.2 (primitive)"      $R/drc/mut_spacing.magic.txt    "Magic DRC"   {total [1-9]} {\n\d+\t([^\n]+)} \
  "only contact of a drain removed"          $R/lvs/mut_contact.txt          "netgen LVS"  {match 0} {reason ([^\n]+)} \
  "relaxed node left with one cut"           $R/cuts/mut_relaxed.txt         "cut count"   {few [1-9]} {few (\d+)} \
  "iso0n inputs A and SLEEP_B swapped"       $R/sim/mut_iso0n_swap.txt       "netgen LVS"  {lvs_match 0} {lvs_reason ([^\n]+)} \
  "iso0n output label on the inner node"     $R/sim/mut_iso0n_outy.txt       "simulation"  {sim_ok 0} {\n(fails \d+)} \
  "iso0n SLEEP_B series nfet removed"        $R/sim/mut_iso0n_nostack.txt    "simulation"  {sim_ok 0} {\n(fails \d+)} \
  "hvthdr_4 drain strip cut (inner node)"    $R/sim/mut_hvthdr4_cut.txt      "header Ron"  {sim_ok 0} {\n(ron \S+)} \
  "hvthdr_4 drain strip cut (inner node)"    $R/sim/mut_hvthdr4_cut.txt      "netgen LVS"  {lvs_match 0} {lvs_reason ([^\n]+)} \
  "srdfxtp inputs D and CLK swapped"         $R/sim/mut_srdfxtp_swap.txt     "netgen LVS"  {lvs_match 0} {lvs_reason ([^\n]+)} \
  "srdfxtp inputs D and CLK swapped"         $R/sim/mut_srdfxtp_swap.txt     "simulation vs Verilog" {sim_ok 0} {\n(fails \d+)} \
  "LEF pin A moved off its shape"            $R/views/mut_lef_pinshift.txt   "LEF check"   {errors [1-9]} {\nERROR ([^\n]+)} \
  "LEF VPB moved"                            $R/views/mut_lef_vpbshift.txt   "LEF check"   {errors [1-9]} {\nERROR ([^\n]+)} \
  "LEF output declared INPUT"                $R/views/mut_lef_direction.txt  "LEF check"   {errors [1-9]} {\nERROR ([^\n]+)} \
  "kit hs inv_1 copied as our cell"          $R/views/mut_xor_kitcopy_hs.txt "kit XOR"     {equal [1-9]} {(equal \d+)} \
  "kit hd nand2_1 copied as our cell"        $R/views/mut_xor_kitcopy_hd.txt "kit XOR"     {equal [1-9]} {(equal \d+)} \
  "LEF met2 OBS dropped (srdfxtp)"           $R/views/mut_lef_obsmet2.txt    "LEF check" {errors [1-9]} {\nERROR ([^\n]+)} \
  "LEF internal node qs as a pin (srdfrtp)"  $R/views/mut_lef_internalpin.txt "LEF check" {errors [1-9]} {\nERROR ([^\n]+)} \
  "LEF nwell in OBS (srdfxtp)"               $R/views/mut_lef_obswell.txt    "LEF check" {errors [1-9]} {\nERROR ([^\n]+)} \
  "kit hs dfxtp_1 copied, with the library"  $R/views/mut_xor_kitcopy_flop.txt "kit XOR" {equal [1-9]} {(equal \d+)} \
  "srdfxtp storage node qs without contacts" $R/retention/mut_qs_contacts.txt "LVS"       {lvs_match 0} {(lvs_match \d)} \
  "srdfxtp storage node qs without contacts" $R/retention/mut_qs_contacts.txt "retention" {ret_caught 1} {\nwhy ([^\n]+)} \
  "canary srdfxtpc1s2 ratio flipped (wn2)"   $R/retention/mut_canary_flipped.txt "canary order" {ret_caught 1} {\nwhy ([^\n]+)} \
  "standby controller ignoring the canaries" $R/loop/sky130_icary_sc_hsr__srdfxtp_1.tt_025C.txt "closed loop (core held)" {bottom_held 0} {\n(bottom_settle [^\n]+)} \
  "Liberty delay halved"                     $R/char/resim.txt               "re-simulation" {mutant_caught 1} {\n(mutant [^\n]+)} \
  "Liberty number halved / brace removed"    $R/char/libcheck.txt            "equality, OpenSTA, yosys" {mutant_number equality_caught 1} {(mutant_syntax [^\n]+)} \
  "search hints moved one grid step"         $R/char/bisectcheck.txt         "hint verification" {verdict pass} {\n(setup_rise[^\n]+)} \
  "RC netlist: extresist netlist as written"  $R/pex/sky130_icary_sc_hsr__srdfxtp_1.txt "capacitance gate" {raw_ok 0} {\n(raw_bad \d+)} \
  "RC netlist: one capacitor dropped"        $R/pex/sky130_icary_sc_hsr__srdfxtp_1.txt "capacitance gate" {drop_ok 0} {\n(drop_line [^\n]+)} \
  "kit calibration on the extresist netlist"  [file join $::icary::root reports kit-calibration.txt] "kit calibration gate" {\nsummary raw [^\n]* verdict fail} {\n(summary raw [^\n]*?) worst} \
  "block: routing on the kit's wrong layers" $BB/mut-layers.txt              "layer check" {verdict fail} {\n(shapes[^\n]*|[^\n]*68/20[^\n]*)} \
  "block: met1 gap 0.10 um"                  $BB/mut-drc-klayout.txt         "KLayout DRC" {verdict fail} {(rule [^\n]+)} \
  "block: met1 gap 0.10 um"                  $BB/mut-drc-magic.txt           "Magic DRC"   {verdict fail} {(total \d+)} \
  "block: two nets swapped"                  $BB/mut-lvs-swap.txt            "netgen LVS"  {verdict fail} {(Netlists do not match\.|[^\n]*result[^\n]*)} \
  "block: header on the wrong control"       $BB/mut-lvs-hdr.txt             "netgen LVS"  {verdict fail} {(Netlists do not match\.|[^\n]*result[^\n]*)} \
  "block: a tenth of its period"             $BB/mut-sta.txt                 "OpenSTA"     {verdict fail} {(wns_ns \S+)} \
  "block: headers held on in standby"        $BB/mut-standby.txt             "standby"     {verdict fail} {\n(off_note [^\n]*)} \
  "block: one gate's function changed"       $BB/mut-glsim.txt               "gate-level simulation" {verdict fail} {(mismatches \d+)} \
  "block: largest off-current cell's tables doubled" $BB/mut-xcheck.txt     "standby cross-check" {verdict fail} {\n(reason [^\n]*)} \
  "gcd: a storage pair made one node (tables)" $GD/mut-loop.txt             "standby (cell tables)" {verdict fail} {\nerror [^\n]*(storage pair [^\n]*)} \
  "gcd: a storage pair made one node (full run)" $GD/mut-loop-full.txt      "standby (full run)" {verdict fail} {\nerror [^\n]*(storage pair [^\n]*)} \
  "gcd: a kit flip-flop left unreplaced"     $GD/mut-kitflops.txt            "kit flip-flop check" {verdict fail} {(first [^\n]+)} \
  "gcd: SLEEP_B of a flop on the virtual VPWR" $GD/mut-lvs-retvpwr.txt "netgen LVS" {verdict fail} {(Netlists do not match\.|[^\n]*result[^\n]*)} \
  "bank thermometer output Q5 left unconnected" $MD/mut-lvs-bankopen.txt    "netgen LVS"  {verdict fail} {(Netlists do not match\.|[^\n]*result[^\n]*)} \
  "a library cell removed from every block (designs' list)" $R/coverage/fault-drop.txt "coverage check" {\nverdict fail} {\n(unused_cells [^\n]+)} \
  "bufkapwr_2 X max_capacitance at its last load" $R/char/maxcap-fault.txt "max_capacitance check" {\nverdict fail} {\n(failed [^\n]+)} \
  "bufkapwr_2: nsdm band ends 0.005 um short" $R/abutment/fault-nsdm.txt      "abutment check" {\ncaught 1} {\n(damaged [^\n]+)} \
  "kit cell missing from the abutment check's list" $R/abutment/fault-kitlist.txt "abutment check" {\ncaught 1} {\n(not checked [^\n]+)} \
]
set text "# Damaged copies made at run time and the check that must catch each (make checks)\n"
append text [format "%-48s  %-26s  %-7s %s\n" damage check caught message]
set missed 0
foreach {what file check caught msgre} $rows {
  set ok 0
  set msg "(no report $file)"
  if {[file isfile $file]} {
    set t [::icary::readfile $file]
    set ok [regexp $caught $t]
    set msg [expr {[regexp $msgre $t -> m] ? [string range [string trim $m] 0 70] : "-"}]
  }
  if {!$ok} { incr missed }
  append text [format "%-48s  %-26s  %-7s %s\n" $what $check [expr {$ok ? "yes" : "MISSED"}] $msg]
}
::icary::writefile $out $text
exit [expr {$missed > 0}]
