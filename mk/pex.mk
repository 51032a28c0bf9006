# mk/pex.mk -- the RC netlists' capacitance gate (issue "Extraction right").
#   make pexcheck   every cell's RC netlist (the one make sim, retention and
#                   the loop read, $(B)/sim/ext/<cell>/) against the C-only
#                   extraction of the same layout, and two planted faults
#                   that must fail (Magic's extresist netlist as written;
#                   one capacitor dropped) -> $(R)/pex/<cell>.txt and the
#                   committed table reports/pex.txt
# (::icary::tools::extract runs the same check on every extraction it
# makes and stops on a failure; this target keeps the table and the faults)
#                   and the banks' flat netlists ($(BK)/ext/<bank>/)
# (included after mk/bank.mk, which names the banks)
PEX_RPT := $(foreach c,$(CELLS),$(R)/pex/$(c).txt) $(foreach b,$(BANKS),$(R)/pex/$(b).txt)
.PHONY: pexcheck
pexcheck: reports/pex.txt
CHECK_TARGETS += reports/pex.txt

$(R)/pex/%.txt: $(B)/sim/ext/%.rc.spice scripts/pex.tcl tcl/icary/pex.tcl spec/signoff.tcl
	mkdir -p $(dir $@)
	$(TCLSH) scripts/pex.tcl cell $* $(abspath $(B)/sim/ext/$*) $(abspath $@)

$(foreach b,$(BANKS),$(R)/pex/$(b).txt): $(R)/pex/%.txt: $(BK)/ext/%.rc.spice scripts/pex.tcl tcl/icary/pex.tcl spec/signoff.tcl
	mkdir -p $(dir $@)
	$(TCLSH) scripts/pex.tcl cell $* $(abspath $(BK)/ext/$*) $(abspath $@)

reports/pex.txt: $(PEX_RPT) scripts/pex.tcl
	$(TCLSH) scripts/pex.tcl summary $@ $(abspath $(PEX_RPT))
