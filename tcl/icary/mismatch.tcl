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
#   sample) swept as the retention DC sweep (pseudo-transient continuation,
#   tcl/icary/retention.tcl): KAPWR from `top` down in `step` to `bottom`,
#   each step held ptc hold_s, inputs at 0 V (the bank's and the usual
#   retention case).  The chunk runs twice, holding 1 and holding 0, with
#   the same netlist and seed: copy i is the same sample in both decks
#   (seen: a copy that keeps its 1 down to the bottom, its loop skewed
#   towards 1, is among the first to lose its 0).  Chunk k of a cell at a
#   corner has seed `seed` x 1000 + k.  Ten copies a deck: more copies make
#   every copy slower (10: 1.7 s a sample, 20: 2.7 s at tt), as the solver's
#   steps follow the copy nearest its failure.
# - A sample's retention voltage for a state: the lowest step from which
#   every step above kept the pair apart by `separation` x KAPWR (as the
#   nominal figure, without the at-rest test: a copy near its failure
#   slows the whole deck and would otherwise set every copy's steps).  A
#   state still kept at `bottom` is reported as `bottom`: its loop is
#   monostable there and favours that state.  A sample's DRV (data
#   retention voltage) is the higher of its two figures: a flip-flop may
#   hold either value.
namespace eval ::icary::mc {}

proc ::icary::mc::config {args} { return [::icary::ret::config mismatch {*}$args] }

# the KAPWR levels of a chunk at CORNER: top down to bottom in step
proc ::icary::mc::levels {corner} {
  set top [config top $corner]
  set bot [config bottom]
  set step [::icary::ret::config step]
  if {!($top > $bot && $bot > 0)} {
    ::icary::fail [list MC CONFIG top] "mc: char/retention.tcl mismatch: need top > bottom > 0 at $corner (top $top, bottom $bot)"
  }
  set out {}
  for {set k 0} {$top - $k * $step > $bot - 1e-9} {incr k} { lappend out [::icary::ret::_g [expr {$top - $k * $step}]] }
  return $out
}

# ::icary::mc::deck --  the deck of one chunk and state: n copies x1..xn
#   of CELL on RC at CORNER's mismatch section, seed, KAPWR PWL over levels
#   (each held ptc hold_s after a ptc ramp_s ramp), every copy's pair
#   separation written to datafile (columns kap s1 .. sn)
proc ::icary::mc::deck {cell corner rc n seed state levels datafile} {
  set ci [::icary::ret::cellinfo $cell]
  set c [::icary::ret::corner $corner]
  set ports [::icary::sim::ports $rc $cell]
  lassign [dict get $ci ret nodes] one zero
  set hold [::icary::ret::config ptc hold_s]
  set ramp [::icary::ret::config ptc ramp_s]
  set top [lindex $levels 0]
  set pts [list 0 $top]
  set t $hold
  set prev $top
  foreach v [lrange $levels 1 end] {
    lappend pts [format %.9g $t] $prev [format %.9g [expr {$t + $ramp}]] $v
    set t [expr {$t + $ramp + $hold}]
    set prev $v
  }
  set s "* mismatch retention sweep: $n copies of $cell at $corner (mm), holding $state, seed $seed (written by tcl/icary/mismatch.tcl)\n"
  append s ".include \"[::icary::tools::models [dict get $c section]_mm]\"\n.include \"$rc\"\n.temp [dict get $c temp]\n"
  append s ".option gmin=[::icary::ret::config gmin] noinit klu seed=$seed\n.option method=gear\n"
  append s "VK KAPWR 0 PWL([join $pts { }])\nVP VPWR 0 0\nVSL SLEEP_B 0 0\n"
  set map [dict create VGND 0 VNB 0 VPB KAPWR KAPWR KAPWR VPWR VPWR SLEEP_B SLEEP_B]
  foreach p [dict get $ci ret hold_inputs] { append s "VI_$p $p 0 0\n"; dict set map $p $p }
  set hi [expr {$state ? $one : $zero}]
  set lo [expr {$state ? $zero : $one}]
  set init [list $hi 1 $lo 0]
  if {[dict exists $ci ret init]} { lappend init {*}[dict get $ci ret init] }
  set nodes [lsort -unique [regexp -all -inline {[^\s=]+} [::icary::readfile $rc]]]
  set segs {}
  foreach {nn v} $init {
    dict set segs $nn [lsearch -all -inline -regexp $nodes "^[string map {. \\.} $nn](\\.\[tn\]\[0-9\]+)?\$"]
  }
  set ic {}; set lets {}; set cols {}
  for {set i 1} {$i <= $n} {incr i} {
    set m $map
    foreach p $ports { if {![dict exists $m $p]} { dict set m $p OUT${i}_$p } }
    append s [::icary::ret::_inst x$i $cell $ports $m]
    foreach {nn v} $init {
      foreach seg [dict get $segs $nn] { lappend ic "v(x$i.$seg)=[expr {$v * $top}]" }
    }
    lappend lets "let s$i = v(x$i.$hi) - v(x$i.$lo)"
    lappend cols s$i
  }
  append s ".ic [join $ic { }]\n"
  append s ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
  append s "tran [::icary::ret::config ptc tstep_s] [format %.9g $t] 0 [::icary::ret::config ptc tmax_s]\n"
  append s "let kap = v(KAPWR)\n[join $lets \n]\nwrdata $datafile kap [join $cols { }]\n.endc\n.end\n"
  return $s
}

# per copy, the retention voltage from a chunk's data file (see Method)
proc ::icary::mc::figures {datafile levels n} {
  lassign [::icary::ret::_readdata $datafile] hdr raw
  if {[llength $hdr] != $n + 2} {
    ::icary::fail [list MC DATA] "mc: $datafile has [expr {[llength $hdr] - 2}] copies, expected $n"
  }
  set hold [::icary::ret::config ptc hold_s]
  set ramp [::icary::ret::config ptc ramp_s]
  set sep [::icary::ret::config separation]
  set rows {}; set j 0; set N [llength $raw]
  for {set k 0} {$k < [llength $levels]} {incr k} {
    set te [expr {$hold + $k * ($ramp + $hold)}]
    set re ""
    while {$j < $N && [lindex $raw $j 0] <= $te * (1 + 1e-9)} { set re [lindex $raw $j]; incr j }
    if {$re eq ""} { ::icary::fail [list MC DATA] "mc: $datafile: no solution point in the hold of step $k" }
    lappend rows $re
  }
  set out {}
  for {set i 0} {$i < $n} {incr i} {
    set last ""
    foreach r $rows {
      set v [lindex $r 1]
      if {[lindex $r [expr {$i + 2}]] >= $sep * $v} { set last [::icary::ret::_g $v] } else { break }
    }
    if {$last eq ""} {
      ::icary::fail [list MC HOLD] "mc: $datafile: copy [expr {$i + 1}] does not hold its state even at [lindex $levels 0] V (raise mismatch top)"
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
  set levels [levels $corner]
  set res [dict create seed $seed]
  foreach st {1 0} {
    set f [file join $dir h$st.txt]
    set d [file join $dir h$st.sp]
    ::icary::writefile $d [deck $cell $corner $rc $n $seed $st $levels $f]
    ::icary::tools::ngspice $d
    dict set res h$st [figures $f $levels $n]
  }
  return $res
}
