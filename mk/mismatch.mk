# mk/mismatch.mk -- retention voltage under local mismatch (issue 10;
# tcl/icary/mismatch.tcl, settings char/retention.tcl mismatch).
#   make mismatch      every retention cell at every mismatch corner, all
#                      chunks (200 samples a cell and state; ~2.6 h of CPU,
#                      ~33 min on 5 cores) -> reports/mismatch.txt, and the
#                      make test run's committed reports/mismatch-ci.txt
#   make mismatch-png  $(B)/mismatch/mismatch-hold1.png, -hold0.png (gnuplot,
#                      installed by scripts/install-gnuplot.sh)
# make test runs the seeded chunks of `ci` only and compares their report
# with the committed reports/mismatch-ci.txt.
MCR       := $(R)/mismatch
MC_CELLS  := $(shell $(TCLSH) scripts/mismatch.tcl cells)
MC_CORNERS := $(shell $(TCLSH) scripts/mismatch.tcl corners)
MC_CHUNKS := $(shell $(TCLSH) scripts/mismatch.tcl chunks)
MC_CI     := $(shell $(TCLSH) scripts/mismatch.tcl ci)
MC_CI_CHUNKS := $(wordlist 1,$(word 2,$(MC_CI)),$(MC_CHUNKS))
# what a chunk is simulated from (the report and pictures: MC_REP_SRC)
MC_SRC    := scripts/mismatch.tcl tcl/icary/mismatch.tcl $(RET_SRC)
MC_REP_SRC := scripts/mismatch.tcl tcl/icary/mismatch.tcl tcl/icary/mcreport.tcl
MC_RPT    := $(foreach k,$(MC_CORNERS),$(foreach n,$(MC_CHUNKS),$(foreach c,$(MC_CELLS),$(MCR)/$(k)/$(n)/$(c).txt)))
MC_CI_RPT := $(foreach n,$(MC_CI_CHUNKS),$(foreach c,$(wordlist 3,99,$(MC_CI)),$(MCR)/$(word 1,$(MC_CI))/$(n)/$(c).txt))

define MC_RULE
$(MCR)/$(1)/$(2)/%.txt: $(B)/sim/ext/%.rc.spice $(MC_SRC)
	mkdir -p $$(dir $$@)
	$(TCLSH) scripts/mismatch.tcl chunk $$* $(1) $$(abspath $$<) $(2) $$(abspath $$@)
endef
$(foreach k,$(MC_CORNERS),$(foreach n,$(MC_CHUNKS),$(eval $(call MC_RULE,$(k),$(n)))))

.PHONY: mismatch mismatch-png plot-tools
mismatch: reports/mismatch.txt reports/mismatch-ci.txt
reports/mismatch.txt: $(MC_RPT) $(MC_REP_SRC)
	$(TCLSH) scripts/mismatch.tcl summary $@ "make mismatch" $(abspath $(MC_RPT))
$(R)/mismatch-ci.txt: $(MC_CI_RPT) $(MC_REP_SRC)
	$(TCLSH) scripts/mismatch.tcl summary $@ "make test: seeded chunks $(MC_CI_CHUNKS) at $(word 1,$(MC_CI))" $(abspath $(MC_CI_RPT))
CHECK_TARGETS += $(R)/mismatch-ci.txt
reports/mismatch-ci.txt: $(R)/mismatch-ci.txt
	cp $< $@
plot-tools:
	bash scripts/install-gnuplot.sh
mismatch-png: $(MC_RPT) $(MC_REP_SRC) | plot-tools
	$(TCLSH) scripts/mismatch.tcl plot $(abspath $(B)/mismatch) $(abspath $(MC_RPT))
