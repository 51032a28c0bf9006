# mk/dense.mk -- the dense column generator's flip-flop (tcl/icary/dense.tcl,
# ::icary::cells::tgff in cells/srdfxtp/layout.tcl): issue 30's
# transmission-gate retention flip-flop, not yet a library cell.  make test
# draws it and checks it as the library cells are checked at the cell level:
# DRC in both decks between two of our taps, normal and flipped, and LVS
# against its schematic (cells/srdfxtp/tgff.spice, written apart from the
# layout).  tests/dense.test reads the reports.
DENSE_CELLS := tgff
$(B)/gds/tgff.gds: scripts/cell.tcl cells/srdfxtp/layout.tcl cells/srdfxtp/tgff.spice $(TCL_SRC) | $(B)/gds $(B)/logs
	ICARY_CELL=tgff ICARY_FUNC=srdfxtp ICARY_PROC=tgff ICARY_OUT=$(abspath $(B)/gds) \
	  $(MAGIC) scripts/cell.tcl </dev/null > $(B)/logs/tgff.log 2>&1 \
	  || { tail -20 $(B)/logs/tgff.log; exit 1; }
	cp cells/srdfxtp/tgff.spice $(B)/gds/tgff.ref.spice
DENSE_RPT := $(foreach c,$(DENSE_CELLS),$(R)/drc/tapped_$(c).magic.txt $(R)/drc/tapped_$(c).klayout.txt $(R)/lvs/$(c).txt)
.PHONY: dense
dense: $(DENSE_RPT)
CHECK_TARGETS += $(DENSE_RPT)
