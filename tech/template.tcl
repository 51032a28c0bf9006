# tech/template.tcl -- the ICARY row template, as data.
#
# Microns, origin at the cell's lower-left corner (prBoundary 0,0).  Each entry
# has a value and its source: "kit:" entries are measured from the sky130hs
# platform views ($FLOW_HOME/platforms/sky130hs: merged LEF, tech LEF,
# make_tracks.tcl, GDS) and must stay equal to them for abutment; `make
# template-check` re-measures them by command (reports/template-measured.txt).
# "ours:" entries are ICARY choices, justified in docs/template.md.

namespace eval ::icary::template {
  variable data {
    row_height      {value 3.330 source "kit: SITE unit SIZE 0.48 BY 3.33 (sky130_fd_sc_hs.tlef)"}
    site_width      {value 0.480 source "kit: SITE unit SIZE 0.48 BY 3.33 (sky130_fd_sc_hs.tlef)"}
    met1_pitch      {value 0.370 source "kit: make_tracks met1 -x_pitch 0.37 -y_pitch 0.37"}
    met1_offset     {value 0.185 source "kit: make_tracks met1 -x_offset 0.185"}
    li1_xpitch      {value 0.480 source "kit: make_tracks li1 -x_pitch 0.48 -x_offset 0.24"}
    li1_xoffset     {value 0.240 source "kit: make_tracks li1 -x_offset 0.24"}
    li1_ypitch      {value 0.370 source "kit: make_tracks li1 -y_pitch 0.37 -y_offset 0.185"}
    li1_yoffset     {value 0.185 source "kit: make_tracks li1 -y_offset 0.185"}
    met2_pitch      {value 0.480 source "kit: make_tracks met2 -x_pitch 0.48 -y_pitch 0.48"}
    met2_offset     {value 0.240 source "kit: make_tracks met2 -x_offset 0.24 -y_offset 0.24"}
    rail_m1_half    {value 0.245 source "kit: tapvpwrvgnd_1 VGND RECT 0 -0.245 0.48 0.245 (met1)"}
    rail_li_half    {value 0.085 source "kit: tapvpwrvgnd_1 OBS li1 RECT 0 -0.085 0.48 0.085"}
    nwell_bottom    {value 1.660 source "kit: inv_1 GDS 64/20 y 1.660..3.520"}
    nwell_top       {value 3.520 source "kit: inv_1 GDS 64/20 y 1.660..3.520"}
    nwell_xext      {value 0.190 source "kit: inv_1 GDS 64/20 x -0.190..w+0.190"}
    implant_edge    {value 1.660 source "kit: inv_1 GDS nsdm 93/44 top = psdm 94/20 bottom = 1.660"}
    nsdm_bottom     {value -0.190 source "kit: inv_1 GDS nsdm 93/44 full-width band from y -0.190"}
    psdm_top        {value 3.520 source "kit: inv_1 GDS psdm 94/20 full-width band up to y 3.520"}
    psdm_low_edge   {value 1.655 source "ours: lowest psdm band edge of the kit hs cells a tap may abut (6 cells start at 1.655, e.g. in the c432 block); our tap's lower psdm ends nsd.2 below it, as the kit tap's does (1.275)"}
    npc_edge_bottom_max {value 1.410 source "ours: highest bottom of an npc 95/20 shape touching the edge of a kit hs cell (and2_1, einvn_1, o22a_4 and others: 1.41, measured from hs.gds); our npc band reaches npc.1 above it at the cell edge (1.68), because a band ending at 1.66 left 0.25 um necks against 16 kit cell sides (npc.1; seen in the routed block, iso0n_1 beside and2_1)"}
    kapwr_m2_bottom {value 2.400 source "ours: met2 y-track 2.64 (0.24+5*0.48) +/- 0.24, below VPWR"}
    kapwr_m2_top    {value 2.880 source "ours: met2 y-track 2.64 (0.24+5*0.48) +/- 0.24, below VPWR"}
    pmos_band_bottom {value 1.840 source "ours: pdiff bottom = nwell_bottom + difftap.8 (as the kit's hs pfets)"}
    nmos_band_bottom {value 0.370 source "ours: ndiff bottom (as the kit's hs nfets); n-strip li clears the VGND li rail by li.3"}
    nmos_band_top    {value 1.300 source "ours: highest ndiff top, difftap.9 (0.34) below nwell_bottom + 0.02"}
  }
}
