# scripts/block_lyt.tcl -- write the corrected KLayout technology file for
# the ORFS GDS merge of the block (docs/notes/toolchain-facts.md section 6).
#   tclsh scripts/block_lyt.tcl KIT_LYT OUT_LYT
#   tclsh scripts/block_lyt.tcl -undo FIXED_LYT OUT_LYT   (the fault case)
# The kit's sky130hs.lyt names its LEF/DEF layer-mapping options with keys
# KLayout 0.30 does not read (routing-suffix, pins-datatype, ...), so the
# merge falls back to default datatypes and writes routing on 68/0..72/0
# instead of 68/20..72/20.  This copy renames each key to the name KLayout
# reads and adds the two keys the kit file lacks.  The kit file is only read;
# the copy is generated under build/ and never committed.
# -undo turns a fixed file (e.g. the klayout.lyt ORFS generates from it)
# back to the kit's key names: the merge with it must fail the layer check.
set undo 0
if {[lindex $argv 0] eq "-undo"} { set undo 1; set argv [lrange $argv 1 end]; incr argc -1 }
if {$argc != 2} { puts stderr "usage: block_lyt.tcl ?-undo? IN_LYT OUT_LYT"; exit 2 }
lassign $argv in out
set f [open $in r]; set x [read $f]; close $f
# kit key -> key KLayout reads; each must occur exactly once
set renames {
  routing-suffix          routing-suffix-string
  routing-datatype        routing-datatype-string
  via-geometry-suffix     via_geometry-suffix-string
  via-geometry-datatype   via_geometry-datatype-string
  pins-suffix             pins-suffix-string
  pins-datatype           pins-datatype-string
}
# keys the kit file lacks: LEF pin shapes on .pin, special routing on .drawing
set added {
  lef_pins-suffix-string        .pin
  special-routing-suffix-string .drawing
}
proc once {x old new in} {
  set n [regsub -all "<$old>(\[^<]*)</$old>" $x "<$new>\\1</$new>" x]
  if {$n != 1} {
    puts stderr "block_lyt.tcl: key <$old> occurs $n times in $in (expected 1); the file changed, check toolchain-facts.md 6"
    exit 1
  }
  return $x
}
if {!$undo} {
  foreach {old new} $renames { set x [once $x $old $new $in] }
  set add ""
  foreach {k v} $added { append add "   <$k>$v</$k>\n" }
  if {![regsub {(\n\s*<routing-suffix-string>)} $x "\n[string trimright $add \n]\\1" x]} {
    puts stderr "block_lyt.tcl: no <routing-suffix-string> to insert after"; exit 1
  }
} else {
  foreach {old new} $renames { set x [once $x $new $old $in] }
  foreach {k v} $added {
    if {[regsub "\n\\s*<$k>\[^<]*</$k>" $x "" x] != 1} { puts stderr "block_lyt.tcl: no <$k> in $in"; exit 1 }
  }
}
file mkdir [file dirname $out]
set f [open $out.tmp w]; puts -nonewline $f $x; close $f
file rename -force $out.tmp $out
