# util.tcl -- ICARY common helpers: project paths, unit conversion, checked
# parameter dicts.  Pure Tcl 8.6 (runs in tclsh and in Magic's interpreter).
#
# Units: the drawing code works in integer nanometres; parameters and rules are
# written in microns and converted once, by ::icary::nm.

namespace eval ::icary {
  variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
  variable grid_nm 5
}

# ::icary::nm --  microns (number) -> integer nanometres.
proc ::icary::nm {um} {
  return [expr {int(round($um * 1000.0))}]
}

# ::icary::um --  integer nanometres -> microns as a short decimal string.
proc ::icary::um {nm} {
  return [format %.3f [expr {$nm / 1000.0}]]
}

# ::icary::fail --  raise an ICARY error with an errorcode list.
proc ::icary::fail {code msg} {
  return -code error -level 2 -errorcode [list ICARY {*}$code] $msg
}

# ::icary::checkparams --
#   Merge caller parameters over the defaults of a parameter spec and check them.
# Arguments:
#   who    name of the primitive or cell (used in every message)
#   spec   dict key -> {default D type double|int|enum|bool ?min M? ?max X?
#                       ?grid G? ?values {..}? ?rule R? ?desc text?}
#          default "" with "required 1" means the caller must give it.
#   given  caller's dict
# Results: the merged dict (keys of spec only).
# Errors: unknown key, missing required key, not a number, below min, above max,
#   off grid (G um), not one of values.  Messages name who, key, value, range.
proc ::icary::checkparams {who spec given} {
  if {[llength $given] % 2} {
    fail [list PARAM DICT] "$who: parameters must be a dict (key value ...), got \"$given\""
  }
  dict for {k v} $given {
    if {![dict exists $spec $k]} {
      set allowed [expr {[dict size $spec] ? "allowed: [join [lsort [dict keys $spec]] {, }]" : "it takes no parameters"}]
      fail [list PARAM UNKNOWN $k] "$who: unknown parameter \"$k\"; $allowed"
    }
  }
  set out {}
  dict for {k s} $spec {
    if {[dict exists $given $k]} {
      set v [dict get $given $k]
    } elseif {[dict exists $s required] && [dict get $s required]} {
      fail [list PARAM MISSING $k] "$who: parameter \"$k\" is required ([dict get $s desc])"
    } else {
      set v [dict get $s default]
    }
    set type [dict get $s type]
    set range [_range $s]
    switch -- $type {
      double - int {
        set is [expr {$type eq "int" ? "integer" : "double"}]
        if {![string is $is -strict $v]} {
          fail [list PARAM TYPE $k] "$who: parameter $k=\"$v\" is not a[expr {$type eq "int" ? "n integer" : " number"}]; allowed $range"
        }
        if {[dict exists $s min] && $v < [dict get $s min] - 1e-9} {
          set why [expr {[dict exists $s rule] ? " ([dict get $s rule])" : ""}]
          fail [list PARAM RANGE $k] "$who: parameter $k=$v is below the minimum [dict get $s min]$why; allowed $range"
        }
        if {[dict exists $s max] && $v > [dict get $s max] + 1e-9} {
          fail [list PARAM RANGE $k] "$who: parameter $k=$v is above the maximum [dict get $s max]; allowed $range"
        }
        if {[dict exists $s grid]} {
          set g [nm [dict get $s grid]]
          set vn [expr {$v * 1000.0}]
          if {abs($vn - round($vn)) > 1e-6 || int(round($vn)) % $g} {
            fail [list PARAM GRID $k] "$who: parameter $k=$v is off the [dict get $s grid] um grid; allowed $range"
          }
        }
      }
      enum {
        if {$v ni [dict get $s values]} {
          fail [list PARAM ENUM $k] "$who: parameter $k=\"$v\" is not one of: [join [dict get $s values] {, }]"
        }
      }
      list {
        if {[catch {llength $v}]} {
          fail [list PARAM TYPE $k] "$who: parameter $k is not a well-formed list"
        }
      }
      name {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $v]} {
          fail [list PARAM NAME $k] "$who: parameter $k=\"$v\" is not a name (a letter, then letters, digits or _)"
        }
      }
      bool {
        if {![string is boolean -strict $v]} {
          fail [list PARAM TYPE $k] "$who: parameter $k=\"$v\" is not a boolean"
        }
      }
      default {
        fail [list PARAM SPEC $k] "$who: bad spec type \"$type\" for $k"
      }
    }
    dict set out $k $v
  }
  return $out
}

proc ::icary::_range {s} {
  set t [dict get $s type]
  if {$t eq "enum"} { return "one of [join [dict get $s values] {, }]" }
  if {$t eq "bool"} { return "0 or 1" }
  if {$t eq "name"} { return "a name" }
  if {$t eq "list"} { return "a list" }
  set lo -inf
  set hi inf
  if {[dict exists $s min]} { set lo [dict get $s min] }
  if {[dict exists $s max]} { set hi [dict get $s max] }
  set r "$lo..$hi"
  if {[dict exists $s grid]} { append r " on a [dict get $s grid] um grid" }
  if {$t eq "int"} { append r " (integer)" }
  return $r
}

# ::icary::writefile --  write text atomically (temp file + rename) so that no
# half-written output is ever left behind.
proc ::icary::writefile {path text} {
  file mkdir [file dirname $path]
  set tmp $path.tmp[pid]
  set f [open $tmp w]
  puts -nonewline $f $text
  close $f
  file rename -force $tmp $path
}

proc ::icary::readfile {path} {
  set f [open $path r]
  set t [read $f]
  close $f
  return $t
}

# ::icary::kvread --  the "key value" lines of a result file (a key: a
#   letter or _ then no blank; one space; the value, possibly empty) as a
#   dict key -> list of values, a repeated key keeping every value in order.
#   A missing file or a line not of that form is an error (code
#   {ICARY KV path}), never a skipped line.
proc ::icary::kvread {path} {
  if {![file readable $path]} { ::icary::fail [list ICARY KV $path] "[file tail $path] is missing ($path)" }
  set d [dict create]
  foreach l [split [string trimright [::icary::readfile $path] \n] \n] {
    if {![regexp {^([A-Za-z_]\S*)(?: (.*))?$} $l -> k v]} {
      ::icary::fail [list ICARY KV $path] "$path: cannot read the line \"$l\""
    }
    dict lappend d $k $v
  }
  return $d
}
