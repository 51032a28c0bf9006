# block/lvs.tcl -- netgen batch: block LVS (toolchain-facts.md 7).
#   layout:    the Magic extraction of the merged GDS (ICARY_EXT)
#   reference: the hs cells extracted from the kit GDS (ICARY_HSREF), our
#              cells' schematics (written apart from the layout) (ICARY_CELLREFS, a list), and the
#              powered netlist written from the odb (ICARY_PWRV)
#   ICARY_TOP ICARY_OUT (report prefix: .out and .json)
#   netgen -batch source block/lvs.tcl
set setup [file join $::env(PDK_ROOT) sky130A libs.tech netgen sky130A_setup.tcl]
set c1 [readnet spice $::env(ICARY_EXT)]
set c2 [readnet spice $::env(ICARY_HSREF)]
foreach r $::env(ICARY_CELLREFS) { readnet spice $r $c2 }
readnet verilog $::env(ICARY_PWRV) $c2
lvs "$c1 $::env(ICARY_TOP)" "$c2 $::env(ICARY_TOP)" $setup $::env(ICARY_OUT).out -json
