# mk/kitcal.mk -- calibration against the kit's own Liberty (included by the
# Makefile; tcl/icary/kitcal.tcl, scripts/kitcal.tcl).
#   make kitcal   the kit's hs buf_2, inv_4 and dfxtp_1, read from the kit GDS
#                 where it lies, extracted by ::icary::tools::extract and
#                 measured by our characteriser's method on the RC netlist and
#                 on Magic's extresist netlist as written (a planted case that
#                 must fail), against the kit's tt_025C_1v80 Liberty, gated at
#                 spec/signoff.tcl kitcal -> reports/kit-calibration.txt
#                 (committed); for context, not gated, also on the RC
#                 netlist with supply resistance kept (rkept) and on the
#                 C-only netlist (conly); build/kitcal/ holds the netlists,
#                 decks and logs.
# Three extractions (5-6 s each) and twelve ngspice runs (four a cell).
KCB          := $(B)/kitcal
# the cells and the kit's files as tcl/icary/kitcal.tcl names them
KITCAL_CELLS := $(shell sed -n 's/^ *\(sky130_fd_sc_hs__[a-z0-9_]*\) *{from .*/\1/p' tcl/icary/kitcal.tcl)
KITCAL_GDS   := $(FLOW_HOME)/$(shell sed -n 's/^ *gds \(platforms\/.*\.gds\)$$/\1/p' tcl/icary/kitcal.tcl)
KITCAL_LIB   := $(FLOW_HOME)/$(shell sed -n 's/^ *lib \(platforms\/.*\.lib\)$$/\1/p' tcl/icary/kitcal.tcl)
KITCAL_SRC   := scripts/kitcal.tcl tcl/icary/kitcal.tcl
KITCAL_DAT   := $(foreach c,$(KITCAL_CELLS),$(KCB)/$(c).dat)

.PHONY: kitcal
# (the figures are goals too: under the Makefile's .SECONDARY a missing
# file between a goal and its sources is not made again while the goal is
# newer than the sources, and tests/kitcal.test reads them)
kitcal: $(KITCAL_DAT) reports/kit-calibration.txt
CHECK_TARGETS += $(KITCAL_DAT) reports/kit-calibration.txt

# the extraction: the library's own path (its RC netlist and the raw one),
# and the two context netlists (rkept composed here, conly Magic's)
$(KCB)/ext/%.nets: $(KITCAL_GDS) scripts/magic_extract.tcl tcl/icary/tools.tcl tcl/icary/pex.tcl $(KITCAL_SRC)
	$(TCLSH) scripts/kitcal.tcl extract $* $(abspath $(KCB)/ext/$*) $(abspath $@)

# one job a cell: one ngspice run on each of the four netlists (one thread each)
$(KCB)/%.dat: $(KCB)/ext/%.nets $(KITCAL_LIB) $(KITCAL_SRC) tcl/icary/char.tcl char/config.tcl tcl/icary/tools.tcl
	OMP_NUM_THREADS=1 $(TCLSH) scripts/kitcal.tcl sim $* $(abspath $<) $(abspath $(KCB)/run) $(abspath $@)

reports/kit-calibration.txt: $(KITCAL_DAT) $(KITCAL_LIB) $(KITCAL_SRC) spec/signoff.tcl tcl/icary/spec.tcl
	$(TCLSH) scripts/kitcal.tcl report $@ $(abspath $(KITCAL_DAT))
