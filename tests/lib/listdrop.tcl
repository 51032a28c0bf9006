# tests/lib/listdrop.tcl -- apply a damage of tests/cases/mutants-domain/ to
# a copy of the list of routed designs' reports: print the list without the
# report of the design the damage drops.  Test code.
#   tclsh tests/lib/listdrop.tcl DAMAGE.tcl REPORT...
# A design not in the list is an error (exit 1): the damage must change it.
set damage [lindex $argv 0]
set reports [lrange $argv 1 end]
source $damage
set d [dict get $damage drop]
set keep [lsearch -all -inline -not -exact $reports reports/domain-$d.txt]
if {[llength $keep] == [llength $reports]} { puts stderr "listdrop: reports/domain-$d.txt is not in the list"; exit 1 }
puts [join $keep " "]
