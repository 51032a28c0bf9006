# A planted fault for the LEF check: an nwell rectangle in the OBS of
# srdfxtp_1.  The hs tech LEF has no nwell layer, so OpenROAD drops the whole
# OBS block (ODB-0176) and the router would see none of the cell's li1/met1/
# met2 blockages.  The check must report the OBS layer and the OBS shapes
# OpenROAD lost.
set damage {cell sky130_icary_sc_hsr__srdfxtp_1 pin OBS addobs {nwell -0.190 1.660 23.710 3.520}}
