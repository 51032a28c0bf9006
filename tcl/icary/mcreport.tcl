# tcl/icary/mcreport.tcl -- statistics, report and pictures of the
# Monte-Carlo retention runs (mismatch.tcl; issue 10).  Needs retention.tcl
# and mismatch.tcl.
#   ::icary::mc::stats VALUES                -> {n mean sd min max}
#   ::icary::mc::notch LOWER UPPER           -> fraction of pairs out of order
#   ::icary::mc::summary REPORTS ?TITLE?     -> reports/mismatch.txt text
#   ::icary::mc::plot DIR REPORTS            -> DIR/mismatch-hold1.png, -hold0.png

# ---------------------------------------------------------------- statistics

proc ::icary::mc::stats {vals} {
  set n [llength $vals]
  if {!$n} { return [dict create n 0 mean "" sd "" min "" max ""] }
  set m [expr {[tcl::mathop::+ {*}$vals] / double($n)}]
  set q 0.0
  foreach v $vals { set q [expr {$q + ($v - $m) ** 2}] }
  set sd [expr {$n > 1 ? sqrt($q / ($n - 1)) : 0.0}]
  return [dict create n $n mean $m sd $sd min [tcl::mathfunc::min {*}$vals] max [tcl::mathfunc::max {*}$vals]]
}

# ::icary::mc::notch --  the order-notch rate of two adjacent ladder steps
#   from their samples: over every pair (a lower-step sample, an
#   upper-step sample; the cells are independent), the fraction in which
#   the upper step does not fail above the lower one (upper <= lower)
proc ::icary::mc::notch {lower upper} {
  if {![llength $lower] || ![llength $upper]} { return "" }
  set lo [lsort -real $lower]
  set bad 0
  set n [llength $lo]
  foreach u $upper {
    # lower samples >= u: the pair is out of order
    set i 0
    while {$i < $n && [lindex $lo $i] < $u - 1e-9} { incr i }
    incr bad [expr {$n - $i}]
  }
  return [expr {double($bad) / ($n * [llength $upper])}]
}

# inverse of the standard normal CDF (Acklam's rational approximation,
# relative error < 1.2e-9)
proc ::icary::mc::probit {p} {
  if {!($p > 0 && $p < 1)} { ::icary::fail [list MC ARG p] "mc::probit: p=$p; allowed 0 < p < 1" }
  set a {-3.969683028665376e+01 2.209460984245205e+02 -2.759285104469687e+02 1.383577518672690e+02 -3.066479806614716e+01 2.506628277459239e+00}
  set b {-5.447609879822406e+01 1.615858368580409e+02 -1.556989798598866e+02 6.680131188771972e+01 -1.328068155288572e+01}
  set c {-7.784894002430293e-03 -3.223964580411365e-01 -2.400758277161838e+00 -2.549732539343734e+00 4.374664141464968e+00 2.938163982698783e+00}
  set d {7.784695709041462e-03 3.224671290700398e-01 2.445134137142996e+00 3.754408661907416e+00}
  lassign $a a1 a2 a3 a4 a5 a6; lassign $b b1 b2 b3 b4 b5
  lassign $c c1 c2 c3 c4 c5 c6; lassign $d d1 d2 d3 d4
  set pl 0.02425
  if {$p < $pl} {
    set q [expr {sqrt(-2 * log($p))}]
    return [expr {((((($c1*$q+$c2)*$q+$c3)*$q+$c4)*$q+$c5)*$q+$c6) / (((($d1*$q+$d2)*$q+$d3)*$q+$d4)*$q+1)}]
  }
  if {$p > 1 - $pl} {
    set q [expr {sqrt(-2 * log(1 - $p))}]
    return [expr {-((((($c1*$q+$c2)*$q+$c3)*$q+$c4)*$q+$c5)*$q+$c6) / (((($d1*$q+$d2)*$q+$d3)*$q+$d4)*$q+1)}]
  }
  set q [expr {$p - 0.5}]
  set r [expr {$q * $q}]
  return [expr {((((($a1*$r+$a2)*$r+$a3)*$r+$a4)*$r+$a5)*$r+$a6)*$q / ((((($b1*$r+$b2)*$r+$b3)*$r+$b4)*$r+$b5)*$r+1)}]
}

# ---------------------------------------------------------------- report

proc ::icary::mc::_mv {v} { expr {[string is double -strict $v] ? [format %.0f [expr {$v * 1000}]] : "-"} }
proc ::icary::mc::_mv1 {v} { expr {[string is double -strict $v] ? [format %.1f [expr {$v * 1000}]] : "-"} }

# the chunk reports ("cell C", "corner K", "chunk N", "seed S", "h1 ..",
# "h0 ..") -> dict corner -> cell -> {h1 {..} h0 {..} seeds {..}}
proc ::icary::mc::collect {files} {
  set all {}
  foreach f $files {
    set d {}
    foreach l [split [::icary::readfile $f] \n] {
      if {[regexp {^(\S+)\s+(.*)$} $l -> k v]} { dict set d $k $v }
    }
    foreach k {cell corner seed h1 h0} {
      if {![dict exists $d $k]} { ::icary::fail [list MC REPORT $f] "mc: $f has no $k" }
    }
    set c [dict get $d cell]; set k [dict get $d corner]
    foreach st {h1 h0} {
      set old [expr {[dict exists $all $k $c $st] ? [dict get $all $k $c $st] : {}}]
      dict set all $k $c $st [concat $old [dict get $d $st]]
    }
    set old [expr {[dict exists $all $k $c seeds] ? [dict get $all $k $c seeds] : {}}]
    dict set all $k $c seeds [lsort -integer [concat $old [dict get $d seed]]]
  }
  return $all
}

# the ladders of the cells present: {core state {core s1 s2 ..}} from the
# canary key of cells/cells.tcl (retention.tcl ::icary::ret::canary)
proc ::icary::mc::ladders {cells} {
  set groups {}
  foreach c $cells {
    set cn [::icary::ret::canary $c]
    if {$cn eq ""} continue
    dict lappend groups "[dict get $cn core] [dict get $cn state]" [list [dict get $cn step] $c]
  }
  set out {}
  foreach key [lsort [dict keys $groups]] {
    lassign $key core st
    if {$core ni $cells} continue
    lappend out [list $core $st [concat [list $core] [lmap x [lsort -integer -index 0 [dict get $groups $key]] {lindex $x 1}]]]
  }
  return $out
}

# ::icary::mc::summary --  the report's text from the chunk reports
proc ::icary::mc::summary {files {title "make mismatch"}} {
  set all [collect $files]
  set sep [::icary::ret::config separation]
  set nmax [config notch_max]
  set z [probit [expr {1 - $nmax}]]
  set s "# Retention voltage under local mismatch ($title; tcl/icary/mismatch.tcl)\n"
  append s "# Models: <corner>_mm sections of the kit's combined library (MC_MM_SWITCH=1, per-device\n"
  append s "# AGAUSS offsets); Magic RC extraction; [config per_deck] copies a deck, seed [config seed] x 1000 + chunk.\n"
  append s "# Each sample swept as the nominal DC sweep (DC continuation from the stored state, inputs 0 V,\n"
  append s "# [::icary::ret::_opts [::icary::ret::config dc]], [_mv [::icary::ret::config step]] mV steps from [::icary::ret::config vstart] V to 0 V;\n"
  append s "# kept = pair apart >= $sep x KAPWR), holding 1 and holding 0 with the same samples.  DRV: a\n"
  append s "# sample's higher figure (a flip-flop may hold either value; below it the loop's one state is\n"
  append s "# its default, so the lower figure is never a retention voltage).\n"
  foreach k [lsort [dict keys $all]] {
    append s "\n# $k\n"
    append s [format "%-33s %4s  %-29s %-29s %-29s\n" cell n "hold-1 mean/sd/min/max" "hold-0 mean/sd/min/max" "DRV mean/sd/min/max"]
    foreach c [lsort [dict keys [dict get $all $k]]] {
      set h1 [dict get $all $k $c h1]; set h0 [dict get $all $k $c h0]
      set drv [lmap a $h1 b $h0 {expr {max($a, $b)}}]
      set row [format "%-33s %4d " $c [llength $h1]]
      foreach v [list $h1 $h0 $drv] {
        set st [stats $v]
        append row [format " %-29s" "[_mv1 [dict get $st mean]]/[_mv1 [dict get $st sd]]/[_mv [dict get $st min]]/[_mv [dict get $st max]]"]
      }
      append s "$row\n"
    }
  }
  # order notches
  append s "\n# Order notches: for adjacent steps of a ladder (the core cell, then canary steps 1..4\n"
  append s "# of the state), the fraction of (lower, upper) sample pairs in which the upper does not\n"
  append s "# fail above the lower.  mean gap: difference of the sample means; needed: the spacing\n"
  append s "# of the means that keeps the notch rate under [format %g [expr {100 * $nmax}]] % if both are normal:\n"
  append s "# [format %.3f $z] x sqrt(sd_lower^2 + sd_upper^2).\n"
  append s [format "%-8s %-33s %-5s %-7s %8s %9s %8s  %s\n" corner core state pair notch "mean gap" needed meets]
  foreach k [lsort [dict keys $all]] {
    set cells [dict keys [dict get $all $k]]
    foreach lad [ladders $cells] {
      lassign $lad core st chain
      for {set i 1} {$i < [llength $chain]} {incr i} {
        set a [lindex $chain [expr {$i - 1}]]; set b [lindex $chain $i]
        if {![dict exists $all $k $a] || ![dict exists $all $k $b]} continue
        set va [dict get $all $k $a h$st]; set vb [dict get $all $k $b h$st]
        set sa [stats $va]; set sb [stats $vb]
        set gap [expr {[dict get $sb mean] - [dict get $sa mean]}]
        set need [expr {$z * sqrt([dict get $sa sd] ** 2 + [dict get $sb sd] ** 2)}]
        set nr [notch $va $vb]
        append s [format "%-8s %-33s %-5s %-7s %7.1f%% %9s %8s  %s\n" $k $core hold$st "[expr {$i - 1}]-$i" [expr {100 * $nr}] \
          [_mv1 $gap] [_mv1 $need] [expr {$nr < $nmax ? "yes" : "no"}]]
      }
    }
  }
  # block KAPWR
  set blocks [config block]
  set p [config prob]
  append s "\n# KAPWR for a block of N flip-flops to keep every state with probability $p: each\n"
  append s "# flip-flop's DRV at or under it with probability $p^(1/N), from a normal fit of the\n"
  append s "# DRV samples (mean + z sd).  Assumptions: independent flip-flops, the same cell and\n"
  append s "# corner, a normal tail (the samples reach about 2.5 sd; beyond is extrapolated, and\n"
  append s "# a loop's DRV is bounded below, not above: the real tail can be heavier), supply and\n"
  append s "# temperature uniform.  max: the highest sample seen.\n"
  append s [format "%-8s %-33s %5s" corner cell max]
  foreach n $blocks { append s [format " %10s" "N=$n"] }
  append s "\n"
  foreach k [lsort [dict keys $all]] {
    foreach c [lsort [dict keys [dict get $all $k]]] {
      if {[::icary::ret::canary $c] ne ""} continue
      set drv [lmap a [dict get $all $k $c h1] b [dict get $all $k $c h0] {expr {max($a, $b)}}]
      set st [stats $drv]
      append s [format "%-8s %-33s %5s" $k $c [_mv [dict get $st max]]]
      foreach n $blocks {
        set q [expr {exp(log($p) / $n)}]
        append s [format " %10s" [_mv [expr {[dict get $st mean] + [probit $q] * [dict get $st sd]}]]]
      }
      append s "\n"
    }
  }
  return $s
}

# ---------------------------------------------------------------- pictures

# ::icary::mc::plot --  one PNG per polarity (DIR/mismatch-hold1.png,
#   -hold0.png): per corner a panel of the histograms (10 mV bins, drawn as
#   steps) of the core cell's and each canary step's retention voltage for
#   that state, one colour per step.  gnuplot (installed by scripts/install-gnuplot.sh).
proc ::icary::mc::plot {dir files} {
  set all [collect $files]
  set dir [file normalize $dir]
  file mkdir $dir
  if {[auto_execok gnuplot] eq ""} {
    ::icary::fail [list MC PLOT gnuplot] "mc::plot: gnuplot is not installed (make plot-tools installs it)"
  }
  set bin 0.010
  foreach st {1 0} {
    set corners [lsort [dict keys $all]]
    set g "set terminal pngcairo noenhanced size 1000,[expr {380 * [llength $corners]}] font ',10'\n"
    append g "set output '[file join $dir mismatch-hold$st.png]'\n"
    append g "set multiplot layout [llength $corners],1\n"
    append g "set xlabel 'KAPWR at which the stored $st is lost (mV)'\nset ylabel 'samples per [_mv $bin] mV'\nset key top right\n"
    foreach k $corners {
      set cells [dict keys [dict get $all $k]]
      set chain {}
      foreach lad [ladders $cells] { if {[lindex $lad 1] == $st} { set chain [lindex $lad 2] } }
      if {![llength $chain]} continue
      set plots {}
      set i 0
      foreach c $chain {
        set f [file join $dir mc_${k}_h${st}_$i.dat]
        set h {}
        foreach v [dict get $all $k $c h$st] { dict incr h [expr {int(round($v / $bin))}] }
        set t ""
        foreach b [lsort -integer [dict keys $h]] { append t "[expr {$b * $bin * 1000}] [dict get $h $b]\n" }
        ::icary::writefile $f $t
        set lbl [expr {$i == 0 ? "core [string map {sky130_icary_sc_hsr__ {}} $c]" : "step $i [string map {sky130_icary_sc_hsr__ {}} $c]"}]
        lappend plots "'$f' using 1:2 with histeps lw 2 lc [expr {$i + 1}] title '$lbl'"
        incr i
      }
      append g "set title 'hold-$st at $k: [llength [dict get $all $k [lindex $chain 0] h$st]] samples a cell'\n"
      append g "plot [join $plots {, }]\n"
    }
    append g "unset multiplot\n"
    set gf [file join $dir mismatch-hold$st.gp]
    ::icary::writefile $gf $g
    if {[catch {exec gnuplot $gf 2>@1} out]} {
      ::icary::fail [list MC PLOT gnuplot] "mc::plot: gnuplot failed on $gf: $out"
    }
  }
}
