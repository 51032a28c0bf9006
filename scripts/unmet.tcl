# scripts/unmet.tcl -- the unmet list and the release gate.
#   tclsh scripts/unmet.tcl write OUT      compute the list (tcl/icary/unmet.tcl)
#                                          and write OUT (reports/unmet.txt)
#   tclsh scripts/unmet.tcl print LIST     print LIST (make test prints it last)
#   tclsh scripts/unmet.tcl release VERSION LIST OUTDIR
#       refuse (exit 1, the row count) while LIST holds a row; otherwise,
#       on a clean tree, tag v<VERSION> and pack the views (LEF, Liberty,
#       Verilog, SPICE, GDS built from source) under OUTDIR/<VERSION>/.
# Options for write (tests use damaged copies): -targets -inventory -signoff
# -cells FILE, -root DIR.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require icary
source [file join $root tcl icary spec.tcl]
source [file join $root tcl icary unmet.tcl]

proc die {msg} { puts stderr $msg; exit 1 }

# rows -- the row count of a written list ("unmet rows: N", its last line)
proc rows {list} {
  if {![file exists $list]} { die "release: $list is missing: run make unmet first" }
  if {![regexp -line {^unmet rows: (\d+)$} [::icary::readfile $list] -> n]} {
    die "release: $list has no \"unmet rows: N\" line: not written by make unmet"
  }
  return $n
}

lassign $argv cmd
switch -- $cmd {
  write {
    set out [lindex $argv 1]
    if {$out eq ""} { die "usage: tclsh scripts/unmet.tcl write OUT ?-option value ...?" }
    if {[catch {::icary::unmet::compute {*}[lrange $argv 2 end]} res]} { die $res }
    ::icary::writefile $out [::icary::unmet::text $res]
  }
  print {
    set list [lindex $argv 1]
    puts -nonewline [::icary::readfile $list]
  }
  release {
    lassign $argv - version list outdir
    if {![regexp {^\d+\.\d+$} $version]} {
      die "release: VERSION \"$version\" must be MAJOR.MINOR (digits, e.g. VERSION=1.0)"
    }
    set n [rows $list]
    if {$n > 0} {
      die "release: refused: [file tail $list] holds $n unmet rows (figures not met or items not built); no release while it holds one"
    }
    if {[string trim [exec git -C $root status --porcelain]] ne ""} {
      die "release: refused: the working tree has uncommitted changes"
    }
    if {![catch {exec git -C $root rev-parse -q --verify refs/tags/v$version}]} {
      die "release: refused: tag v$version exists"
    }
    set lib sky130_icary_sc_hsr
    set dst [file join $outdir $version]
    file delete -force $dst
    foreach d {lef lib verilog spice gds} { file mkdir [file join $dst $d] }
    foreach f [glob [file join $root lef *.lef]] { file copy $f [file join $dst lef] }
    foreach f [glob [file join $root lib *.lib]] { file copy $f [file join $dst lib] }
    foreach f [glob [file join $root cells * *.v] [file join $root bank *.v]] { file copy $f [file join $dst verilog] }
    foreach f [glob [file join $root cells * *.spice]] { file copy $f [file join $dst spice] }
    foreach c [::icary::char::cellnames] {
      set g [file join $root build gds $c.gds]
      if {![file exists $g]} { file delete -force $dst; die "release: $c has no GDS: run make cells" }
      file copy $g [file join $dst gds]
    }
    exec git -C $root tag -a v$version -m "$lib $version"
    puts "release $version: tagged v$version, views in $dst"
  }
  default { die "usage: tclsh scripts/unmet.tcl write OUT | print LIST | release VERSION LIST OUTDIR" }
}
