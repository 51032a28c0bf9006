# magic_extract.tcl -- extract one top cell of a GDS file twice:
#   (a) an LVS netlist: devices and connectivity only (ext2spice lvs);
#   (b) an RC netlist: devices + parasitic C (to substrate and coupling,
#       cthresh 0) + resistance networks (extresist).
#
# Run (arguments through the environment), as ::icary::tools::extract does:
#   cd WORK; cp X.gds in.gds; cp scripts/magic_extract.tcl magic.tcl
#   env -i PATH=... HOME=/tmp PDK_ROOT=... PDK=... ICARY_GDS=in.gds \
#     ICARY_TOP=cell ICARY_WORKDIR=. ICARY_LVS=lvs.spice ICARY_RC=rc.spice \
#     setarch x86_64 -R magic -dnull -noconsole \
#     -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc magic.tcl </dev/null
# Relative names, a fixed environment and no address randomisation make
# the RC netlist the same byte for byte in any checkout (see _magic_pinned
# in tcl/icary/tools.tcl); absolute paths also work.
#
# All .ext/.sim/.nodes/.res.ext files go into ICARY_WORKDIR (the script cd's
# there; cells read from GDS have no file path, so Magic writes to the cwd).
# Both netlists are written to temp names and renamed only when both exist.
# Magic exits 0 after a Tcl error: the body is caught and ends in `exit 1`.

if {[catch {
  set t0 [::tcl::clock::milliseconds]
  foreach v {ICARY_GDS ICARY_TOP ICARY_WORKDIR ICARY_LVS ICARY_RC} {
    if {![info exists ::env($v)] || $::env($v) eq ""} {
      error "magic_extract.tcl: environment variable $v is not set"
    }
  }
  set gds $::env(ICARY_GDS)
  set top $::env(ICARY_TOP)
  set work $::env(ICARY_WORKDIR)
  set lvs $::env(ICARY_LVS)
  set rc $::env(ICARY_RC)
  if {![file readable $gds]} { error "magic_extract.tcl: cannot read GDS \"$gds\"" }
  file mkdir $work [file dirname $lvs] [file dirname $rc]
  cd $work

  drc off
  gds read $gds
  if {$top ni [cellname list allcells]} {
    error "magic_extract.tcl: top cell \"$top\" not found in $gds"
  }
  load $top -silent
  select top cell

  # (a) LVS: connectivity and devices only (no C, no R: fast and exact).
  # ICARY_FLAT=1 writes it flat (ext2spice hierarchy off), for checks that
  # look at every device's terminals (well bias of a row).
  extract no all
  extract all
  ext2spice lvs
  if {[info exists ::env(ICARY_FLAT)] && $::env(ICARY_FLAT)} {
    ext2spice hierarchy off
    ext2spice subcircuit top on
  }
  set tlvs $lvs.tmp
  ext2spice -o $tlvs
  if {![file exists $tlvs]} { error "magic_extract.tcl: ext2spice wrote no LVS netlist" }

  # (b) RC: capacitance + coupling + resistance, then resistance networks.
  # `extract do all` (not the four options one by one after `extract no
  # all`): in Magic 8.3.629 the latter gives capacitances 100-200x too large
  # (VPWR-KAPWR 54 fF instead of 0.27 fF; see tests/tools.test)
  extract do all
  extract all
  ext2sim labels on
  ext2sim
  extresist tolerance 10
  extresist all
  ext2spice lvs
  ext2spice hierarchy on
  ext2spice cthresh 0
  ext2spice extresist on
  set trc $rc.tmp
  ext2spice -o $trc
  if {![file exists $trc]} { error "magic_extract.tcl: ext2spice wrote no RC netlist" }

  file rename -force $tlvs $lvs
  file rename -force $trc $rc
  puts "magic_extract.tcl: $top done ([expr {[::tcl::clock::milliseconds] - $t0}] ms)"
} msg]} {
  puts stderr "magic_extract.tcl: ERROR: $msg"
  foreach v {tlvs trc} { if {[info exists $v]} { catch {file delete [set $v]} } }
  exit 1
}
quit -noprompt
