# rules.test -- the rule table (tech/rules.tcl) and its access procs; drawing
# code holds no bare rule numbers.  Run: tclsh tests/rules.test
source [file join [file dirname [file normalize [info script]]] lib testlib.tcl]

test rules-1.1 {every rule has a kit name, kind, value, layer and description} -body {
  set bad {}
  dict for {id r} $::icary::rules::table {
    if {![regexp {^[a-z0-9]+\.[0-9]+[a-z]?$} $id]} { lappend bad "$id: name" }
    foreach k {kind value layer desc} { if {![dict exists $r $k]} { lappend bad "$id: $k" } }
    if {[dict get $r kind] ni {width spacing enclosure extension size area}} { lappend bad "$id: kind" }
    if {![string is double -strict [dict get $r value]]} { lappend bad "$id: value" }
  }
  set bad
} -result {}

test rules-1.2 {values in nm, min mode = kit minimum} -body {
  ::icary::rules::mode min
  list [::icary::rules::get poly.1a] [::icary::rules::get licon.5c] [::icary::rules::get m1.6] [::icary::rules::mincuts]
} -result {150 60 83000 1}

test rules-1.3 {relaxed mode adds the stated margin, keeps cut sizes exact, wants 2 cuts} -body {
  ::icary::rules::mode relaxed
  set m [::icary::nm $::icary::rules::relaxed_margin]
  set r [list [expr {[::icary::rules::get poly.2] - 210}] [::icary::rules::get licon.1] \
    [::icary::rules::get via.1a] [expr {[::icary::rules::get li.6] > 56100}] [::icary::rules::mincuts]]
  ::icary::rules::mode min
  list [expr {[lindex $r 0] == $m}] {*}[lrange $r 1 end]
} -result {1 170 150 1 2}

test rules-1.4 {unknown rule and unknown mode are errors naming the allowed values} -body {
  list [catch {::icary::rules::get poly.99} m1] $m1 [catch {::icary::rules::mode loose} m2] $m2
} -result {1 {rules::get: unknown rule "poly.99" (not in tech/rules.tcl)} 1 {rules::mode: unknown mode "loose"; allowed: min, relaxed}}

test rules-1.5 {the margin keeps every relaxed value on the 5 nm grid} -body {
  ::icary::rules::mode relaxed
  set bad {}
  foreach id [::icary::rules::ids] {
    if {[dict get [::icary::rules::info $id] kind] eq "area"} continue
    if {[::icary::rules::get $id] % 5} { lappend bad $id }
  }
  ::icary::rules::mode min
  set bad
} -result {}

# Drawing code holds no bare rule numbers: no decimal literal and no integer
# of two or more digits in draw.tcl, prim.tcl, cell.tcl and
# cells/*/layout.tcl, except in parameter-spec lines (default/min/max/grid of
# a parameter: the caller's range, not a rule).  A planted literal proves the scan sees one.
proc ::t::literals {file {allowspec 0}} {
  set hits {}
  set n 0
  foreach line [split [::icary::readfile $file] \n] {
    incr n
    set code [regsub {#.*$} $line ""]
    set code [regsub -all {"[^"]*"} $code ""]
    if {$allowspec && [regexp {\m(default|max|min|grid)\s+[0-9.]+} $code]} continue
    if {[regexp {(?:^|[^\w.$])(\d+\.\d+|\d{2,})(?![\w.])} $code -> lit]} {
      lappend hits "[file tail $file]:$n: $lit"
    }
  }
  return $hits
}
test rules-2.1 {no bare rule numbers in the drawing code} -body {
  set hits {}
  foreach f [list tcl/icary/draw.tcl tcl/icary/prim.tcl tcl/icary/cell.tcl tcl/icary/dense.tcl {*}[glob cells/*/layout.tcl]] {
    lappend hits {*}[::t::literals [file join $::t::root $f] 1]
  }
  set hits
} -result {}
test rules-2.2 {the literal scan catches a planted rule number} -body {
  set f [makeFile "  set e \[expr {\$x + 0.17}\]\n  set g 170\n" planted.tcl]
  llength [::t::literals $f 1]
} -result 2

test rules-3.1 {every rule in the table is used by the drawing code or a check} -body {
  # the drawing procs record each rule they read (rules::min counts use)
  set src ""
  foreach f [concat [glob $::t::root/tcl/icary/*.tcl] [glob $::t::root/cells/*/layout.tcl]] {
    append src [::icary::readfile $f]
  }
  set unused {}
  foreach id [::icary::rules::ids] {
    if {[string first $id $src] < 0} { lappend unused $id }
  }
  set unused
} -result {}

::t::finish
