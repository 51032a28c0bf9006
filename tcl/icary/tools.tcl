# tools.tcl -- ICARY wrappers that drive the EDA tools with exec (pure Tcl 8.6).
#
#   ::icary::tools::magic_drc   gds top report              -> {total N rules {why count ...}}
#   ::icary::tools::klayout_drc gds report ?top?            -> {total N rules {category count ...}}
#   ::icary::tools::extract     gds top outdir ?flat? ?rcnet? -> {lvs path rc path c path raw path pex check}
#   ::icary::tools::lvs         lspice lcell rspice rcell outprefix
#                               -> {match 0|1 reason text devices {n1 n2} nets {n1 n2}}
#   ::icary::tools::ngspice     deck ?required?             -> {name value ...}
#
# Rules kept here (see /work/shared/notes/toolchain-facts.md):
# - Every verdict is read from the report a tool writes, never from its exit
#   code: Magic, netgen and KLayout exit 0 on failure.  A missing or malformed
#   report is an error.  Stale reports are deleted before each run.
# - All paths handed to a tool are absolute (file normalize): KLayout writes a
#   relative report next to the input GDS.
# - Outputs appear atomically (temp name + rename) or not at all.
# - The wall time of the last call of each wrapper is kept in
#   ::icary::tools::last_ms(<proc>) (milliseconds).
# - Tool output is kept in a log next to the report (<report>.log) for
#   diagnosis; error messages quote its tail.

namespace eval ::icary::tools {
  variable scripts [file join $::icary::root scripts]
  variable last_ms
  array set last_ms {}
}

# ---------------------------------------------------------------- helpers

# _pdk --  absolute path under $PDK_ROOT/sky130A; fails if PDK_ROOT is unset
# or the file is missing.
proc ::icary::tools::_pdk {who rel} {
  if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    ::icary::fail [list TOOLS ENV PDK_ROOT] "$who: environment variable PDK_ROOT is not set (expected the open_pdks root holding sky130A)"
  }
  set p [file join $::env(PDK_ROOT) sky130A $rel]
  if {![file readable $p]} {
    ::icary::fail [list TOOLS PDK $rel] "$who: PDK file $p is missing or unreadable"
  }
  return $p
}

# ::icary::tools::models --
#   The path of a MOSFET-only model file for one section (tt, ss, ...) of
#   the kit's combined sky130.lib.spice, to .include: the section's .param
#   lines and its .include lines of continuous/parameters_*, models_global
#   and models_fet, by absolute path into $PDK_ROOT; the bjt, diode,
#   resistor, capacitor and legacy (corners/, rescap/) includes are left
#   out.  ngspice spends about 5 s a deck on the whole library (and 1 s on a
#   .lib file holding every section), 0.1 s on this file, with the same
#   device currents (tests/tools.test).  A netlist with a device outside
#   models_fet fails loudly (unknown subcircuit), but for the kit's diodes
#   (sky130_fd_pr__diode_*, the antenna diodes of a routed domain): with
#   one among the NETLISTS the section's models_diodes is included too
#   (the file then ends in _diodes), and for its resistors
#   (sky130_fd_pr__res_*, the poly resistor of the kit's conb_1): its
#   models_resistors (the name then ends in _res).  Written once,
#   atomically, to build/models/sky130_fet_<section>.spice.
#   NETLISTS (optional): the netlists the deck includes.  models_fet is
#   then replaced by its binned subset (::icary::tools::binned): in each
#   device subcircuit only the .model bins whose W/L box holds a device of
#   that name in the netlists.  Every subcircuit instance expands every bin
#   of its subcircuit (the bins' rsh and the instance's delvto depend on
#   its W, L and nf), 48 a device, and ngspice re-processes each copy at
#   every analysis: on the whole library a netlist of 44 devices spends
#   0.5 s loading, the block's 1280 devices 50 s.  The device a bin gives is
#   the same card either way, so the figures are the same to the last bit
#   (tests/tools.test compares a DC sweep's data and a transient's results).
#   The file is build/models/sky130_fet_<section>_<key>.spice, the subset
#   outside the repository (::icary::tools::cachedir).  A mismatch section
#   (<section>_mm) is never binned: its Monte-Carlo draws (AGAUSS in the
#   device subcircuits) came out in another order with fewer bins, and the
#   seeded samples of reports/mismatch-ci.txt moved (srdfxtp_1 hold-1 mean
#   72.5 -> 66.5 mV); the samples must stay those of the seed.
proc ::icary::tools::models {section {netlists {}}} {
  set who ::icary::tools::models
  set src [_pdk $who libs.tech/combined/sky130.lib.spice]
  set dir [file dirname $src]
  set t "* MOSFET-only part of section $section of $src (written by ::icary::tools::models)\n"
  set in 0
  set found 0
  set secs {}
  set fet ""
  foreach line [split [::icary::readfile $src] \n] {
    if {[regexp {^\.lib\s+(\S+)\s*$} $line -> sec]} {
      lappend secs $sec
      set in [expr {$sec eq $section}]
      if {$in} { set found 1 }
      continue
    }
    if {[regexp {^\.endl} $line]} { set in 0; continue }
    if {!$in} continue
    if {[regexp {^\.param\s} $line]} { append t "$line\n"; continue }
    if {[regexp {^\.include\s+(continuous/(parameters_[a-z_]+|models_global|models_fet)\.spice)\s*$} $line -> rel]} {
      set path [file join $dir $rel]
      if {[llength $netlists] && [string match */models_fet.spice $rel] && ![string match *_mm $section]} {
        set path [binned $path $netlists]
        set fet [file rootname [file tail $path]]
      }
      append t ".include \"$path\"\n"
    }
  }
  if {!$found} {
    ::icary::fail [list TOOLS MODELS $section] "$who: no section \"$section\" in $src; allowed: [join $secs {, }]"
  }
  # a netlist with the kit's diodes (a routed domain's antenna diodes) or
  # resistors (the poly resistor of the kit's tie cell conb_1, kept by a
  # routed domain's extraction): the section's models of that kind too
  # (the resistors' parameters are the section's parameters_res_* above)
  set name_extra ""
  foreach {dev models tag} {diode models_diodes _diodes res models_resistors _res} {
    set has 0
    foreach n $netlists {
      if {[file isfile $n] && [regexp "\\ysky130_fd_pr__${dev}_" [::icary::readfile $n]]} { set has 1; break }
    }
    if {$has} {
      append t ".include \"[file join $dir continuous $models.spice]\"\n"
      append name_extra $tag
    }
  }
  set name sky130_fet_$section
  if {$fet ne ""} { append name _[lindex [split $fet _] end] }
  append name $name_extra
  set out [file join $::icary::root build models $name.spice]
  if {![file isfile $out] || [::icary::readfile $out] ne $t} { ::icary::writefile $out $t }
  return $out
}

# ::icary::tools::cachedir --  a folder outside the repository for files
#   derived from the kit at run time (a filtered copy of kit text must not
#   lie in the project's tree): $ICARY_CACHE, else icary-cache-<user> in
#   $TMPDIR or /tmp.  Files there are named by their content and written
#   atomically, so parallel jobs and clones can share it.
proc ::icary::tools::cachedir {} {
  if {[info exists ::env(ICARY_CACHE)] && $::env(ICARY_CACHE) ne ""} {
    set d $::env(ICARY_CACHE)
  } else {
    set tmp [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
    set d [file join $tmp icary-cache-$::tcl_platform(user)]
  }
  file mkdir $d
  return [file normalize $d]
}

# ::icary::tools::devices --  the kit devices of netlist files: dict
#   subckt -> list of {w l nf} (numbers as written, microns), from every
#   instance line (X...) whose subcircuit is sky130_fd_pr__*; "*" for w or
#   l when a value is not a plain number (every bin is kept then).
proc ::icary::tools::devices {netlists} {
  set devs [dict create]
  foreach nl $netlists {
    set text [string map [list "\n+" " "] [::icary::readfile $nl]]
    foreach l [split $text \n] {
      if {![regexp -nocase {^\s*x} $l]} continue
      set toks [regexp -all -inline {\S+} $l]
      set m ""
      set p [dict create w * l * nf 1]
      foreach tk [lrange $toks 1 end] {
        if {[regexp {^([A-Za-z_]+)=(.*)$} $tk -> k v]} {
          set k [string tolower $k]
          if {$k in {w l nf}} { dict set p $k [expr {[string is double -strict $v] ? $v : "*"}] }
        }
      }
      # the subcircuit: the last token that is not a parameter
      foreach tk [lreverse [lrange $toks 1 end]] {
        if {![string match *=* $tk]} { set m $tk; break }
      }
      if {![string match -nocase sky130_fd_pr__* $m]} continue
      dict lappend devs $m [list [dict get $p w] [dict get $p l] [dict get $p nf]]
    }
  }
  dict for {m v} $devs { dict set devs $m [lsort -unique $v] }
  return $devs
}

# ::icary::tools::_fetindex --  models_fet.spice as a list of pieces
#   {text subckt lmin lmax wmin wmax} (bounds "" for anything but a .model
#   card inside a subcircuit with all four), read once a process.
proc ::icary::tools::_fetindex {file} {
  variable fetindex
  if {[info exists fetindex($file)]} { return $fetindex($file) }
  set lines [split [::icary::readfile $file] \n]
  set pieces {}
  set sub ""
  set n [llength $lines]
  set i 0
  set plain {}
  while {$i < $n} {
    set l [lindex $lines $i]
    if {[regexp -nocase {^\.model\s} $l] && $sub ne ""} {
      if {[llength $plain]} { lappend pieces [list [join $plain \n] $sub {} {} {} {}]; set plain {} }
      set card [list $l]
      incr i
      while {$i < $n && [string index [lindex $lines $i] 0] eq "+"} { lappend card [lindex $lines $i]; incr i }
      set txt [join $card \n]
      set b {}
      foreach k {lmin lmax wmin wmax} {
        if {[regexp -nocase "\\m$k\\s*=\\s*(\[-+0-9.eE\]+)" $txt -> v] && [string is double -strict $v]} { lappend b $v }
      }
      if {[llength $b] != 4} { set b {{} {} {} {}} }
      lappend pieces [list $txt $sub {*}$b]
      continue
    }
    if {[regexp -nocase {^\.subckt\s+(\S+)} $l -> s]} { set sub $s }
    if {[regexp -nocase {^\.ends} $l]} { set sub "" }
    lappend plain $l
    incr i
  }
  if {[llength $plain]} { lappend pieces [list [join $plain \n] "" {} {} {} {}] }
  set fetindex($file) $pieces
  return $pieces
}

# ::icary::tools::binned --
#   The binned subset of models_fet.spice (FILE) for the devices of
#   NETLISTS: every line kept but the .model cards of a device subcircuit
#   whose W/L box (lmin <= L <= lmax, wmin <= W <= wmax, bounds widened by
#   1e-9 relative; W the drawn width and the width per finger, microns
#   scaled by 1e-6 as the kit's .option scale) holds no device of that
#   subcircuit: a superset of the bins ngspice can pick, in the kit's
#   order.  A subcircuit no netlist uses keeps no bin; one with a device
#   whose W or L is not a number keeps all.  Returns the path of the file
#   in cachedir (named by a CRC of its text; written atomically, reused
#   when its text is the same).
proc ::icary::tools::binned {file netlists} {
  set devs [devices $netlists]
  set out {}
  set kept 0
  foreach pc [_fetindex $file] {
    lassign $pc txt sub lmin lmax wmin wmax
    if {$lmin eq ""} { lappend out $txt; continue }
    set keep 0
    if {[dict exists $devs $sub]} {
      foreach d [dict get $devs $sub] {
        lassign $d w l nf
        if {$w eq "*" || $l eq "*"} { set keep 1; break }
        set L [expr {$l * 1e-6}]
        foreach W [list [expr {$w * 1e-6}] [expr {$w * 1e-6 / max(1.0, double($nf))}]] {
          if {$L >= $lmin * (1 - 1e-9) && $L <= $lmax * (1 + 1e-9) && $W >= $wmin * (1 - 1e-9) && $W <= $wmax * (1 + 1e-9)} {
            set keep 1
          }
        }
        if {$keep} break
      }
    }
    if {$keep} { lappend out $txt; incr kept }
  }
  set text "* binned subset of $file for [dict size $devs] device types, $kept bins (::icary::tools::binned)\n[join $out \n]\n"
  set crc [format %08x [zlib crc32 $text]]
  set path [file join [cachedir] models_fet_$crc.spice]
  if {![file isfile $path] || [::icary::readfile $path] ne $text} { ::icary::writefile $path $text }
  return $path
}

# _infile --  normalize an input file argument; fail if unreadable.
proc ::icary::tools::_infile {who arg path what} {
  if {$path eq ""} {
    ::icary::fail [list TOOLS ARG $arg] "$who: argument $arg is empty; expected $what"
  }
  set p [file normalize $path]
  if {![file isfile $p] || ![file readable $p]} {
    ::icary::fail [list TOOLS ARG $arg] "$who: argument $arg=\"$path\" is not a readable file; expected $what"
  }
  return $p
}

# _name --  check a cell name argument (non-empty, no whitespace).
proc ::icary::tools::_name {who arg name} {
  if {$name eq "" || [regexp {\s} $name]} {
    ::icary::fail [list TOOLS ARG $arg] "$who: argument $arg=\"$name\" is not a cell name; expected a non-empty name without spaces"
  }
  return $name
}

# _outfile --  normalize an output path; create its directory.
proc ::icary::tools::_outfile {who arg path what} {
  if {$path eq ""} {
    ::icary::fail [list TOOLS ARG $arg] "$who: argument $arg is empty; expected $what"
  }
  set p [file normalize $path]
  if {[file isdirectory $p]} {
    ::icary::fail [list TOOLS ARG $arg] "$who: argument $arg=\"$path\" is a directory; expected $what"
  }
  file mkdir [file dirname $p]
  return $p
}

# _run --  run a command (list) with stdin from /dev/null, stdout+stderr
# captured; optional env overrides (dict) and working directory.  The output
# is written to log (atomically).  Returns {rc N out text ms M}; never raises
# for a non-zero exit (the caller decides).
proc ::icary::tools::_run {who cmd log {envs {}} {cwd ""}} {
  set saved {}
  # No make jobserver for the tools: they run one job each and must not
  # take part in (or block on) the parent make's jobserver.
  foreach k {MAKEFLAGS MFLAGS MAKELEVEL} {
    if {![dict exists $envs $k]} { dict set envs $k "" }
  }
  dict for {k v} $envs {
    if {[info exists ::env($k)]} { dict set saved $k $::env($k) }
    if {$v eq "" && $k in {MAKEFLAGS MFLAGS MAKELEVEL}} {
      unset -nocomplain ::env($k)
    } else {
      set ::env($k) $v
    }
  }
  set here [pwd]
  set t0 [clock milliseconds]
  try {
    if {$cwd ne ""} { cd $cwd }
    set rc 0
    if {[catch {exec -ignorestderr -- {*}$cmd </dev/null 2>@1} out opts]} {
      set ec [dict get $opts -errorcode]
      if {[lindex $ec 0] eq "CHILDSTATUS"} {
        set rc [lindex $ec 2]
      } elseif {[lindex $ec 0] eq "POSIX"} {
        ::icary::fail [list TOOLS EXEC [lindex $cmd 0]] "$who: cannot run [lindex $cmd 0]: $out"
      } else {
        set rc -1
      }
    }
  } finally {
    cd $here
    dict for {k v} $envs {
      if {[dict exists $saved $k]} { set ::env($k) [dict get $saved $k] } else { unset -nocomplain ::env($k) }
    }
  }
  set ms [expr {[clock milliseconds] - $t0}]
  if {$log ne ""} { ::icary::writefile $log $out\n }
  _costline $cmd $cwd $t0 $ms
  return [dict create rc $rc out $out ms $ms]
}

# _costline --  under make test (ICARY_COSTLOG and ICARY_COST_TARGET, set
# by scripts/costsh) append "tool TARGET NAME START END DIR LASTARG" for a
# tool run: which make target ran which tool and for how long (the cost
# report, tcl/icary/cost.tcl, whose tool list it uses; make bench re-runs
# the slowest ngspice decks).
proc ::icary::tools::_costline {cmd cwd t0 ms} {
  if {![info exists ::env(ICARY_COSTLOG)] || ![info exists ::env(ICARY_COST_TARGET)]} return
  set name ""
  foreach w $cmd {
    set w [file tail $w]
    if {$w in $::icary::cost::tools} { set name $w; break }
  }
  if {$name eq ""} return
  set dir [file normalize [expr {$cwd eq "" ? [pwd] : $cwd}]]
  set line [format "tool %s %s %.3f %.3f %s %s" $::env(ICARY_COST_TARGET) $name \
      [expr {$t0 / 1000.0}] [expr {($t0 + $ms) / 1000.0}] $dir [lindex $cmd end]]
  # one short write with O_APPEND: lines of parallel jobs never interleave
  set f [open $::env(ICARY_COSTLOG) {WRONLY APPEND CREAT}]
  puts -nonewline $f "[string map {\n { }} $line]\n"
  close $f
}

# _tail --  last n lines of a text (for error messages).
proc ::icary::tools::_tail {text {n 8}} {
  return [join [lrange [split [string trimright $text] \n] end-[expr {$n - 1}] end] \n]
}

proc ::icary::tools::_magic {who script envs log {cwd ""}} {
  variable scripts
  set rcfile [_pdk $who libs.tech/magic/sky130A.magicrc]
  set sf [file join $scripts $script]
  return [_run $who [list magic -dnull -noconsole -rcfile $rcfile $sf] $log $envs $cwd]
}

# _magic_pinned --
#   Run a Magic script so that its output depends on its inputs only.
#   Magic sums parasitic capacitances in an order that follows its heap
#   layout: with address-space randomisation on, two extractions of the
#   same GDS in the same directory printed one capacitor as 1.70989f and
#   1.7099f; with it off, an environment 300 bytes longer (a longer
#   MAKEFLAGS) or a working directory 16 characters longer changed the
#   netlist again.  So Magic runs here with randomisation off (setarch -R),
#   an environment of fixed content (env -i: PATH, HOME, PDK_ROOT, PDK and
#   the given variables only), in a fresh directory of fixed length
#   (/tmp/icary-magic.XXXXXXXX, whatever TMPDIR says) that holds the script
#   as magic.tcl and copies of the inputs: every name Magic sees is the same
#   in any checkout.  Afterwards the files Magic wrote move to outdir and
#   the directory goes.  Where setarch -R is refused (some containers forbid
#   it) Magic runs without it and the log's first line says so; results can
#   then differ in the 5th digit between runs.
# Arguments:
#   script  script under scripts/
#   envs    dict of variables for it (names relative to its directory)
#   log     log file ("" = none)
#   outdir  directory that receives what Magic wrote
#   inputs  dict {name file}: file is copied in as name
# Results: as _run.
proc ::icary::tools::_magic_pinned {who script envs log outdir {inputs {}}} {
  variable scripts
  variable pinned
  set rcfile [_pdk $who libs.tech/magic/sky130A.magicrc]
  set magic [lindex [auto_execok magic] 0]
  if {$magic eq ""} {
    ::icary::fail [list TOOLS EXEC magic] "$who: cannot run magic: not on PATH"
  }
  if {![info exists pinned]} {
    set arch [exec uname -m]
    set pinned [expr {[catch {exec setarch $arch -R true 2>@1}] ? {} : [list setarch $arch -R]}]
  }
  set e [list PATH [file dirname $magic]:/usr/bin:/bin HOME /tmp]
  foreach k {PDK_ROOT PDK} {
    if {[info exists ::env($k)]} { lappend e $k $::env($k) }
  }
  dict for {k v} $envs { lappend e $k $v }
  set cmd [list env -i {*}[lmap {k v} $e {string cat $k = $v}] \
      {*}$pinned $magic -dnull -noconsole -rcfile $rcfile magic.tcl]
  file mkdir $outdir
  set tmp [exec mktemp -d /tmp/icary-magic.XXXXXXXX]
  try {
    file copy [file join $scripts $script] [file join $tmp magic.tcl]
    dict for {n f} $inputs { file copy $f [file join $tmp $n] }
    set r [_run $who $cmd "" {} $tmp]
    foreach f [glob -nocomplain -tails -directory $tmp *] {
      if {$f eq "magic.tcl" || [dict exists $inputs $f]} { continue }
      file rename -force [file join $tmp $f] [file join $outdir $f]
    }
  } finally {
    file delete -force $tmp
  }
  if {$pinned eq ""} {
    dict set r out "NOTE: setarch -R refused here; Magic ran with address randomisation on\n[dict get $r out]"
  }
  if {$log ne ""} { ::icary::writefile $log [dict get $r out]\n }
  return $r
}

# ---------------------------------------------------------------- Magic DRC

# ::icary::tools::magic_drc --
#   Full Magic DRC (style drc(full)) of cell top of a GDS file, counted in
#   hierarchical context (errors inside subcell instances included; see
#   scripts/magic_drc.tcl for how `drc listall why` is used).
# Arguments:
#   gds     GDS file (any path; normalized to absolute)
#   top     top cell name in that GDS
#   report  report file to write: "total N" then "count<TAB>why" lines
#   flat    optional, 1 = flatten the top first (slower cross-check)
# Results: dict {total N rules {why count ...}}
# Errors: bad arguments; Magic failed (exit != 0); report missing or
#   malformed, or its total differs from the sum of the rule lines.
proc ::icary::tools::magic_drc {gds top report {flat 0}} {
  variable last_ms
  set who ::icary::tools::magic_drc
  set gds [_infile $who gds $gds "a GDS file"]
  _name $who top $top
  set report [_outfile $who report $report "a report file path"]
  if {![string is boolean -strict $flat]} {
    ::icary::fail [list TOOLS ARG flat] "$who: argument flat=\"$flat\" is not a boolean; expected 0 or 1"
  }
  file delete -force $report
  set r [_magic $who magic_drc.tcl \
      [dict create ICARY_GDS $gds ICARY_TOP $top ICARY_REPORT $report ICARY_FLAT [expr {$flat ? 1 : 0}]] \
      $report.log]
  set last_ms(magic_drc) [dict get $r ms]
  if {[dict get $r rc] != 0} {
    file delete -force $report
    ::icary::fail [list TOOLS MAGIC RC] "$who: Magic failed on $gds top $top (exit [dict get $r rc]):\n[_tail [dict get $r out]]"
  }
  return [_parse_magic_report $who $report]
}

proc ::icary::tools::_parse_magic_report {who report} {
  if {![file isfile $report]} {
    ::icary::fail [list TOOLS REPORT MISSING] "$who: Magic wrote no report $report (see $report.log)"
  }
  set lines [split [string trimright [::icary::readfile $report] \n] \n]
  if {![regexp {^total (\d+)$} [lindex $lines 0] -> total]} {
    ::icary::fail [list TOOLS REPORT FORMAT] "$who: report $report line 1 is \"[lindex $lines 0]\"; expected \"total N\""
  }
  set rules [dict create]
  set sum 0
  set ln 1
  foreach l [lrange $lines 1 end] {
    incr ln
    if {![regexp {^(\d+)\t(.+)$} $l -> n why]} {
      ::icary::fail [list TOOLS REPORT FORMAT] "$who: report $report line $ln is \"$l\"; expected \"count<TAB>why\""
    }
    dict incr rules $why $n
    incr sum $n
  }
  if {$sum != $total} {
    ::icary::fail [list TOOLS REPORT FORMAT] "$who: report $report says total $total but its rule lines sum to $sum"
  }
  return [dict create total $total rules $rules]
}

# ---------------------------------------------------------------- KLayout DRC

# ::icary::tools::klayout_drc --
#   KLayout DRC with the PDK deck sky130A_mr.drc, FEOL + BEOL + off-grid.
# Arguments:
#   gds     GDS file
#   report  lyrdb file to write (temp name while KLayout runs, then renamed)
#   top     optional top cell (default: the deck's choice, the GDS top cell)
#   thr     optional thread count (default 2)
# Results: dict {total N rules {category count ...}}; N counts <item>s.
# Errors: bad arguments; no lyrdb written; the lyrdb lists no rule categories
#   ("checked nothing": the deck ran no rules); top_cell mismatch.
proc ::icary::tools::klayout_drc {gds report {top ""} {thr 2}} {
  return [lindex [klayout_drc_batch [list [list $gds $report $top]] $thr] 0]
}

# ::icary::tools::klayout_drc_batch --
#   klayout_drc of several layouts in one KLayout process
#   (scripts/klayout_drc_batch.rb runs the deck, as it is, on each in turn:
#   KLayout's start-up, about 6 s, is paid once).
# Arguments:
#   jobs  list of {gds report ?top?} as klayout_drc's arguments
#   thr   thread count of every run (default 1)
# Results: list of klayout_drc results, in the order of jobs.
# Errors: as klayout_drc, for the first job that fails; a report of a job
#   that failed is not left behind.
proc ::icary::tools::klayout_drc_batch {jobs {thr 1}} {
  variable last_ms
  variable scripts
  set who ::icary::tools::klayout_drc
  if {![llength $jobs]} {
    ::icary::fail [list TOOLS ARG jobs] "$who: no layouts to check"
  }
  if {![string is integer -strict $thr] || $thr < 1} {
    ::icary::fail [list TOOLS ARG thr] "$who: argument thr=\"$thr\" is not a positive integer"
  }
  set deck [_pdk $who libs.tech/klayout/drc/sky130A_mr.drc]
  set todo {}
  set lines {}
  foreach j $jobs {
    lassign $j gds report top
    set gds [_infile $who gds $gds "a GDS file"]
    set report [_outfile $who report $report "a .lyrdb report file path"]
    if {$top ne ""} { _name $who top $top }
    file delete -force $report
    set tmp $report.tmp[pid].lyrdb
    file delete -force $tmp
    lappend todo [list $gds $report $top $tmp]
    lappend lines "$gds $tmp [expr {$top eq "" ? "-" : $top}]"
  }
  set jf [lindex $todo 0 1].jobs[pid].txt
  ::icary::writefile $jf "[join $lines \n]\n"
  set cmd [list klayout -b -r [file join $scripts klayout_drc_batch.rb] -rd deck=$deck -rd jobs=$jf \
      -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=$thr]
  set res {}
  try {
    set r [_run $who $cmd [lindex $todo 0 1].log]
    set last_ms(klayout_drc) [dict get $r ms]
    foreach t $todo {
      lassign $t gds report top tmp
      if {![file isfile $tmp]} {
        ::icary::fail [list TOOLS REPORT MISSING] "$who: KLayout wrote no report for $gds (exit [dict get $r rc]):\n[_tail [dict get $r out]]"
      }
      lappend res [_parse_lyrdb $who $tmp $gds $top]
    }
    foreach t $todo { file rename -force [lindex $t 3] [lindex $t 1] }
  } finally {
    file delete -force $jf
    foreach t $todo { file delete -force [lindex $t 3] }
  }
  return $res
}

proc ::icary::tools::_parse_lyrdb {who file gds top} {
  set x [::icary::readfile $file]
  if {![regexp {<report-database>} $x] || ![regexp {</report-database>} $x]} {
    ::icary::fail [list TOOLS REPORT FORMAT] "$who: $file is not a complete KLayout report database"
  }
  # Plain index scanning: Tcl's non-greedy regexps over the whole file take
  # seconds on a 40 kB lyrdb (measured 3 s), so no (.*?) here.
  set ci [string first <categories> $x]
  set ii [string first <items> $x]
  if {$ii < 0} { set ii [string length $x] }
  # Rule categories the deck declared (= rules it ran).
  set ncat 0
  if {$ci >= 0 && $ci < $ii} {
    set ncat [regexp -all {<category>\s*<name>} [string range $x $ci $ii]]
  }
  if {$ncat == 0} {
    ::icary::fail [list TOOLS KLAYOUT NOTHING] "$who: KLayout DRC of $gds checked nothing (0 rule categories in the report; were feol/beol passed?)"
  }
  if {$top ne "" && [regexp {<top-cell>([^<]*)</top-cell>} $x -> tc] && $tc ne $top} {
    ::icary::fail [list TOOLS KLAYOUT TOP] "$who: report top cell \"$tc\" is not the requested top \"$top\""
  }
  set rules [dict create]
  set total 0
  set i [string first <item> $x $ii]
  while {$i >= 0} {
    set j [string first </item> $x $i]
    if {$j < 0} {
      ::icary::fail [list TOOLS REPORT FORMAT] "$who: an <item> in $file is not closed"
    }
    if {![regexp {<category>([^<]*)</category>} [string range $x $i $j] -> cat]} {
      ::icary::fail [list TOOLS REPORT FORMAT] "$who: an <item> in $file has no <category>"
    }
    set cat [string trim $cat ']
    dict incr rules $cat
    incr total
    set i [string first <item> $x $j]
  }
  return [dict create total $total rules $rules]
}

# ---------------------------------------------------------------- extraction

# ::icary::tools::extract --
#   Magic extraction of cell top of a GDS file: an LVS netlist (devices +
#   connectivity) and, unless rcnet is 0, an RC netlist with each
#   capacitance counted once (tcl/icary/pex.tcl: the C-only extraction's
#   capacitors spread over the extresist netlist's resistor networks,
#   supply resistance shorted per ::icary::pex::ideal), checked against
#   the C-only extraction before it is returned (::icary::pex::check at
#   the tolerance of spec/targets.tcl pex_net).
# Arguments:
#   gds     GDS file
#   top     top cell
#   outdir  output directory (conventionally build/ext/<top>); netlists go to
#           outdir/<top>.lvs.spice and outdir/<top>.rc.spice (also
#           <top>.c.spice, C only, and <top>.rcraw.spice, Magic's extresist
#           netlist as written), Magic's .ext/.sim/.nodes/.res.ext files to
#           outdir/work/
#   flat    optional, 1 = write the LVS netlist flat (hierarchy off)
#   rcnet   optional, 0 = the LVS netlist only (rc is then "")
# Results: dict {lvs <abs path> rc <abs path> c <abs path> raw <abs path>
#   pex <check result>}
# Errors: bad arguments; Magic failed; a netlist missing or without a
#   .subckt <top>; the RC netlist's capacitances differ from the C-only
#   extraction's.
proc ::icary::tools::extract {gds top outdir {flat 0} {rcnet 1}} {
  variable last_ms
  set who ::icary::tools::extract
  set gds [_infile $who gds $gds "a GDS file"]
  _name $who top $top
  if {$outdir eq ""} {
    ::icary::fail [list TOOLS ARG outdir] "$who: argument outdir is empty; expected a directory (e.g. build/ext/<top>)"
  }
  set outdir [file normalize $outdir]
  if {[file exists $outdir] && ![file isdirectory $outdir]} {
    ::icary::fail [list TOOLS ARG outdir] "$who: argument outdir=\"$outdir\" is a file; expected a directory"
  }
  set work [file join $outdir work]
  file delete -force $work
  file mkdir $work
  set lvs [file join $outdir $top.lvs.spice]
  set cnet [file join $outdir $top.c.spice]
  set raw [file join $outdir $top.rcraw.spice]
  set rc [file join $outdir $top.rc.spice]
  set all [list $lvs $cnet $raw $rc]
  file delete -force {*}$all
  # Magic sees relative names only (see _magic_pinned)
  set r [_magic_pinned $who magic_extract.tcl \
      [dict create ICARY_GDS in.gds ICARY_TOP $top ICARY_WORKDIR . ICARY_LVS lvs.spice ICARY_C c.spice \
        ICARY_RC rcraw.spice ICARY_FLAT [expr {$flat ? 1 : 0}] ICARY_RCNET [expr {$rcnet ? 1 : 0}]] \
      [file join $outdir $top.extract.log] $work [dict create in.gds $gds]]
  set last_ms(extract) [dict get $r ms]
  if {[dict get $r rc] != 0} {
    file delete -force {*}$all
    ::icary::fail [list TOOLS MAGIC RC] "$who: Magic extraction failed on $gds top $top (exit [dict get $r rc]):\n[_tail [dict get $r out]]"
  }
  set want [list lvs $lvs lvs.spice]
  if {$rcnet} { lappend want c $cnet c.spice raw $raw rcraw.spice }
  foreach {k p f} $want {
    if {[file isfile [file join $work $f]]} { file rename -force [file join $work $f] $p }
    if {![file isfile $p]} {
      file delete -force {*}$all
      ::icary::fail [list TOOLS EXTRACT MISSING] "$who: Magic wrote no $k netlist $p"
    }
    if {![regexp -line "^\\.subckt [string map {. \\.} $top](\\s|\$)" [::icary::readfile $p]]} {
      file delete -force {*}$all
      ::icary::fail [list TOOLS EXTRACT FORMAT] "$who: $k netlist $p has no .subckt $top"
    }
  }
  if {!$rcnet} { return [dict create lvs $lvs rc "" c "" raw "" pex {}] }
  set ctext [::icary::readfile $cnet]
  set ports [dict get [::icary::pex::parse $ctext "C-only netlist of $top"] ports]
  set text [canonical_caps [::icary::pex::compose [::icary::readfile $raw] $ctext [::icary::pex::ideal $top $ports]]]
  set chk [::icary::pex::check $text $ctext [::icary::pex::tolerance]]
  if {![dict get $chk ok]} {
    file delete -force $rc
    ::icary::fail [list TOOLS EXTRACT PEX $top] "$who: the RC netlist of $top does not hold the C-only extraction's capacitances:\n  [join [lrange [dict get $chk bad] 0 9] "\n  "]"
  }
  ::icary::writefile $rc.tmp $text
  file rename -force $rc.tmp $rc
  return [dict create lvs $lvs rc $rc c $cnet raw $raw pex $chk]
}

# a capacitance value ("1.70989f", "0.0058f", "-0", "2.1e-3f") to 3
# significant digits, its unit suffix kept; anything else unchanged
proc ::icary::tools::_cap3 {v} {
  if {![regexp {^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$} $v -> n u]} { return $v }
  if {![string is double -strict $n]} { return $v }
  if {$n == 0} { return 0$u }
  return [format %.3g $n]$u
}

# ::icary::tools::canonical_caps --
#   Magic writes the capacitor lines of an RC netlist in an order that
#   changes from run to run (same set of capacitors), and ngspice's answers
#   move in the 6th digit with the order.  Within each .subckt the C lines
#   are rewritten with the two nodes in sorted order, sorted, renumbered
#   C0..Cn-1, and put where the first C line was.  Their values are
#   rounded to 3 significant digits (0.1-1 %, far inside the extraction's
#   own accuracy).  Magic's last digits follow its heap layout (see
#   _magic_pinned): srdfxtpc1s1_1 gave 1.70989f in one run and 1.7099f in
#   another from the same GDS, which moved a setup bisection and failed the
#   Liberty equality check at tolerance 0.  extract now pins the layout, so
#   the netlist repeats byte for byte; the rounding stays as a second guard
#   where setarch -R is refused (it makes a flip rarer, not impossible).
#   Nothing else changes.
# Arguments: text  netlist text
# Results: the canonical text
proc ::icary::tools::canonical_caps {text} {
  set out {}
  set caps {}
  set at -1
  foreach line [split $text \n] {
    if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+(.*)$} $line -> a b v]} {
      if {$at < 0} { set at [llength $out]; lappend out {} }
      if {[string compare $a $b] > 0} { lassign [list $b $a] a b }
      lappend caps [list $a $b [_cap3 $v]]
      continue
    }
    if {[string match .ends* $line] && $at >= 0} {
      set i 0
      set cl [lmap c [lsort -dictionary $caps] {
        set l "C$i [join $c { }]"; incr i; set l
      }]
      lset out $at [join $cl \n]
      set caps {}
      set at -1
    }
    lappend out $line
  }
  return [join $out \n]
}

# ---------------------------------------------------------------- LVS

# ::icary::tools::lvs --
#   netgen LVS with the PDK setup file, text + JSON reports.
# Arguments:
#   layout_spice layout_cell  layout netlist and its cell
#   ref_spice ref_cell        reference netlist and its cell
#   outprefix                 reports go to <outprefix>.out and <outprefix>.json
# Results: dict {match 0|1 reason text devices {n1 n2} nets {n1 n2}}
#   match is 1 only if the LAST "Final result:" line says "Circuits match
#   uniquely.", no "Property errors were found." appears, and the JSON's top
#   cell has empty badnets/badelements/properties and no unmatched pins.
#   devices/nets are from the last "Number of devices/nets:" lines (top cell).
# Errors: bad arguments; netgen produced no "Final result:" (no verdict).
proc ::icary::tools::lvs {layout_spice layout_cell ref_spice ref_cell outprefix} {
  variable last_ms
  set who ::icary::tools::lvs
  set ls [_infile $who layout_spice $layout_spice "a SPICE netlist"]
  _name $who layout_cell $layout_cell
  set rs [_infile $who ref_spice $ref_spice "a SPICE netlist"]
  _name $who ref_cell $ref_cell
  set prefix [_outfile $who outprefix $outprefix "an output path prefix"]
  set setup [_pdk $who libs.tech/netgen/sky130A_setup.tcl]
  set out $prefix.out
  set json $prefix.json
  file delete -force $out $json
  set r [_run $who [list netgen -batch lvs "$ls $layout_cell" "$rs $ref_cell" $setup $out -json] $prefix.log]
  set last_ms(lvs) [dict get $r ms]
  if {![file isfile $out]} {
    ::icary::fail [list TOOLS LVS MISSING] "$who: netgen wrote no report $out (exit [dict get $r rc]):\n[_tail [dict get $r out]]"
  }
  set text [::icary::readfile $out]
  set finals [regexp -all -inline -line {^Final result:\s*(.*)$} $text]
  if {![llength $finals]} {
    ::icary::fail [list TOOLS LVS NOVERDICT] "$who: netgen report $out has no \"Final result:\" line (cells $layout_cell / $ref_cell not compared?):\n[_tail [dict get $r out]]"
  }
  set final [string trim [lindex $finals end]]
  set devices {}
  set nets {}
  foreach l [split $text \n] {
    if {[regexp {^Number of devices:\s*(\d+)[^|]*\|Number of devices:\s*(\d+)} $l -> a b]} { set devices [list $a $b] }
    if {[regexp {^Number of nets:\s*(\d+)[^|]*\|Number of nets:\s*(\d+)} $l -> a b]} { set nets [list $a $b] }
  }
  set match 1
  set reasons {}
  if {$final ne "Circuits match uniquely."} {
    set match 0
    lappend reasons "final result: $final"
  }
  if {[string first "Property errors were found." $text] >= 0} {
    set match 0
    lappend reasons "property errors were found"
  }
  if {[file isfile $json]} {
    set j [::icary::readfile $json]
    # The last element of the JSON list is the top cell.
    set k [string last "\"name\":" $j]
    set topj [expr {$k >= 0 ? [string range $j $k end] : ""}]
    foreach key {badnets badelements properties} {
      set re [format {"%s":\s*\[([^\]]*)\]} $key]
      if {[regexp $re $topj -> body] && [string trim $body] ne ""} {
        set match 0
        lappend reasons "json $key not empty"
      }
    }
    if {[string first "(no matching pin)" $topj] >= 0} {
      set match 0
      lappend reasons "json pins unmatched"
    }
    if {$topj eq ""} {
      set match 0
      lappend reasons "json has no top cell entry"
    }
  }
  if {$match} { set reasons [list $final] }
  return [dict create match $match reason [join $reasons {; }] devices $devices nets $nets]
}

# ---------------------------------------------------------------- ngspice

# ::icary::tools::ngspice --
#   Run `ngspice -b deck` in the deck's directory and collect every output
#   line "RESULT name=value ..." (print them with
#   `meas ...` + `echo "RESULT x=$&x"` inside .control).
# Arguments:
#   deck      SPICE deck
#   required  optional list of names that must be present with numeric values
# Results: dict name -> value for every pair with a numeric value (pairs
#   whose value is empty or not a number -- a failed meas -- are left out).
#   The log is written to <deck>.log.
# Errors: bad arguments; ngspice exit != 0; a required name missing.
proc ::icary::tools::ngspice {deck {required {}}} {
  variable last_ms
  set who ::icary::tools::ngspice
  set deck [_infile $who deck $deck "a SPICE deck"]
  set log [file rootname $deck].log
  # one thread per ngspice: its OpenMP default is 2 (num_threads), and two
  # runs on two cores then oversubscribe and spin at every barrier (30x
  # slower characterisation).  make -j gives the parallelism instead.
  set init [file join [file dirname $deck] .spiceinit]
  if {![file exists $init]} { ::icary::writefile $init "set num_threads=1\n" }
  set r [_run $who [list ngspice -b $deck] $log {OMP_WAIT_POLICY PASSIVE} [file dirname $deck]]
  set last_ms(ngspice) [dict get $r ms]
  set out [dict get $r out]
  if {[dict get $r rc] != 0} {
    ::icary::fail [list TOOLS NGSPICE RC] "$who: ngspice failed on $deck (exit [dict get $r rc]):\n[_tail $out]"
  }
  set res [dict create]
  set bad {}
  foreach l [split $out \n] {
    if {![regexp {^\s*RESULT\s+(.*)$} $l -> rest]} continue
    foreach pair [regexp -all -inline {\S+} $rest] {
      if {![regexp {^([^=]+)=(.*)$} $pair -> k v]} continue
      if {[string is double -strict $v]} {
        dict set res $k $v
      } else {
        lappend bad $k
      }
    }
  }
  foreach k $required {
    if {![dict exists $res $k]} {
      set errs [lsearch -all -inline -regexp [split $out \n] {^\s*Error|failed}]
      ::icary::fail [list TOOLS NGSPICE MISSING $k] "$who: required RESULT \"$k\" is missing or not a number in the output of $deck\n[join [lrange $errs 0 5] \n]"
    }
  }
  return $res
}
