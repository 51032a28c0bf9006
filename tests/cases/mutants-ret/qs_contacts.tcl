# Damage (issue 8's contact fault): the retention flip-flop srdfxtp_1 with
# every cut on its storage node qs deleted -- diffusion contacts of the
# NAND outputs, the poly contact of the gate it drives, and the mcons onto
# its met1 track -- the layers each cut joined repainted over the hole.
# Every qs connection has two or more cuts in the cell, so only this
# wholesale removal disconnects it.  LVS against the LVS schematic and the
# retention test must both catch it (mk/retention.mk).
set base sky130_icary_sc_hsr__srdfxtp_1
namespace eval ::icary::cells {}
source [file join $::icary::root cells srdfxtp layout.tcl]
::icary::rules::mode min
set info [::icary::cells::srdfxtp {}]
set joined {ndc {ndiff li} pdc {pdiff li} pc {poly li} mcon {li met1} via1 {met1 met2}}
foreach c [dict get $info cuts qs] {
  lassign $c type box
  if {$type eq "via1"} {
    # the drawn via1 carries its met1/met2 border (draw.tcl)
    set b [::icary::rules::min via.4a]
    lassign $box x1 y1 x2 y2
    set box [list [expr {$x1 - $b}] [expr {$y1 - $b}] [expr {$x2 + $b}] [expr {$y2 + $b}]]
  }
  ::icary::build::remove_cut $type $box {*}[dict get $joined $type]
}
