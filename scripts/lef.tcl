# scripts/lef.tcl -- Magic batch: write the library LEF with Magic's `lef write`.
#   ICARY_GDSDIR  where the cells' .mag files are (build/gds; written by scripts/cell.tcl)
#   ICARY_OUT     the merged LEF to write (one file, every cell of cells/cells.tcl)
# For each cell: read its .mag, set the LEF class/site/symmetry properties,
# set every port's class (direction) and use from cells/<func>/definition.tcl,
# `lef write` it to a scratch file, then keep its MACRO ... END block.  The
# merged file gets one VERSION/BUSBITCHARS/DIVIDERCHAR header and no dates,
# so regenerating it gives the same bytes (tests/views.test diffs it against
# the committed lef/sky130_icary_sc_hsr.lef).
#
# Pins: Magic writes each port on its label's layer; with -toplayer only the
# top layer of a port's net is pin geometry and the rest goes to OBS, as in the
# kit's hs LEF (rails on met1, li1 rails as OBS).  VPB is the nwell and VNB the
# pwell strip, as our frame draws them (tcl/icary/cell.tcl) and as the kit's
# hd LEF writes them; the hs tech LEF has no nwell/pwell layer, so OpenROAD
# keeps these two pins without geometry (it warns "undefined layer") -- which
# also keeps VPB (tied to KAPWR) off the VPWR rail (power-switch-facts.md 2b, b).
if {[catch {
  lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
  package require icary
  source [file join $::icary::root scripts lib build.tcl]
  source [file join $::icary::root cells cells.tcl]
  set gdsdir [::icary::build::env ICARY_GDSDIR]
  set out [::icary::build::env ICARY_OUT]

  # lef write options: -toplayer: a port's pin geometry only on the top layer
  # of its net, the rest goes to OBS (kit style: rails on met1, li1 rails as
  # OBS; a signal that reaches met1 is a met1 pin).  Not -hide: it wrote the
  # tap's met1 blockage 0.12 um short of the met1 in the GDS, and the router
  # then ran signals into it (block LVS short).  Not -pinonly: it leaves pin
  # and OBS pieces cut around each other.
  set options {logic {-toplayer} seq {-toplayer} switch {-toplayer} tie {-toplayer} tap {-toplayer}}

  # The hs tech LEF has no nwell/pwell layers: OpenROAD drops a whole OBS
  # block that names one (ODB-0176), losing its li1/met1 blockages.  Well
  # geometry is kept only in the VPB/VNB body pins (read, with a warning, as
  # pins without shapes); elsewhere (OBS, the tap's KAPWR pin, whose nwell
  # Magic includes because the well is tied to it) it is dropped.
  proc strip_wells {block} {
    set out {}
    set pin ""
    set skip 0
    foreach line [split $block \n] {
      if {[regexp {^  PIN (\S+)} $line -> pin]} {}
      if {[regexp {^  OBS} $line]} { set pin OBS }
      if {[regexp {^\s+LAYER (\S+) ;} $line -> layer]} {
        set skip [expr {$layer in {nwell pwell} && $pin ni {VPB VNB}}]
        if {$skip} continue
      } elseif {$skip && [regexp {^\s+(RECT|POLYGON)} $line]} {
        continue
      } else {
        set skip 0
      }
      lappend out $line
    }
    return [join $out \n]
  }

  # a definition.tcl sets `definition`; read it in a scratch namespace
  proc definition {func} {
    namespace eval ::icary::lefdef { variable definition }
    namespace eval ::icary::lefdef [list source [file join $::icary::root cells $func definition.tcl]]
    set d $::icary::lefdef::definition
    namespace delete ::icary::lefdef
    return $d
  }
  # LEF use of a power pin from its role in definition.tcl `power`
  proc poweruse {role} {
    switch -- $role {
      primary_power - backup_power - internal_power - nwell { return power }
      primary_ground - pwell { return ground }
      default { ::icary::fail [list LEF ROLE $role] "lef.tcl: unknown power role \"$role\"" }
    }
  }

  drc off
  snap internal
  addpath $gdsdir
  set tmp [file join [file dirname $out] lef.tmp]
  file delete -force $tmp
  file mkdir $tmp
  set macros ""
  # ICARY_LEFCELLS "cell func ...": these cells instead of the library's (the
  # canary banks' own cells, mk/bank.mk)
  set list $::icary::cells
  if {[info exists ::env(ICARY_LEFCELLS)] && $::env(ICARY_LEFCELLS) ne ""} {
    set list [concat {*}[lmap {c f} $::env(ICARY_LEFCELLS) {list $c $f min {}}]]
  }
  foreach {cell func mode params} $list {
    set def [definition $func]
    set class [dict get $def class]
    set pins [dict get $def pins]
    switch -- $class {
      logic - switch - seq { set lefclass CORE }
      tap { set lefclass "CORE WELLTAP" }
      tie {
        # tie-high drives "1", tie-low "0"
        set fns [lmap {p a} $pins {expr {[dict exists $a function] ? [dict get $a function] : ""}}]
        if {$fns eq {1}} { set lefclass "CORE TIEHIGH" } elseif {$fns eq {0}} { set lefclass "CORE TIELOW" } else {
          ::icary::fail [list LEF TIE $cell] "lef.tcl: $cell: tie cell with outputs \"$fns\" (want one pin of function 1 or 0)"
        }
      }
      default { ::icary::fail [list LEF CLASS $cell] "lef.tcl: $cell: unknown class \"$class\"" }
    }
    set mag [file join $gdsdir $cell.mag]
    if {![file exists $mag]} { ::icary::fail [list LEF NOMAG $cell] "lef.tcl: $mag does not exist (make cells)" }
    load $cell
    select top cell
    property LEFclass $lefclass
    property LEFsite unit
    property LEFsymmetry "X Y"
    # every port's class and use from the definition; a port of the layout
    # that the definition does not name keeps what the layout gave it
    # (scripts/lefcheck.tcl reports it)
    set want {}
    foreach {p a} $pins { dict set want $p [list [dict get $a direction] signal] }
    foreach {p role} [dict get $def power] { dict set want $p [list inout [poweruse $role]] }
    set have [::icary::build::labels]
    dict for {p cu} $want {
      if {$p ni $have} { ::icary::fail [list LEF NOPORT $cell $p] "lef.tcl: $cell: definition pin $p is not a port of the layout" }
      port $p class [lindex $cu 0]
      port $p use [lindex $cu 1]
    }
    set f [file join $tmp $cell.lef]
    lef write $f {*}[dict get $options $class]
    set text [::icary::readfile $f]
    if {![regexp "\n(MACRO $cell\n.*\nEND $cell)\n" $text -> block]} {
      ::icary::fail [list LEF WRITE $cell] "lef.tcl: $f has no MACRO $cell ... END $cell block"
    }
    append macros [strip_wells $block] \n\n
  }
  set hdr "# $::icary::library -- ICARY retention/standby cells on sky130 hs rows (site unit 0.48 x 3.33).\n"
  append hdr "# Written by Magic `lef write` (scripts/lef.tcl, `make lef`) from build/gds/<cell>.mag; do not edit.\n"
  append hdr "VERSION 5.7 ;\nBUSBITCHARS \"\[\]\" ;\nDIVIDERCHAR \"/\" ;\n\n"
  ::icary::writefile $out.tmp "$hdr${macros}END LIBRARY\n"
  file rename -force $out.tmp $out
  file delete -force $tmp
} msg opts]} {
  puts stderr "ERROR lef.tcl: $msg\n$::errorInfo"
  exit 1
}
exit 0
