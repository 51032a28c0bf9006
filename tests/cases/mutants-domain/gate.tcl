# A deliberate test bug (issues 20, 47): in a copy of a routed domain's
# gate-level netlist, one cell the design has is made to compute something
# else (another master of the netlist with the same pins, or two inputs of
# an asymmetric function swapped, or a flip-flop's D on its own Q).  The
# gate-level simulation against the RTL must fail on the copy
# (tests/lib/patch.tcl).
set damage {kind gate}
