# A deliberate test bug (issue 20): a copy of a routed domain's SDC with
# every clock period a tenth of its own (the io delays stay those of the
# full period).  OpenSTA's check must fail on the copy: negative slack
# (tests/lib/patch.tcl).
set damage {kind period factor 0.1}
