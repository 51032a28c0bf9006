# magic_extract.tcl -- extract one top cell of a GDS file three ways:
#   (a) an LVS netlist: devices and connectivity only (ext2spice lvs);
#   (b) a C-only netlist: devices + parasitic C (to substrate and coupling,
#       cthresh 0), no resistance;
#   (c) an extresist netlist: devices on their terminal sub-nodes and the
#       resistance networks (extresist); its capacitors count couplings
#       twice, so ::icary::tools::extract composes the RC netlist from (b)
#       and (c) (tcl/icary/pex.tcl).
#
# Run (arguments through the environment), as ::icary::tools::extract does:
#   cd WORK; cp X.gds in.gds; cp scripts/magic_extract.tcl magic.tcl
#   env -i PATH=... HOME=/tmp PDK_ROOT=... PDK=... ICARY_GDS=in.gds \
#     ICARY_TOP=cell ICARY_WORKDIR=. ICARY_LVS=lvs.spice ICARY_C=c.spice ICARY_RC=rc.spice \
#     setarch x86_64 -R magic -dnull -noconsole \
#     -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc magic.tcl </dev/null
# Relative names, a fixed environment and no address randomisation make
# the RC netlist the same byte for byte in any checkout (see _magic_pinned
# in tcl/icary/tools.tcl); absolute paths also work.
#
# All .ext/.sim/.nodes/.res.ext files go into ICARY_WORKDIR (the script cd's
# there; cells read from GDS have no file path, so Magic writes to the cwd).
# The netlists are written to temp names and renamed only when all exist.
# Magic exits 0 after a Tcl error: the body is caught and ends in `exit 1`.

if {[catch {
  set t0 [::tcl::clock::milliseconds]
  foreach v {ICARY_GDS ICARY_TOP ICARY_WORKDIR ICARY_LVS ICARY_C ICARY_RC} {
    if {![info exists ::env($v)] || $::env($v) eq ""} {
      error "magic_extract.tcl: environment variable $v is not set"
    }
  }
  set gds $::env(ICARY_GDS)
  set top $::env(ICARY_TOP)
  set work $::env(ICARY_WORKDIR)
  set lvs $::env(ICARY_LVS)
  set c $::env(ICARY_C)
  set rc $::env(ICARY_RC)
  if {![file readable $gds]} { error "magic_extract.tcl: cannot read GDS \"$gds\"" }
  file mkdir $work [file dirname $lvs] [file dirname $c] [file dirname $rc]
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

  # ICARY_RCNET=0: the LVS netlist only (checks that read no parasitics,
  # hierarchical rows and arrays among them)
  set rcnet [expr {![info exists ::env(ICARY_RCNET)] || $::env(ICARY_RCNET)}]
  if {$rcnet} {
  # a top with subcells (a bank) is flattened first: the composition needs
  # one flat netlist (labels keep their hierarchical names, x/y); a flat
  # cell is extracted as it is
  if {[llength [cellname list children $top]]} {
    flatten ${top}_icaryflat
    load ${top}_icaryflat -silent
    cellname delete $top -noprompt
    cellname rename ${top}_icaryflat $top
    load $top -silent
    select top cell
  }
  # (b) C: capacitance to substrate and coupling, every net once, no
  # resistance (the capacitances of the RC netlist: ::icary::pex::compose).
  # `extract do all` (not the four options one by one after `extract no
  # all`): in Magic 8.3.629 the latter gives capacitances 100-200x too large
  # (VPWR-KAPWR 54 fF instead of 0.27 fF; see tests/tools.test)
  extract do all
  extract all
  ext2spice lvs
  ext2spice extresist off
  ext2spice cthresh 0
  ext2spice rthresh 0
  set tc $c.tmp
  ext2spice -o $tc
  if {![file exists $tc]} { error "magic_extract.tcl: ext2spice wrote no C-only netlist" }

  # (c) R: the same extraction's resistance networks (extresist).  Its
  # capacitors count every coupling twice (extresist moves each to both
  # nodes' substrate capacitance and ext2spice keeps it too); only their
  # split among a net's sub-nodes is used (tcl/icary/pex.tcl)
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
  if {![file exists $trc]} { error "magic_extract.tcl: ext2spice wrote no extresist netlist" }
  }

  file rename -force $tlvs $lvs
  if {$rcnet} {
    file rename -force $tc $c
    file rename -force $trc $rc
  }
  puts "magic_extract.tcl: $top done ([expr {[::tcl::clock::milliseconds] - $t0}] ms)"
} msg]} {
  puts stderr "magic_extract.tcl: ERROR: $msg"
  foreach v {tlvs tc trc} { if {[info exists $v]} { catch {file delete [set $v]} } }
  exit 1
}
quit -noprompt
