# scripts/bank.tcl -- the canary banks (tcl/icary/bank.tcl, bank/banks.tcl).
#   tclsh scripts/bank.tcl banks              the banks' names
#   tclsh scripts/bank.tcl cells              "cell func" of the bank-only canaries
#   tclsh scripts/bank.tcl verilog BANK OUT   structural Verilog for OpenROAD
#   tclsh scripts/bank.tcl spice BANK OUT     LVS reference netlist
#   tclsh scripts/bank.tcl functional OUT     Verilog functional model (every bank)
#   tclsh scripts/bank.tcl order BANK CORNER EXTDIRS RETDIR REPORT
#       nine-step order check by the DC sweep; each cell's RC extraction
#       <cell>.rc.spice from the first of EXTDIRS (a list) that has it; a
#       cell with a retention report RETDIR/<cell>.<CORNER>.txt is not swept
#       again (its figure is read from the report)
#   tclsh scripts/bank.tcl tran BANK CORNER RC REPORT
#       the thermometer readout transient on the bank's RC extraction
#   tclsh scripts/bank.tcl summary OUT REPORT...   reports/banks.txt
#   tclsh scripts/bank.tcl lib BANK CORNER RC LEF HINTLIB OUT
#       the bank's Liberty at CORNER (tcl/icary/banklib.tcl) from its C-only
#       extraction RC and its LEF; HINTLIB: the committed file (the setup /
#       hold searches try its answers first; may be missing); deck, log and
#       result dict in the run folder OUT without .lib
#   tclsh scripts/bank.tcl libcheck REPORT COMMITTED:REGENERATED ...
#       every committed bank Liberty == its regeneration, read by OpenSTA
#       and yosys; damaged copies of the first caught (verdict in REPORT)
# Exit 1 with a message naming the problem on any error.
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require icary
source [file join $::icary::root tcl icary retention.tcl]
source [file join $::icary::root tcl icary bank.tcl]
source [file join $::icary::root tcl icary bankcheck.tcl]
source [file join $::icary::root tcl icary banklib.tcl]

proc usage {} { return "usage: tclsh scripts/bank.tcl banks | cells | verilog BANK OUT | spice BANK OUT | functional OUT | order BANK CORNER EXTDIRS RETDIR REPORT | tran BANK CORNER RC REPORT | summary OUT REPORT... | lib BANK CORNER RC LEF HINTLIB OUT | libcheck REPORT COMMITTED:REGENERATED..." }

if {[catch {
  switch -- [lindex $argv 0] {
    banks { puts [join [dict keys [::icary::bank::banks]] \n] }
    cells { foreach {c f p} [::icary::bank::cells] { puts "$c $f" } }
    verilog - spice {
      if {[llength $argv] != 3} { error [usage] }
      lassign $argv what bank out
      ::icary::writefile $out [::icary::bank::$what $bank]
    }
    functional {
      if {[llength $argv] != 2} { error [usage] }
      ::icary::writefile [lindex $argv 1] [::icary::bank::functional]
    }
    order {
      if {[llength $argv] != 6} { error [usage] }
      lassign $argv - bank corner exts retdir out
      ::icary::ret::corner $corner
      set d [::icary::bank::get $bank]
      set rcof {}; set rets {}
      foreach c [concat [list [dict get $d core]] [dict keys [dict get $d steps]]] {
        set f [file join $retdir $c.$corner.txt]
        if {[file readable $f]} { dict set rets $c $f; continue }
        foreach e $exts {
          set f [file join $e $c.rc.spice]
          if {[file readable $f]} { dict set rcof $c $f; break }
        }
        if {![dict exists $rcof $c]} { error "bank $bank: no extraction of $c in $exts" }
      }
      set r [::icary::bank::dcorder $bank $corner $rcof [file rootname $out].d $rets]
      set s ""
      dict for {k v} $r { append s "$k $v\n" }
      ::icary::writefile $out $s
    }
    tran {
      if {[llength $argv] != 5} { error [usage] }
      lassign $argv - bank corner rc out
      ::icary::ret::corner $corner
      set rows [::icary::bank::tran $bank $corner $rc [file rootname $out].d]
      set s "bank $bank\ncorner $corner\n"
      foreach x $rows { append s "level [lindex $x 0] [join [lindex $x 1] {}] [lindex $x 2 0]\n" }
      ::icary::writefile $out $s
    }
    lib {
      if {[llength $argv] != 7} { error [usage] }
      lassign $argv - bank corner rc lef hintlib out
      set dir [file rootname $out]
      set t0 [clock milliseconds]
      set c0 [::icary::cost::childcpu]
      set res [::icary::banklib::characterise $bank $corner $rc $lef $hintlib $dir]
      set info [::icary::banklib::cellinfo $bank [::icary::banklib::lefinfo $lef $bank]]
      ::icary::writefile [file join $dir $bank.$corner.dat] "$res\n"
      ::icary::writefile $out [::icary::banklib::liberty $res $info]
      puts [format "bank lib %s %s: %.1f s, ngspice CPU %.1f s%s" $bank $corner [expr {([clock milliseconds] - $t0) / 1000.0}] \
          [expr {[::icary::cost::childcpu] - $c0}] [expr {[dict get $res hinted] ? " (hinted searches)" : ""}]]
    }
    libcheck {
      if {[llength $argv] < 3} { error [usage] }
      set report [lindex $argv 1]
      lassign [::icary::banklib::libcheck $report [lrange $argv 2 end]] ok text
      ::icary::writefile $report $text
      if {!$ok} { puts stderr "bank.tcl libcheck: FAIL (see $report)\n[join [regexp -all -inline -line {^.*FAIL.*$} $text] \n]" }
    }
    summary {
      if {[llength $argv] < 3} { error [usage] }
      ::icary::writefile [lindex $argv 1] [::icary::bank::summary [lrange $argv 2 end]]
    }
    default { error [usage] }
  }
} msg]} {
  puts stderr "ERROR bank.tcl: $msg"
  exit 1
}
exit 0
