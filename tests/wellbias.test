# wellbias.test -- in a gated row the nwell sits on KAPWR, never on the
# virtual VPWR: our well tap biases the row's nwell (kit hs cells included) to
# KAPWR and keeps KAPWR apart from VPWR.  A row with a kit tapvpwrvgnd_1 in
# the same nwell (tests/cases/rows/kittap.tcl) must fail.
# Run: tclsh tests/wellbias.test
source [file join [file dirname [file normalize [info script]]] lib testlib.tcl]
::t::need build/reports/wellbias/row_template.txt build/reports/wellbias/row_kittap.txt

test wellbias-1.1 {template row (our taps, kit inv_1/buf_2, N and MX rows): every pfet body on KAPWR} -body {
  set r [::t::report [::t::rpt wellbias row_template]]
  list [dict get $r ok] [expr {[dict get $r pfets] >= 8}] [expr {[dict get $r body_kapwr] == [dict get $r pfets]}] \
    [expr {[dict get $r vpwr_terminals] > 0}]
} -result {1 1 1 1}

test wellbias-1.2 {a kit tap in the same nwell ties it to VPWR: the check fails} -body {
  set r [::t::report [::t::rpt wellbias row_kittap]]
  list [dict get $r ok] [dict get $r body_kapwr]
} -result {0 0}

::t::finish
