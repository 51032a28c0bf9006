# tcl/icary/mismatch.tcl -- Monte-Carlo retention voltage with the kit's
# mismatch models (issue 10, release 3).  Needs retention.tcl.
#
#   ::icary::mc::chunk CELL CORNER RC K DIR  -> {seed S h1 {..} h0 {..}}
# The statistics, the report and the pictures are in mcreport.tcl (a change
# there does not run the 440 chunks of make mismatch again).
#
# Method (stated once; reports/mismatch.txt repeats it):
# - Models: the section <corner>_mm of the kit's combined model library
#   (MC_MM_SWITCH=1: every device draws its own threshold, oxide and
#   subthreshold offsets, AGAUSS(0,1,1)/sqrt(l*w*mult)), on the cell's Magic
#   RC extraction.  ngspice draws per device instance, in netlist order,
#   from the generator seeded by `.option seed`.
# - One chunk = `per_deck` copies of the cell in one deck (each copy its own
#   sample) swept as the retention DC sweep (tcl/icary/retention.tcl: DC
#   continuation from the stored state, R shorted and C dropped, the dc
#   settings): KAPWR from vstart down in `step` to 0 V, inputs at 0 V (the
#   bank's and the usual retention case).  The chunk runs twice, holding 1
#   and holding 0, with the same netlist and seed: copy i is the same
#   sample in both decks (seen: a copy that keeps its 1 down to the bottom,
#   its loop skewed towards 1, is among the first to lose its 0).  Chunk k
#   of a cell at a corner has seed `seed` x 1000 + k.
# - A sample's figure for a state: the lowest step from which every step
#   above kept the pair apart by `separation` x KAPWR, as the nominal
#   figure.  A sample's DRV (data retention voltage) is the higher of its
#   two figures: a flip-flop may hold either value; the lower one is where
#   the sweep of the loop's default state ends, never a retention figure.
namespace eval ::icary::mc {}

proc ::icary::mc::config {args} { return [::icary::ret::config mismatch {*}$args] }

# ::icary::mc::deck --  the deck of one chunk and state: n copies x1..xn
#   of CELL at CORNER's mismatch section (seed), swept as the nominal DC
#   sweep (::icary::ret::_dcdeck: continuation from the stored state, every
#   input at 0 V, the dc settings), on the DC netlist RED; every copy's pair
#   separation written to a data file in DIR (columns kap s1 .. sn).
#   Result {deck datafile}.
proc ::icary::mc::deck {cell corner red n seed state dir} {
  set ci [::icary::ret::cellinfo $cell]
  set ports [::icary::sim::ports $red $cell]
  set opts [dict merge [::icary::ret::config dc] [dict create mm 1 seed $seed]]
  lassign [::icary::ret::_dcdeck $cell $ci $corner $red $ports $state $dir [::icary::ret::_pick $ci $corner zero] $opts 1 mc $n] text files
  return [list $text [lindex $files 1]]
}

# per copy, the retention voltage from a chunk's data file (see Method)
proc ::icary::mc::figures {datafile n} {
  lassign [::icary::ret::_readdata $datafile] hdr raw
  if {[llength $hdr] != $n + 2} {
    ::icary::fail [list MC DATA] "mc: $datafile has [expr {[llength $hdr] - 2}] copies, expected $n"
  }
  set sep [::icary::ret::config separation]
  set vdd [::icary::ret::config vstart]
  set pad [::icary::ret::config dc pad]
  set rows [lrange $raw $pad end]
  if {![llength $rows] || abs([lindex $rows 0 1] - $vdd) > 1e-9} {
    ::icary::fail [list MC DATA] "mc: $datafile: no level at [::icary::ret::_g $vdd] V after the $pad points at vstart"
  }
  set out {}
  for {set i 0} {$i < $n} {incr i} {
    set last ""
    foreach r $rows {
      set v [lindex $r 1]
      if {$v > 1e-6 && [lindex $r [expr {$i + 2}]] >= $sep * $v} { set last [::icary::ret::_g $v] } else { break }
    }
    if {$last eq ""} {
      ::icary::fail [list MC HOLD] "mc: $datafile: copy [expr {$i + 1}] does not hold its state even at [::icary::ret::_g $vdd] V"
    }
    lappend out $last
  }
  return $out
}

# ::icary::mc::chunk --  chunk K of CELL at CORNER: both states, the same
#   samples.  Result {seed S h1 {..} h0 {..}} (V per copy).
proc ::icary::mc::chunk {cell corner rc k dir} {
  set rc [file normalize $rc]
  set dir [file normalize $dir]
  file mkdir $dir
  if {![string is integer -strict $k] || $k < 0 || $k >= 1000} {
    ::icary::fail [list MC ARG chunk] "mc: $cell: chunk \"$k\"; allowed 0..999"
  }
  set n [config per_deck]
  set seed [expr {[config seed] * 1000 + $k}]
  set red [::icary::ret::_reduce $rc [file join $dir dc.spice]]
  set res [dict create seed $seed]
  foreach st {1 0} {
    set d [file join $dir h$st.sp]
    lassign [deck $cell $corner $red $n $seed $st $dir] text f
    ::icary::writefile $d $text
    ::icary::ret::_dcrun $d
    dict set res h$st [figures $f $n]
  }
  return $res
}
