# Damage (issue 9's planted fault): the hold-1 canary srdfxtpc1s2_1 with its
# ratio flipped -- the nfets of the other storage NAND (qbs, wn2) widened to
# 0.50 um instead of the qs NAND's (wn1): the cell holds a 1 better than the
# core cell instead of worse.  The canary order check (step 2 above step 1
# above the core, at tt_025C, against the ladder's other figures of make
# retention) must catch it; LVS against the canary's LVS schematic does too
# (the widened devices are the wrong two).
set base sky130_icary_sc_hsr__srdfxtpc1s2_1
namespace eval ::icary::cells {}
source [file join $::icary::root cells srdfxtp layout.tcl]
::icary::rules::mode min
set info [::icary::cells::srdfxtp {canary 1 step 2 wn2 0.50}]
