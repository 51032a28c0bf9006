# tests/lib/pinopen.tcl -- apply a damage of tests/cases/mutants-domain/ to a
# copy of a powered netlist (openroad write_verilog): the named instance's
# pin left unconnected, ".PIN(net)" made ".PIN()".  Test code: it writes a
# damaged copy and never touches the netlist it reads.
#   tclsh tests/lib/pinopen.tcl DAMAGE.tcl NETLIST.v OUT.v
# An instance or pin not found, or a pin already open, is an error (exit 1).
lassign $argv damage in out
if {[llength $argv] != 3} { puts stderr "usage: tclsh tests/lib/pinopen.tcl DAMAGE.tcl NETLIST.v OUT.v"; exit 1 }
source $damage
set inst [dict get $damage inst]
set pin [dict get $damage pin]
set f [open $in]; set t [read $f]; close $f
set k [string first " $inst (" $t]
if {$k < 0} { puts stderr "pinopen: no instance $inst in $in"; exit 1 }
set e [string first ");" $t $k]
set stmt [string range $t $k $e]
if {![regexp -indices [format {\.%s\((\s*[^)\s][^)]*)\)} $pin] $stmt -> net]} {
  puts stderr "pinopen: pin $pin of $inst is not connected in $in"; exit 1
}
set stmt2 [string replace $stmt {*}$net ""]
set t [string replace $t $k $e $stmt2]
set f [open $out w]; puts -nonewline $f $t; close $f
puts "pinopen: $inst.$pin left unconnected in $out"
