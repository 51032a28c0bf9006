# block/extract.tcl -- Magic batch: LVS extraction of the routed block from
# the merged GDS (ORFS 6_final.gds: routing + kit hs cells + ICARY cells).
# `extract no all` (connectivity and devices only) takes seconds instead of
# minutes on a block (toolchain-facts.md 7).  The netlist is hierarchical:
# one .subckt per cell as drawn, and the top cell.
#   ICARY_GDS ICARY_TOP ICARY_OUT ICARY_WORKDIR (absolute paths)
if {[catch {
  set gds $::env(ICARY_GDS)
  set top $::env(ICARY_TOP)
  set out $::env(ICARY_OUT)
  set work $::env(ICARY_WORKDIR)
  file mkdir $work
  cd $work
  drc off
  gds read $gds
  if {$top ni [cellname list allcells]} { error "extract.tcl: top cell $top not in $gds" }
  load $top -silent
  select top cell
  extract no all
  extract all
  ext2spice lvs
  ext2spice -o $out.tmp
  if {![file exists $out.tmp]} { error "extract.tcl: ext2spice wrote nothing" }
  file rename -force $out.tmp $out
  puts "extract.tcl: $top extracted"
} msg]} {
  puts stderr "extract.tcl: ERROR: $msg"
  exit 1
}
quit -noprompt
