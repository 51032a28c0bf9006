# The ICARY row template

ICARY cells (`sky130_icary_sc_hsr__*`) sit on the rows of the kit's
`sky130_fd_sc_hs` library and abut its cells on either side. Both use the same
site, rails, tracks, nwell band and implant edge. The template is the list of
those shared numbers.

**Source of truth:** `tech/template.tcl`. Each entry has a value (microns,
origin at the cell's lower-left prBoundary corner) and a source:

- `kit:` values are measured from the sky130hs platform views. They must equal
  the kit, or abutment breaks.
- `ours:` values are ICARY choices, explained below.

Code reads a value, in nm, with `::icary::template::get KEY`. An unknown key is
an error `{ICARY TEMPLATE UNKNOWN key}` whose message lists the known keys. The
table below was copied by hand from the data file; if they ever differ, the
data file is right.

## Values

| key | value (um) | source |
|---|---|---|
| row_height | 3.330 | kit: `SITE unit SIZE 0.48 BY 3.33` (sky130_fd_sc_hs.tlef) |
| site_width | 0.480 | kit: same SITE |
| met1_pitch / met1_offset | 0.370 / 0.185 | kit: make_tracks met1 (x and y alike) |
| li1_xpitch / li1_xoffset | 0.480 / 0.240 | kit: make_tracks li1 |
| li1_ypitch / li1_yoffset | 0.370 / 0.185 | kit: make_tracks li1 |
| met2_pitch / met2_offset | 0.480 / 0.240 | kit: make_tracks met2 (x and y alike) |
| rail_m1_half | 0.245 | kit: tapvpwrvgnd_1 VGND/VPWR met1 pins, y = 0 +/- 0.245 and 3.33 +/- 0.245 |
| rail_li_half | 0.085 | kit: tapvpwrvgnd_1 OBS li1 rails, 0 +/- 0.085 and 3.33 +/- 0.085 |
| nwell_bottom / nwell_top | 1.660 / 3.520 | kit: GDS nwell 64/20 of inv_1, buf_2, nand2_1, dfxtp_1 |
| nwell_xext | 0.190 | kit: the nwell extends 0.19 past both side edges |
| implant_edge | 1.660 | kit: nsdm 93/44 top = psdm 94/20 bottom |
| kapwr_m2_bottom / kapwr_m2_top | 2.400 / 2.880 | ours: KAPWR met2 track, centre 2.64 = 0.24 + 5 x 0.48 |
| pmos_band_bottom | 1.840 | ours: nwell_bottom + difftap.8 (0.18) |
| nmos_band_top | 1.300 | ours: nwell_bottom - difftap.9 (0.34), minus a 0.02 margin |
| npc_edge_bottom_max | 1.410 | ours: the highest bottom of an npc 95/20 shape at the edge of a kit hs cell (and2_1, einvn_1, o22a_4, ...; surveyed over the 376 hs cells); the logic generator's full-width npc band over the gate contacts (1.29 ...) reaches npc.1 above it, 1.68, so that the band and a kit cell's edge npc never meet in a neck below npc.1 (a band ending at 1.66 broke npc.1 against 16 kit cell sides) |

### Checking the kit values

    tclsh scripts/template_measure.tcl reports/template-measured.txt
    tclsh tests/template.test

The script reads the kit views where they are, under
`$FLOW_HOME/platforms/sky130hs`:

- the tech LEF gives the SITE;
- `make_tracks.tcl` gives the tracks;
- `sky130_fd_sc_hs_merged.lef` gives the tap's rail rects;
- the hs GDS, flattened with `::icary::gds`, gives the nwell and implant values
  for four cells, which must all agree.

It writes a table with the columns key, template value, measured value, source
and `ok`/`DIFF`. It exits 1 if any `kit:` value differs or cannot be measured.
This includes a value that varies between cells or between x and y, a
non-centred rail, and a `kit:` key that has no measurer.

`tests/template.test` also does three more things:

- It checks that the comparison and the measurers catch faults. Damaged copies,
  such as nwell_bottom 1.650 or row_height 3.340, must be reported as DIFF.
- It checks that the `ours:` values fit the kit values and the rules (section
  "KAPWR track").
- It checks the error message for an unknown key.

## Kit abutment facts

- Rails: VGND is centred on y = 0 and VPWR on y = 3.33. Each has met1 0.49 wide
  and li1 0.17 wide, and both run the full cell width. Rows alternate N / MX, so
  neighbouring rows share a rail: the row above shares VPWR and the row below
  shares VGND.
- The nwell runs over y 1.66..3.52 and sticks out 0.19 past each side edge.
  Side by side, the nwells of neighbouring cells overlap into one band. Because
  3.52 > 3.33, the nwell of a row and the nwell of the flipped row that shares
  its VPWR rail merge into a single well. Across a shared VGND rail the two
  nwells are 3.32 apart, so they stay separate.
- Implants: nsdm is below y = 1.66 and psdm is above it. Both run to the side
  edges, so abutting implants join.
- Cell widths are whole sites (0.48). The li1 x-tracks run through the centres
  of the sites (offset 0.24). The met2 tracks run on the same 0.48 grid in x
  and y.

### Half of each spacing rule inside the side edges

A cell may have a neighbour we have never seen on either side, so an ICARY cell
cannot rely on how that neighbour is drawn. Every ICARY shape that is not part
of a full-width abutting rail or band stays back from the side edges by
`::icary::cell::edge RULE`. That is half the layer's spacing rule in the
current rule mode, rounded up to the 5 nm grid:

- li1 uses li.3/2;
- met1 uses m1.2/2;
- met2 uses m2.2/2.

If both cells keep this clearance, the two shapes are at least one full spacing
apart. The kit's own cells are drawn the same way. The only shapes that cross
the edges are the shared bands: the rails, the nwell, the implants and the
KAPWR met2 track.

### KAPWR track

Every ICARY cell that needs always-on power uses the same met2 track: y
2.40..2.88, centre 2.64, which is on the met2 y grid. The track lies inside the
nwell band and below the VPWR rail. In the flipped row above, the mirrored track
is at 3.78..4.26. That leaves 0.90 between the two tracks, more than m2.2
(0.14). Note that the mirrored track centre (4.02) is *not* on the met2 grid,
because 3.33 is not a multiple of 0.48. Routers see KAPWR through the cell pins
and through the PDN straps described in
`docs/notes/power-switch-facts.md` 2b.

## Well bias in gated rows

In a gated row, VPWR is a *virtual* rail. Our hvt header switches feed it from
the always-on KAPWR supply, and it collapses toward VGND in standby. Some
devices in the row, such as retention latches and always-on buffers, keep their
pfet sources on KAPWR. If the row's nwell were tapped to the virtual VPWR, the
following would happen when VPWR collapses:

- the source/nwell p+/n junction of each such pfet would be forward-biased (the
  source is at KAPWR, the well near 0 V);
- current would flow from KAPWR into the well;
- there is a latch-up risk.

So in gated rows:

- **The nwell is tapped only by our tap cell
  `sky130_icary_sc_hsr__tapkapwrvgnd_1`.** It ties the nwell to KAPWR and the
  substrate to VGND. Its ntap goes up through li, met1 and via1 to the KAPWR
  met2 track (2.40..2.88), and its ptap goes down into the VGND li rail. Its
  pins are KAPWR (met2) and VPWR/VGND (met1 rails).
- **The kit `sky130_fd_sc_hs__tapvpwrvgnd_1` is never placed in a gated row.**
  It would tie the row's nwell to the virtual rail. Through that well it would
  short KAPWR (at our taps) to virtual VPWR, which bypasses the headers.
- The VPWR-sharing neighbour row shares the same merged nwell (see above), so it
  must be treated the same way: either gated as well or tapped only to KAPWR.
- Kit hs cells in a gated row keep their VPWR pins on the virtual rail, and
  their VPB (body) is on KAPWR. When VPWR drops, their pfets are
  reverse-biased (well at or above source). Body effect raises |Vt| and lowers
  their leakage. In the flow, VPB is globally connected to KAPWR
  (`add_global_connection -net KAPWR -pin_pattern {^VPB$}`; power-switch-facts
  2b). That also holds for buffers and fillers added later by the resizer and
  CTS.

This is checked, not only stated: `make wellbias` extracts the template row
flat and requires every pfet body (kit hs cells included, N and MX rows) on
KAPWR while KAPWR stays a net apart from VPWR; `tests/cases/rows/kittap.tcl`
(a kit tap in our nwell) must fail it (`tests/wellbias.test`).

### Tap spacing

The latch-up rules set the limits:

- LU.2: N-diff must be within 15.0 um of a P-tap.
- LU.3: P-diff must be within 15.0 um of an N-tap.

Our tap has both an N-tap and a P-tap. In a row, the points farthest from a
tap are halfway between two tap columns and at the row ends. So tap columns
(our tap, in every gated row) may be at most about 2 x 15 um apart. We keep to
**28 um or less**, which leaves 1 um of margin on each side; the platform's
`tapcell.tcl` likewise uses `-distance 14`. The first and last columns must be
no more than 14 um from the row ends.

The PDN recipe in power-switch-facts 2b puts a tap and a header switch every
`PSW_PITCH_SITES = 40` sites (19.2 um), in the KAPWR strap columns, which is
well inside this limit. The platform `tapcell.tcl` cannot be used as it stands,
because it places taps with no regard to the KAPWR straps (power-switch-facts
3). The taps come from the project's `TAPCELL_TCL`, and
`TAP_CELL_NAME=sky130_icary_sc_hsr__tapkapwrvgnd_1` is given on the make
command line.

## Picture

![template row](template.png)

`docs/template.png` is made by `make images` from `build/gds/row_template.gds`
(`tests/cases/rows/template.tcl`). It shows a normal row and a flipped row above
it, which share the VPWR rail. Each row has our tap at both ends and between kit
`inv_1` and `buf_2`. The shared nwell band, the KAPWR met2 track of each row and
the full-width rails are visible.
