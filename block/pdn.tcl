# block/pdn.tcl -- ORFS PDN_TCL of the ICARY block (power-switch-facts.md 2b).
# Supplies:
#   KAPWR  always-on, the block's power input (met5 pins).  Reaches the ICARY
#          cells through their full-width met2 KAPWR track, crossed by a
#          vertical met2 strap over every tap column; the straps are
#          via-stacked to met5 KAPWR stripes.  All nwells are KAPWR (VPB).
#   VPWR   the virtual supply of the gated domain: the met1 row rails
#          (followpins), met4 stripes that tie them together and met5
#          stripes over those.  Fed only by the headers (their drains on the
#          rail); no pin.
#   VGND   ground, rails + met4 + met5 (pins).
# pdngen's own switch insertion is not used: it rejects single-row (3.33 um)
# switch cells (power-switch-facts.md 2).
add_global_connection -net KAPWR -pin_pattern {^KAPWR$} -power
add_global_connection -net KAPWR -pin_pattern {^VPB$}
add_global_connection -net VPWR  -pin_pattern {^VPWR$} -power
add_global_connection -net VGND  -pin_pattern {^VGND$} -ground
add_global_connection -net VGND  -pin_pattern {^VNB$}
global_connect

# -power VPWR (not KAPWR): the followpins go to the primary power (pitfall e)
set_voltage_domain -name CORE -power VPWR -ground VGND -secondary_power KAPWR
define_pdn_grid -name grid -voltage_domains CORE -pins met5

# strap columns: same geometry as tapcell_psw.tcl.  -offset is the strap
# centre from the core's left edge: the centre of each column's tap.  The
# strap (0.32 wide, x 0.08..0.40 of the tap, like the tap's own met2) stays
# inside the tap: a vertical met2 special wire over a cell with met1 signal
# pins fails the detailed placer's blocked-layers check (DPL-0010), so the
# straps cross only taps, and the KAPWR cell right of a tap is fed through
# its met2 KAPWR track abutting the tap's (both full width, y 2.40..2.88).
set row [lindex [[ord::get_db_block] getRows] 0]
set dbu [[[ord::get_db] getTech] getDbUnitsPerMicron]
set site [expr {double([[$row getSite] getWidth]) / $dbu}]
set tapw [expr {double([[[ord::get_db] findMaster $::env(TAP_CELL_NAME)] getWidth]) / $dbu}]
set kpitch [expr {$::env(ICARY_COL_PITCH_SITES) * $site}]
set koff [expr {$::env(ICARY_COL_OFFSET_SITES) * $site + $tapw / 2.0}]

add_pdn_stripe -grid grid -layer met1 -width 0.48 -pitch 6.66 -offset 0 -followpins -nets {VPWR VGND}
add_pdn_stripe -grid grid -layer met2 -width 0.32 -pitch $kpitch -offset $koff -nets KAPWR
add_pdn_stripe -grid grid -layer met4 -width 1.6 -pitch 27.14 -offset 13.57 -spacing 11.97 -nets {VGND VPWR}
# met5: KAPWR and VGND (the pins) and VPWR.  pdngen refuses VPWR met4
# stripes that are tied together only through the met1 rails (a domain
# with more than one: "PDN-0178 Remaining channel ... on met4 for nets:
# VPWR", "PDN-0179 Unable to repair all channels"); VPWR met5 stripes tie
# them above.  VPWR's met5 stripes are not pins: post_pdn.tcl removes the
# pin -pins met5 gives them (the virtual rail is no port of the block).
add_pdn_stripe -grid grid -layer met5 -width 1.6 -pitch 20.4 -offset 3.4 -spacing 5.2 -nets {KAPWR VGND VPWR}
# a domain with the canary banks (block/macro_place.tcl): the rows of their
# band keep only the segment left of them (block/tapcell_psw.tcl), which no
# met4 stripe above crosses; one VGND and one VPWR met4 stripe over that
# segment, left of the first tap column's KAPWR strap, tie its rails, and
# through them the banks' own rails (abutted), to the grid
if {[info exists ::env(ICARY_BANKS)] && $::env(ICARY_BANKS) ne ""} {
  # gap: the stripes' margin to the core edge and to each other, above
  # met4's spacing (m4.2, 0.3 um); kpad: room kept on each side of the first
  # column's KAPWR strap centre for the met4 landing of its met2-met5 via
  # stack (0.59 um half-width in the first run, met4 spacing failed at a
  # stripe 0.05 um from it)
  set gap 0.4
  set kpad 1.0
  set bw [expr {($koff - $kpad - 3 * $gap) / 2.0}]
  add_pdn_stripe -grid grid -layer met4 -width $bw -spacing $gap -offset [expr {$gap + $bw / 2.0}] \
    -pitch [expr {$koff * 4}] -number_of_straps 1 -nets {VGND VPWR}
}
add_pdn_connect -grid grid -layers {met1 met4}
add_pdn_connect -grid grid -layers {met2 met5}
add_pdn_connect -grid grid -layers {met4 met5}
