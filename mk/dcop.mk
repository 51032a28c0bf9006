# mk/dcop.mk -- the second DC method (tcl/icary/dcop.tcl): every retention
# cell's retention voltage by independent operating points, per state at the
# primary report's worst combination, to check make retention's figures
# within char/retention.tcl opcheck agree (tests/dcop.test).
#   make dcop   -> $(RR)/<cell>.<corner>.op.txt for RET_CORNERS and table ci
# Needs mk/retention.mk (RET_CELLS, RET_CORNERS, RET_TABLE_CI, RR), included
# before this file.  One job per (cell, corner), 4 ngspice decks of ~1 s.
# Static pattern rules over the explicit list: a target <cell>.<corner>.op.txt
# never falls to retention.mk's pattern $(RR)/%.<corner>.txt.
DCOP_SRC    := scripts/dcop.tcl tcl/icary/dcop.tcl char/retention.tcl cells/cells.tcl \
               $(wildcard cells/*/definition.tcl)
DCOP_POINTS := $(RET_CORNERS) $(filter-out $(RET_CORNERS),$(RET_TABLE_CI))
DCOP_RPT    := $(foreach c,$(RET_CELLS),$(foreach k,$(DCOP_POINTS),$(RR)/$(c).$(k).op.txt))

.PHONY: dcop
dcop: $(DCOP_RPT)
CHECK_TARGETS += $(DCOP_RPT)

define DCOP_RULE
$(filter %.$(1).op.txt,$(DCOP_RPT)): $(RR)/%.$(1).op.txt: $(B)/sim/ext/%.rc.spice $(RR)/%.$(1).txt $(DCOP_SRC)
	$(TCLSH) scripts/dcop.tcl run $$* $(1) $$(abspath $$<) $$(abspath $(RR)/$$*.$(1).txt) $$(abspath $$@)
endef
$(foreach k,$(DCOP_POINTS),$(eval $(call DCOP_RULE,$(k))))

# the second method's figures beside the first's in reports/retention.txt
reports/retention.txt: $(filter $(foreach k,$(RET_CORNERS),%.$(k).op.txt),$(DCOP_RPT))
