# scripts/sim.tcl -- post-layout simulation of the library cells (tclsh).
#   tclsh scripts/sim.tcl list
#       cells with something to simulate (class logic, tie, switch, seq)
#   tclsh scripts/sim.tcl extract GDS TOP OUTDIR
#       RC + LVS extraction into OUTDIR; copies to OUTDIR.rc.spice,
#       OUTDIR.c.spice and OUTDIR.lvs.spice (the make targets)
#   tclsh scripts/sim.tcl run TOP RC CORNER REPORT
#       one deck (cell, corner); report "ok 0|1" then "key value" lines
#   tclsh scripts/sim.tcl mutant FILE CORNER REPORT
#       damaged copy (tests/cases/mutants-sim/NAME.tcl): draw it from the
#       cell's GDS, extract, simulate and LVS it against the LVS schematic;
#       report "sim_ok 0|1", "lvs_match 0|1", then the simulation values
#   tclsh scripts/sim.tcl summary REPORTDIR SIM_OUT HEADERS_OUT CORNER...
#       the committed tables reports/sim.txt and reports/headers.txt
# All work happens under build/ (decks in build/sim/run/<cell>.<corner>/).
# Exit 0 when the report was written (whatever it says), 1 on a tool error.
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require icary
source [file join $::icary::root cells cells.tcl]

set B [file join $::icary::root build]

proc usage {} {
  return "usage: tclsh scripts/sim.tcl list | extract GDS TOP OUTDIR | run TOP RC CORNER REPORT | mutant FILE CORNER REPORT | summary REPORTDIR SIM_OUT HEADERS_OUT CORNER..."
}

# extraction into outdir, netlists copied beside it (atomically): the LVS,
# RC and C-only ones (OUTDIR.lvs.spice, .rc.spice, .c.spice)
proc extract {gds top outdir} {
  set e [::icary::tools::extract $gds $top $outdir]
  foreach k {lvs c rc} {
    set dst [file normalize $outdir].$k.spice
    file copy -force [dict get $e $k] $dst.tmp[pid]
    file rename -force $dst.tmp[pid] $dst
  }
  return $e
}

proc head {file} {
  set d {}
  if {![file isfile $file]} { return $d }
  foreach line [split [::icary::readfile $file] \n] {
    if {![regexp {^([A-Za-z_]\w*) (.*)$} $line -> k v]} break
    dict set d $k $v
  }
  return $d
}
proc get {d k} { expr {[dict exists $d $k] ? [dict get $d $k] : "-"} }
proc si {v unit} {
  if {$v eq "-"} { return - }
  set a [expr {abs($v)}]
  foreach {m p} {1e9 G 1e6 M 1e3 k 1 "" 1e-3 m 1e-6 u 1e-9 n 1e-12 p 1e-15 f} {
    if {$a >= $m * 0.9995} { return [format "%.3g %s%s" [expr {$v / $m}] $p $unit] }
  }
  return [format "%.3g %s" $v $unit]
}

if {![llength $argv]} { puts stderr [usage]; exit 2 }
set argv [lassign $argv action]
try {
  switch -- $action {
    list {
      foreach {n f m p} $::icary::cells {
        if {[dict get [::icary::sim::cellinfo $n] class] in {logic tie switch seq}} { puts $n }
      }
    }
    extract {
      if {[llength $argv] != 3} { puts stderr [usage]; exit 2 }
      lassign $argv gds top outdir
      extract $gds $top $outdir
    }
    run {
      if {[llength $argv] != 4} { puts stderr [usage]; exit 2 }
      lassign $argv top rc corner report
      set r [::icary::sim::run $top $rc $corner [file join $B sim run $top.$corner]]
      ::icary::writefile $report [::icary::sim::report $r]
    }
    mutant {
      if {[llength $argv] != 3} { puts stderr [usage]; exit 2 }
      lassign $argv file corner report
      set name [file rootname [file tail $file]]
      set dir [file join $B sim mut $name]
      file delete -force $dir
      set gds [file join $dir $name.gds]
      set top [::icary::sim::mutate $file [file join $B gds] $gds]
      set e [extract $gds $top [file join $dir ext]]
      set r [::icary::sim::run $top [dict get $e rc] $corner [file join $dir run]]
      set func [dict get [::icary::sim::cellinfo $top] func]
      set l [::icary::tools::lvs [dict get $e lvs] $top \
          [file join $::icary::root cells $func $top.spice] $top [file join $dir lvs]]
      set text "sim_ok [dict get $r ok]\nlvs_match [dict get $l match]\nlvs_reason [dict get $l reason]\nbase $top\n"
      append text [::icary::sim::report $r]
      ::icary::writefile $report $text
    }
    summary {
      set argv [lassign $argv dir simout hdrout]
      set corners $argv
      set s "# Post-layout simulation of the RC-extracted cells (make sim; tcl/icary/sim.tcl)\n"
      append s "# logic: every input combination and every single-input transition (PWL steps of\n"
      append s "# 2 ns, 5 fF load), levels at the end of each step, run with VPWR = VDD and with\n"
      append s "# VPWR = 0; pass = every level within 10 % of VDD of its rail.  ties: level under\n"
      append s "# a 10 uA DC load.  worst = largest distance of a level from its rail.\n"
      append s [format "%-34s %-13s %7s %4s %9s\n" cell corner vectors pass worst]
      set iso ""
      set hdr ""
      set seq ""
      foreach {n f m p} $::icary::cells {
        foreach c $corners {
          set r [head [file join $dir $n.$c.txt]]
          if {![dict size $r]} continue
          switch -- [get $r kind] {
            logic - tie {
              set vec [get $r vectors]
              if {[get $r kind] eq "logic"} { set vec [expr {2 * $vec}] }
              append s [format "%-34s %-13s %7s %4s %6s mV\n" $n $c $vec [expr {[get $r ok] ? "yes" : "NO"}] [get $r worst_mv]]
              if {[dict exists $r iso_pin]} {
                append iso [format "%-34s %-13s %-8s %12s %12s %9s %9s\n" $n $c \
                    "[get $r iso_pin]=[get $r iso_on]" [si [get $r ikap_enabled] A] [si [get $r ikap_disabled] A] \
                    [format %.2g [get $r crowbar_ratio]] "[get $r clamp_dev_mv] mV"]
              }
            }
            seq {
              append seq [format "%-34s %-13s %6s %7s %5s %7s %-8s %4s %6s %6s\n" $n $c [get $r cycles] \
                  [get $r ignored_edges] [get $r resets] "[get $r q_checked]/[get $r qs_checked]" \
                  [join [get $r retained] ,] [expr {[get $r ok] ? "yes" : "NO"}] \
                  [format "%.3f" [get $r hi_min_v]] [format "%.3f" [get $r lo_max_v]]]
            }
            switch {
              append hdr [format "%-32s %6s %-13s %9s %9s %9s %10s %9s %5s\n" $n [get $r w] $c \
                  [si [get $r ron] Ω] [si [get $r ioff] A] [format %.3g [get $r on_off]] \
                  "[format %.0f [get $r ron_w]] Ω·um" [get $r ron_ratio] [expr {[get $r ok] ? "yes" : "NO"}]]
            }
          }
        }
      }
      append s "\n# isolation: A swept 0..VDD (.dc, a floating input's stand-in) with the enable\n"
      append s "# asserted and de-asserted; peak KAPWR current; pass = asserted/de-asserted <= 1e-3\n"
      append s "# and X within 10 % of the clamp value over the sweep (gmin 1e-15)\n"
      append s [format "%-34s %-13s %-8s %12s %12s %9s %9s\n" cell corner enable "I asserted" "I released" ratio "X dev"]
      append s $iso
      namespace upvar ::icary::sim seq_seed sd seq_period_ns per load_ff ld seq_ramp_ns rmp \
          seq_hold_ns hld seq_settle_ns stl seq_sample_ns smp seq_restore_ns rst seq_hi hi seq_lo lo
      append s "\n# retention flip-flops (class seq): one deck per corner, seeded random data\n"
      append s "# (tcl/icary/sim.tcl seqstim, seed $sd), $per ns clock, $ld fF on Q: captures,\n"
      append s "# reset (srdfrtp), then twice save (SLEEP_B falls, CLK low) / CLK, D, RESET_B\n"
      append s "# toggling / VPWR ramped to 0 over $rmp ns by a PWL source and held $hld ns / ramp\n"
      append s "# up / SLEEP_B rises $stl ns later with CLK low / captures.  Expected values from\n"
      append s "# the same stimulus through functional.pp.v in iverilog.  Samples $smp ns after a\n"
      append s "# CLK edge starts, $rst ns after SLEEP_B rises, and inside save and hold; Q where\n"
      append s "# the model's Q is 0/1, the storage node qs where its IQ is 0/1 (Q is x while\n"
      append s "# VPWR is off).  1 = above $hi VDD, 0 = below $lo VDD.  cycles = rising CLK\n"
      append s "# with SLEEP_B = 1, ignored = with SLEEP_B = 0, reset = RESET_B pulses;\n"
      append s "# checked = Q/qs samples; retained = the saved bits; hi min / lo max = the\n"
      append s "# worst 1 and 0 levels seen (V).\n"
      append s [format "%-34s %-13s %6s %7s %5s %7s %-8s %4s %6s %6s\n" cell corner cycles ignored reset checked retained pass "hi min" "lo max"]
      append s $seq
      set h "# Header switches, RC-extracted (make sim; tcl/icary/sim.tcl).  Ron at |Vds| = 50 mV,\n"
      append h "# SLEEP = 0; Ion at |Vds| = VDD; Ioff into VPWR at |Vds| = VDD, SLEEP = VDD (gmin 1e-15).\n"
      append h "# ext/sch = Ron of the extraction / Ron of the LVS schematic (intended W) in the\n"
      append h "# same deck; pass = ext/sch in 0.95..1.5 and Ioff <= 2 x the schematic's.\n"
      append h [format "%-32s %6s %-13s %9s %9s %9s %10s %9s %5s\n" cell W/um corner Ron Ioff Ion/Ioff Ron*W ext/sch pass]
      append h $hdr
      ::icary::writefile $simout $s
      ::icary::writefile $hdrout $h
    }
    default { puts stderr [usage]; exit 2 }
  }
} on error {msg opts} {
  puts stderr "ERROR sim.tcl $action: $msg"
  exit 1
}
exit 0
