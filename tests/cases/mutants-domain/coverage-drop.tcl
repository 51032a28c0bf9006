# A deliberate test bug (issue 23): a copy of the list of routed designs
# that the coverage check reads, with one design removed; the cells only it
# routes (the canary banks and their canaries, among others) are then used
# by no block, and the coverage check must fail on the copy
# (tests/lib/listdrop.tcl applies it; mk/domain.mk).
set damage {drop retacc}
