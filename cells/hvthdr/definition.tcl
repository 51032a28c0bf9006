# Header switch: pfet_01v8_hvt fingers, source on KAPWR (met2 track), drain on
# the row's virtual VPWR rail, gate on SLEEP (1 = off).  Its nwell is KAPWR.
# Liberty's switch_function is the condition under which the switch is off.
# keepres: the nets it switches keep their resistance in its RC netlist (its
# on-resistance is its function; ::icary::pex::ideal shorts other supplies).
set definition {
  description "hvt header power switch KAPWR -> virtual VPWR, SLEEP high = off"
  class switch
  supply KAPWR
  footprint hvthdr
  pins {
    SLEEP {direction input switch_pin true}
  }
  keepres {KAPWR VPWR}
  power {KAPWR primary_power VPWR internal_power VGND primary_ground VPB nwell VNB pwell}
  liberty {switch_cell_type coarse_grain switch_function "SLEEP" pg_function "KAPWR"}
  compare {}
}
