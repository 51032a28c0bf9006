# mk/retention.mk -- retention voltage of the retention flip-flops
# (tcl/icary/retention.tcl, settings char/retention.tcl).
#   make retention   every (cell, corner) report, the sizing study and the
#                    damaged copies -> $(R)/retention/, and the committed
#                    table reports/retention.txt (make test runs it)
# One job per (cell, corner): DC sweep (pseudo-transient continuation, both
# states, every input combination), loop floor, transient confirmation, on
# the cell's RC extraction (shared with make sim: $(B)/sim/ext/<cell>.rc.spice).
RET_CELLS    := $(shell $(TCLSH) scripts/retention.tcl list)
RET_CORNERS  := $(shell $(TCLSH) scripts/retention.tcl corners)
RET_VARIANTS := $(shell $(TCLSH) scripts/retention.tcl variants | cut -d' ' -f1)
RET_MUTANTS  := $(basename $(notdir $(wildcard tests/cases/mutants-ret/*.tcl)))
RET_SRC      := scripts/retention.tcl tcl/icary/retention.tcl char/retention.tcl tcl/icary/tools.tcl \
                tcl/icary/sim.tcl cells/cells.tcl $(wildcard cells/*/definition.tcl)
RR           := $(R)/retention
RET_RPT      := $(foreach c,$(RET_CELLS),$(foreach k,$(RET_CORNERS),$(RR)/$(c).$(k).txt))
RET_SIZ_RPT  := $(foreach v,$(RET_VARIANTS),$(RR)/sizing_$(v).txt)
RET_MUT_RPT  := $(foreach m,$(RET_MUTANTS),$(RR)/mut_$(m).txt)

.PHONY: retention
retention: reports/retention.txt
CHECK_TARGETS += reports/retention.txt

define RET_CORNER_RULE
$(RR)/%.$(1).txt: $(B)/sim/ext/%.rc.spice $(RET_SRC)
	$(TCLSH) scripts/retention.tcl run $$* $(1) $$(abspath $$<) $$(abspath $$@)
endef
$(foreach k,$(RET_CORNERS),$(eval $(call RET_CORNER_RULE,$(k))))

# sizing variants: the cell's generator with other loop widths
$(B)/gds/var_%.gds: scripts/cell.tcl cells/cells.tcl char/retention.tcl $(TCL_SRC) $(wildcard cells/*/layout.tcl) | $(B)/gds $(B)/logs
	v="$$($(TCLSH) scripts/retention.tcl variants | grep '^$* ')"; \
	  ICARY_CELL=$$(echo "$$v" | cut -d' ' -f2) ICARY_VARIANT=$* ICARY_PARAMS="$$(echo "$$v" | cut -d' ' -f3- | sed 's/^{//; s/}$$//')" \
	  ICARY_OUT=$(abspath $(B)/gds) $(MAGIC) scripts/cell.tcl </dev/null > $(B)/logs/var_$*.log 2>&1 \
	  || { tail -20 $(B)/logs/var_$*.log; exit 1; }
$(B)/ret/ext/var_%.rc.spice: $(B)/gds/var_%.gds scripts/magic_extract.tcl scripts/sim.tcl tcl/icary/tools.tcl tcl/icary/pex.tcl
	$(TCLSH) scripts/sim.tcl extract $(abspath $<) var_$* $(abspath $(B)/ret/ext/var_$*)
$(RR)/sizing_%.txt: $(B)/ret/ext/var_%.rc.spice $(RET_SRC)
	$(TCLSH) scripts/retention.tcl sizing $* $(abspath $<) $(abspath $@)

# damaged copies, drawn by the cell generator and then damaged
$(B)/gds/ret/mut_%.gds: tests/cases/mutants-ret/%.tcl scripts/mutant.tcl $(TCL_SRC) $(wildcard cells/*/layout.tcl) | $(B)/logs
	mkdir -p $(dir $@)
	ICARY_MUTANT=$(abspath $<) ICARY_OUT=$(abspath $(dir $@)) \
	  $(MAGIC) scripts/mutant.tcl </dev/null > $(B)/logs/retmut_$*.log 2>&1 \
	  || { tail -20 $(B)/logs/retmut_$*.log; exit 1; }
$(RR)/mut_%.txt: tests/cases/mutants-ret/%.tcl $(B)/gds/ret/mut_%.gds $(RET_SRC) $(wildcard cells/*/*.spice) $(filter %.tt_025C.txt,$(RET_RPT))
	$(TCLSH) scripts/retention.tcl mutant $(abspath $<) $(abspath $(B)/gds/ret/mut_$*.gds) $(abspath $@)

# the corner table (issue 10): every retention cell at every point of
# char/retention.tcl table (5 sections x 2 temperatures), the points shared
# with RET_CORNERS reused -> reports/retention-corners.txt (committed)
#   make corners   (outside make test: 110 jobs of 15-30 s)
RET_TABLE     := $(shell $(TCLSH) scripts/retention.tcl table)
RET_TAB_RPT   := $(foreach c,$(RET_CELLS),$(foreach k,$(RET_TABLE),$(RR)/$(c).$(k).txt))
$(foreach k,$(filter-out $(RET_CORNERS),$(RET_TABLE)),$(eval $(call RET_CORNER_RULE,$(k))))
.PHONY: corners retention-table-ci
corners: reports/retention-corners.txt
# the table's points make test runs (table ci), compared with the committed
# table by tests/corners.test
RET_TABLE_CI := $(shell $(TCLSH) scripts/retention.tcl table-ci)
retention-table-ci: $(foreach c,$(RET_CELLS),$(foreach k,$(RET_TABLE_CI),$(RR)/$(c).$(k).txt))
CHECK_TARGETS += retention-table-ci
reports/retention-corners.txt: $(RET_TAB_RPT) scripts/retention.tcl tcl/icary/retention.tcl
	$(TCLSH) scripts/retention.tcl cornertable $@ $(abspath $(RET_TAB_RPT))

# (mk/dcop.mk adds the second method's reports at the same points)
reports/retention.txt: $(RET_RPT) $(RET_SIZ_RPT) $(RET_MUT_RPT) scripts/retention.tcl tcl/icary/retention.tcl
	$(TCLSH) scripts/retention.tcl summary $@ $(abspath $(filter %.txt,$^))

# closed-loop standby voltage scaling (tcl/icary/loop.tcl): one job per
# (core cell, corner) on the extractions of the core and its canaries, with
# the core's retention voltages at every corner (the open-loop level)
#   make loop   -> $(R)/loop/ and the committed table reports/closed-loop.txt
LOOP_CORES := $(shell $(TCLSH) scripts/loop.tcl cores)
LOOP_RPT   := $(foreach c,$(LOOP_CORES),$(foreach k,$(RET_CORNERS),$(R)/loop/$(c).$(k).txt))
.PHONY: loop
loop: reports/closed-loop.txt
CHECK_TARGETS += reports/closed-loop.txt
define LOOP_RULE
$(R)/loop/%.$(1).txt: $(foreach c,$(RET_CELLS),$(B)/sim/ext/$(c).rc.spice) $(RET_RPT) $(RET_SRC) tcl/icary/loop.tcl scripts/loop.tcl
	mkdir -p $$(dir $$@)
	$(TCLSH) scripts/loop.tcl run $$* $(1) $(abspath $(B)/sim/ext) $(abspath $(RR)) $$(abspath $$@)
endef
$(foreach k,$(RET_CORNERS),$(eval $(call LOOP_RULE,$(k))))
reports/closed-loop.txt: $(LOOP_RPT) scripts/loop.tcl tcl/icary/loop.tcl
	$(TCLSH) scripts/loop.tcl summary $@ $(abspath $(LOOP_RPT))
