# mk/sim.mk -- post-layout simulation of the cells (tcl/icary/sim.tcl).
#   make sim          every (cell, corner) report, the damaged copies, and the
#                     committed tables reports/sim.txt, reports/headers.txt
# One job per (cell, corner): $(R)/sim/<cell>.<corner>.txt ("ok 0|1" first),
# each one ngspice deck on the cell's RC extraction ($(B)/sim/ext/<cell>.rc.spice);
# retention flip-flops (class seq) also run their functional.pp.v model in
# iverilog on the same stimulus for the expected values.
# Damaged copies (tests/cases/mutants-sim/NAME.tcl, drawn from the cell GDS at
# build time, never committed): $(R)/sim/mut_NAME.txt with sim_ok and lvs_match.
SIM_CORNERS  := tt_025C_1v80 ss_100C_1v60
SIM_MUT_CORNER := tt_025C_1v80
SIM_CELLS    := $(shell $(TCLSH) scripts/sim.tcl list)
ifeq ($(strip $(SIM_CELLS)),)
  $(error mk/sim.mk: `tclsh scripts/sim.tcl list` named no cell to simulate)
endif
SIM_MUTANTS  := $(basename $(notdir $(wildcard tests/cases/mutants-sim/*.tcl)))
SIM_SRC      := scripts/sim.tcl tcl/icary/sim.tcl tcl/icary/tools.tcl tcl/icary/util.tcl \
                cells/cells.tcl $(wildcard cells/*/definition.tcl) $(wildcard cells/*/*.v)
SIM_RPT      := $(foreach c,$(SIM_CELLS),$(foreach k,$(SIM_CORNERS),$(R)/sim/$(c).$(k).txt))
SIM_MUT_RPT  := $(foreach m,$(SIM_MUTANTS),$(R)/sim/mut_$(m).txt)

.PHONY: sim pex
# pex: the RC extraction (Magic, parasitics) of every cell
pex: $(foreach c,$(CELLS),$(B)/sim/ext/$(c).rc.spice)
sim: reports/sim.txt reports/headers.txt $(SIM_MUT_RPT)
CHECK_TARGETS += reports/sim.txt reports/headers.txt $(SIM_MUT_RPT)

# RC (and LVS) extraction for simulation, in a directory of its own so that
# it never races the LVS check's extraction of the same cell
$(B)/sim/ext/%.rc.spice: $(B)/gds/%.gds scripts/magic_extract.tcl scripts/sim.tcl tcl/icary/tools.tcl tcl/icary/pex.tcl
	$(TCLSH) scripts/sim.tcl extract $(abspath $<) $* $(abspath $(B)/sim/ext/$*)

# one rule per corner (the stem is the cell)
define SIM_CORNER_RULE
$(R)/sim/%.$(1).txt: $(B)/sim/ext/%.rc.spice $(SIM_SRC) $(wildcard cells/*/*.spice)
	$(TCLSH) scripts/sim.tcl run $$* $$(abspath $$<) $(1) $$(abspath $$@)
endef
$(foreach k,$(SIM_CORNERS),$(eval $(call SIM_CORNER_RULE,$(k))))

$(R)/sim/mut_%.txt: tests/cases/mutants-sim/%.tcl $(CELL_GDS) $(SIM_SRC) scripts/magic_extract.tcl $(wildcard cells/*/*.spice)
	$(TCLSH) scripts/sim.tcl mutant $(abspath $<) $(SIM_MUT_CORNER) $(abspath $@)

reports/sim.txt reports/headers.txt &: $(SIM_RPT) scripts/sim.tcl
	$(TCLSH) scripts/sim.tcl summary $(abspath $(R)/sim) reports/sim.txt reports/headers.txt $(SIM_CORNERS)
