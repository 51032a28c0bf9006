# block/hsref.tcl -- Magic batch: the LVS reference of the kit hs cells,
# extracted from the kit's hs GDS where it lies (the kit ships no hs SPICE;
# toolchain-facts.md 7).  The block's hs cells are thus compared with
# themselves: block LVS checks the block's wiring and our own cells (against
# their schematics, written apart from the layout), not the kit cells.
#   ICARY_OUT=/abs/hs_ref.spice ICARY_WORKDIR=/abs/dir magic -dnull -noconsole \
#     -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc block/hsref.tcl
# Magic exits 0 after a Tcl error: the body is caught and ends in `exit 1`.
if {[catch {
  set out $::env(ICARY_OUT)
  set work $::env(ICARY_WORKDIR)
  file mkdir $work
  cd $work
  drc off
  gds read [file join $::env(FLOW_HOME) platforms sky130hs gds sky130_fd_sc_hs.gds]
  set all ""
  set n 0
  foreach c [lsort [cellname list allcells]] {
    if {![string match sky130_fd_sc_hs__* $c]} continue
    load $c -silent
    extract no all
    extract all
    ext2spice lvs
    ext2spice -o cell.spice
    set f [open cell.spice r]; append all [read $f] \n; close $f
    incr n
  }
  if {$n < 300} { error "hsref.tcl: only $n hs cells found in the kit GDS" }
  set f [open $out.tmp w]; puts -nonewline $f $all; close $f
  file rename -force $out.tmp $out
  puts "hsref.tcl: $n hs cells extracted"
} msg]} {
  puts stderr "hsref.tcl: ERROR: $msg"
  exit 1
}
quit -noprompt
