# scripts/glsim.tcl -- gate-level simulation of a netlist against its RTL
# (tcl/icary/glsim.tcl, iverilog/vvp).
#   tclsh scripts/glsim.tcl NETLIST NETTOP RTLFILES RTLTOP OUTDIR OUT ?options?
#     NETLIST   the netlist file (ORFS's 6_final.v), NETTOP its top module
#     RTLFILES  the RTL files (one argument, space separated), RTLTOP its top
#     OUTDIR    working folder (models.v, tb.v, sim.vvp, compile.log, sim.log)
#     OUT       the result: "key value" lines, the last "verdict pass|fail"
#   options:
#     -vectors N        vectors (clock cycles in sequential mode), default 500
#     -seed S           the $random seed, default 1
#     -clock P          clock port: sequential mode (compare after each rising edge)
#     -reset P          reset port, held active for -reset_cycles cycles first
#     -reset_active 0|1 the reset's active level, default 1
#     -reset_cycles N   default 3
#     -skip K           cycles not compared after reset, default 0
#     -rtlview source|yosys  the RTL as written (default) or as yosys reads it
#     -unobserved "P .." outputs of the netlist the RTL has not (the canary
#                       banks' ports of make domain MONITOR=banks), left open
#     -resetfile FILE   make domain's design.txt: its "reset <port> <active>"
#                       line gives -reset and -reset_active ("reset none":
#                       no reset); with -reset as well, an error
# The netlist's inputs sleep, sleep_b, ret_b and mon_clk (make domain's
# wrapper) are held at 0, 1, 1 and 0 (domain on).  verdict pass: the simulation ran to its
# end, every vector applied, 0 mismatches.  Exit 0 when OUT is written
# (pass or fail); exit 1 with a message naming the problem when the
# comparison cannot run (a missing file, ports that differ, a cell without
# a model, a compile error, ...): OUT is then removed, never left stale.
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require icary
source [file join $::icary::root tcl icary glsim.tcl]

proc usage {} {
  return "usage: tclsh scripts/glsim.tcl NETLIST NETTOP RTLFILES RTLTOP OUTDIR OUT ?-vectors N? ?-seed S? ?-clock PORT? ?-reset PORT? ?-reset_active 0|1? ?-reset_cycles N? ?-skip K? ?-rtlview source|yosys? ?-unobserved \"PORT ..\"? ?-resetfile FILE?"
}

# a path for the result file: relative to the project when inside it, else its tail
proc rel {p} {
  set p [file normalize $p]
  set r $::icary::root/
  if {[string first $r $p] == 0} { return [string range $p [string length $r] end] }
  return [file tail $p]
}

set out ""
if {[catch {
  if {[llength $argv] < 6 || [llength $argv] % 2} { error [usage] }
  lassign $argv netlist nettop rtl rtltop outdir out
  file delete -force $out
  set d [dict create netlist [list $netlist] nettop $nettop rtl $rtl rtltop $rtltop outdir $outdir]
  set opts {-vectors vectors -seed seed -clock clock -reset reset -reset_active reset_active -reset_cycles reset_cycles -skip skip -rtlview rtlview -unobserved unobserved}
  foreach {k v} [lrange $argv 6 end] {
    if {$k eq "-resetfile"} {
      # make domain's design.txt: its line "reset <port> <active>" or
      # "reset none" (scripts/domain.tcl check found it)
      set rl [lsearch -inline -regexp [split [::icary::readfile $v] \n] {^reset }]
      if {[regexp {^reset (\S+) ([01])$} $rl -> rp ra]} {
        lappend fromfile reset $rp reset_active $ra
      } elseif {$rl ne "reset none"} {
        error "-resetfile $v has no line \"reset <port> 0|1\" or \"reset none\""
      }
      continue
    }
    if {![dict exists $opts $k]} { error "option \"$k\" is unknown; allowed: [join [concat [dict keys $opts] -resetfile] {, }]\n[usage]" }
    dict set d [dict get $opts $k] $v
  }
  if {[info exists fromfile]} {
    if {[dict exists $d reset]} { error "a reset given twice: -reset [dict get $d reset] and -resetfile's [dict get $fromfile reset]" }
    set d [dict merge $d $fromfile]
  }
  set r [::icary::glsim::run $d]
  set d [dict merge {vectors 500 seed 1 clock "" reset "" rtlview source} $d]
  set t ""
  append t "netlist [rel $netlist]\nnettop $nettop\nrtl [join [lmap f $rtl {rel $f}] { }]\nrtltop $rtltop\n"
  append t "rtlview [dict get $d rtlview]\n"
  append t "mode [expr {[dict get $d clock] eq "" ? "combinational" : "sequential clock [dict get $d clock] reset [expr {[dict get $d reset] eq "" ? "none" : [dict get $d reset]}]"}]\n"
  append t "seed [dict get $d seed]\nvectors_asked [dict get $d vectors]\n"
  append t "vectors [dict get $r vectors]\nstructured [dict get $r structured]\nwarmup [dict get $r warmup]\ncompared [dict get $r compared]\nmismatches [dict get $r mismatches]\n"
  append t "cells_kit [llength [dict get $r kit]]\ncells_ours [llength [dict get $r ours]]\ncells_empty [llength [dict get $r empty]]\n"
  append t "log [rel [dict get $r log]]\nsim_s [format %.2f [expr {[dict get $r ms] / 1000.0}]]\n"
  append t "verdict [expr {[dict get $r ok] ? "pass" : "fail"}]\n"
  ::icary::writefile $out $t
} msg]} {
  if {$out ne ""} { file delete -force $out }
  puts stderr "glsim.tcl: $msg"
  exit 1
}
