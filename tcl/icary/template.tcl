# template.tcl -- access to tech/template.tcl.
# ::icary::template::get KEY   value in nm
source [file join $::icary::root tech template.tcl]

proc ::icary::template::get {key} {
  variable data
  if {![dict exists $data $key]} {
    ::icary::fail [list TEMPLATE UNKNOWN $key] \
      "template::get: unknown key \"$key\"; known: [join [lsort [dict keys $data]] {, }]"
  }
  return [::icary::nm [dict get $data $key value]]
}
