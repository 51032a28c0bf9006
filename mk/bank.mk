# mk/bank.mk -- the nine-step canary banks (bank/banks.tcl, tcl/icary/bank.tcl
# and bankcheck.tcl;
# issue 9, release 3).  Targets:
#   make bank        every bank: its own canaries (GDS, LVS), OpenROAD place
#                    and route, GDS and LEF by Magic -> $(BK)/
#   make bank-check  DRC (both decks) and LVS of every bank, its order check
#                    -> reports/banks.txt
#   make bank-readout the thermometer readout transient of every bank at
#                    every retention corner -> reports/banks-readout.txt
BK         := $(B)/bank
# (BANKS, BANK_CELLS, BANK_GDS and BANK_CELL_GDS are in mk/config.mk: the
# domain rules of mk/domain.mk name them too, and are read first)
# what the banks' layout and netlists are made from; their checks add
# BANK_CHK_SRC (a change there re-runs the checks, not the router)
BANK_SRC   := bank/banks.tcl tcl/icary/bank.tcl scripts/bank.tcl cells/cells.tcl
BANK_CHK_SRC := $(BANK_SRC) tcl/icary/bankcheck.tcl
# the bank-only canaries' parameters are in bank/banks.tcl
$(BANK_CELL_GDS): bank/banks.tcl tcl/icary/bank.tcl

.PHONY: bank bank-check
bank: $(foreach b,$(BANKS),$(B)/gds/$(b).gds $(BK)/$(b).lef)

# the bank-only canaries' LEF (for the router; the library's is lef/)
$(BK)/cells.lef: scripts/lef.tcl $(BANK_CELL_GDS) $(BANK_SRC) $(DEFS) | $(B)/logs
	mkdir -p $(dir $@)
	ICARY_LEFCELLS="$$($(TCLSH) scripts/bank.tcl cells | tr '\n' ' ')" ICARY_GDSDIR=$(abspath $(B)/gds) ICARY_OUT=$(abspath $@) \
	  $(MAGIC) scripts/lef.tcl </dev/null > $(B)/logs/bank_lef.log 2>&1 \
	  || { tail -20 $(B)/logs/bank_lef.log; exit 1; }

$(BK)/%.v: $(BANK_SRC)
	mkdir -p $(dir $@)
	$(TCLSH) scripts/bank.tcl verilog $* $@

# OpenROAD: one row, cells abutted in netlist order, signals routed
$(BK)/%.def: $(BK)/%.v bank/route.tcl $(BK)/cells.lef $(LEF_OUT)
	BANK_TOP=$* BANK_V=$(abspath $<) BANK_LEFS="$(abspath $(LEF_OUT)) $(abspath $(BK)/cells.lef)" \
	  BANK_DEF=$(abspath $@).tmp BANK_LEF=$(abspath $(BK))/$*.lef.tmp KIT=$(KIT) \
	  $(OPENROAD) bank/route.tcl > $(BK)/$*.route.log 2>&1 || { tail -20 $(BK)/$*.route.log; exit 1; }
	mv $(BK)/$*.lef.tmp $(BK)/$*.lef
	mv $@.tmp $@
$(BK)/%.lef: $(BK)/%.def ;

# the KLayout technology of the merge: the block's corrected copy of the
# kit's sky130hs.lyt (mk/domain.mk) with the LEF files of the bank's cells
$(BK)/bank.lyt: $(BB)/sky130hs_fixed.lyt $(LEF_OUT) $(BK)/cells.lef
	sed 's|<lef-files>merged.lef</lef-files>|<lef-files>$(KIT)/lef/sky130_fd_sc_hs.tlef</lef-files><lef-files>$(abspath $(LEF_OUT))</lef-files><lef-files>$(abspath $(BK)/cells.lef)</lef-files>|' $< > $@.tmp
	grep -q 'cells.lef' $@.tmp && mv $@.tmp $@

# the bank's GDS: DEF and the cells' GDS merged by ORFS's def2stream.py in
# KLayout (used where it lies), each signal pin's box then drawn as metal
# (scripts/pinmetal.rb: the abstract LEF promises it), its LVS reference written from the
# description and its rule mode beside it (scripts/check.tcl reads both)
# a static pattern rule: the library cells' $(B)/gds/$(LIB)__%.gds would
# otherwise win on a clean tree (the .def does not exist yet)
$(BANK_GDS): $(B)/gds/sky130_icary_sc_hsr__canarybank%.gds: $(BK)/sky130_icary_sc_hsr__canarybank%.def $(BK)/bank.lyt $(CELL_GDS) $(BANK_CELL_GDS) $(BANK_SRC) scripts/pinmetal.rb
	cd $(BK) && klayout -zz -rd design_name=$(LIB)__canarybank$* -rd in_def=$(abspath $<) \
	  -rd in_files="$(abspath $(CELL_GDS) $(BANK_CELL_GDS))" -rd seal_file="" -rd layer_map="" \
	  -rd out_file=$(abspath $(BK))/merged_$(LIB)__canarybank$*.gds -rd tech_file=$(abspath $(BK)/bank.lyt) \
	  -r $(FLOW_HOME)/util/def2stream.py > $(abspath $(BK))/$(LIB)__canarybank$*.merge.log 2>&1 \
	  || { tail -20 $(abspath $(BK))/$(LIB)__canarybank$*.merge.log; exit 1; }
	$(TCLSH) scripts/bank.tcl spice $(LIB)__canarybank$* $(B)/gds/$(LIB)__canarybank$*.ref.spice
	echo min > $(B)/gds/$(LIB)__canarybank$*.mode
	$(KLAYOUT) -zz -rd gds=$(abspath $(BK))/merged_$(LIB)__canarybank$*.gds -rd top=$(LIB)__canarybank$* -rd out=$(abspath $@).tmp \
	  -r scripts/pinmetal.rb > $(BK)/$(LIB)__canarybank$*.pinmetal.log 2>&1 || { tail -5 $(BK)/$(LIB)__canarybank$*.pinmetal.log; exit 1; }
	rm $(BK)/merged_$(LIB)__canarybank$*.gds
	mv $@.tmp $@

# the LVS reference is written by the GDS rule above (a domain with
# MONITOR=banks reads it: mk/domain.mk DOM_BANK_REFS)
$(foreach b,$(BANKS),$(B)/gds/$(b).ref.spice): $(B)/gds/%.ref.spice: $(B)/gds/%.gds
	test -s $@

# The readout runs on the bank's C-only extraction (each capacitance once,
# no resistance): its times are a write, 10 s holds and ramps of ms, against
# wiring RC of ps; the bank's flat RC netlist (composed like every cell's,
# tcl/icary/pex.tcl, and checked) spreads the couplings of its long nets
# over every sub-node, 31,000 capacitors against 1,900, and ran each
# readout past 15 minutes.
# checks of every bank: DRC in both decks and LVS (the Makefile's rules on
# $(B)/gds/<bank>.gds) and the nine-step order by the DC sweep at every
# retention corner (make test, reports/banks.txt); the thermometer readout
# at every retention corner by make bank-readout (reports/banks-readout.txt,
# committed; six ngspice runs of 1-7 minutes, over the CI budget: make test
# checks the committed report and that its order lines are this build's)
BANK_TRAN_CORNERS := $(RET_CORNERS)
BR := $(R)/bank
BANK_EXT := $(foreach c,$(BANK_CELLS),$(BK)/ext/$(c).rc.spice)
$(BK)/ext/%.rc.spice $(BK)/ext/%.c.spice: $(B)/gds/%.gds scripts/magic_extract.tcl scripts/sim.tcl tcl/icary/tools.tcl tcl/icary/pex.tcl
	mkdir -p $(dir $@)
	$(TCLSH) scripts/sim.tcl extract $(abspath $<) $* $(abspath $(BK)/ext/$*) > /dev/null
BANK_ORDER := $(foreach b,$(BANKS),$(foreach k,$(RET_CORNERS),$(BR)/$(b).$(k).order.txt))
BANK_TRAN  := $(foreach b,$(BANKS),$(foreach k,$(BANK_TRAN_CORNERS),$(BR)/$(b).$(k).tran.txt))
BANK_RPT   := $(foreach b,$(BANKS),$(R)/drc/$(b).magic.txt $(R)/drc/$(b).klayout.txt $(R)/lvs/$(b).txt) \
              $(BANK_ORDER)
define BANK_CORNER_RULE
$(BR)/%.$(1).order.txt: $(BANK_EXT) $(filter %.$(1).txt,$(RET_RPT)) $(BANK_CHK_SRC) $(RET_SRC)
	mkdir -p $$(dir $$@)
	$(TCLSH) scripts/bank.tcl order $$* $(1) "$(abspath $(BK)/ext)" $(abspath $(RR)) $$(abspath $$@)
$(BR)/%.$(1).tran.txt: $(BK)/ext/%.c.spice $(BANK_CHK_SRC) $(RET_SRC)
	mkdir -p $$(dir $$@)
	$(TCLSH) scripts/bank.tcl tran $$* $(1) $$(abspath $$<) $$(abspath $$@)
endef
$(foreach k,$(RET_CORNERS),$(eval $(call BANK_CORNER_RULE,$(k))))

# the committed bank LEF must be the one the flow writes now (make bank-lef
# copies it); the committed table is rewritten by bank-check
BANK_FUNC := bank/$(LIB)__canarybank.functional.v
.PHONY: bank-lef bank-views
bank-views: $(BANK_FUNC)
$(BANK_FUNC): $(BANK_SRC)
	$(TCLSH) scripts/bank.tcl functional $@.tmp && mv $@.tmp $@
bank-lef: $(foreach b,$(BANKS),$(BK)/$(b).lef)
	$(foreach b,$(BANKS),cp $(BK)/$(b).lef lef/$(b).lef;)
bank-check: reports/banks.txt
CHECK_TARGETS += reports/banks.txt
reports/banks.txt: $(BANK_RPT) $(BANK_CHK_SRC)
	$(TCLSH) scripts/bank.tcl summary $@ $(abspath $(BANK_ORDER))
.PHONY: bank-readout
bank-readout: reports/banks-readout.txt
reports/banks-readout.txt: $(BANK_TRAN) $(BANK_ORDER) $(BANK_CHK_SRC)
	$(TCLSH) scripts/bank.tcl summary $@ $(abspath $(BANK_ORDER) $(BANK_TRAN))

# The banks' Liberty (issue 23, "The banks in the domain"; tcl/icary/
# banklib.tcl): one file per bank and corner of char/config.tcl, the bank
# as one cell for ORFS, characterised by one ngspice run on the bank's
# C-only extraction (above) with the library characteriser's method.
#   make bank-lib       $(BK)/lib/<bank>__<corner>.lib, one job each, its
#                       deck, log and result in its own folder
#                       $(BK)/lib/<bank>__<corner>/
#   make bank-lib-copy  copy them to lib/ (then commit them)
#   make bank-libcheck  every committed lib/<bank>__<corner>.lib equals its
#                       regeneration (structure exact, numbers within
#                       char/config.tcl compare_tolerance, as make libcheck),
#                       OpenSTA and yosys read it without an error or a
#                       warning, damaged copies caught -> $(BR)/banklib.txt
#                       (make test; its searches start from the committed
#                       answers, char.tcl hints: ~25-40 s of CPU a file)
BL := $(BK)/lib
BANK_LIB_SRC := $(CHAR_SRC) tcl/icary/banklib.tcl tcl/icary/bank.tcl scripts/bank.tcl bank/banks.tcl
BANK_LIBS := $(foreach b,$(BANKS),$(foreach k,$(CHAR_CORNERS),$(BL)/$(b)__$(k).lib))
define BANK_LIB_RULE
$(BL)/$(1)__$(2).lib: $(BK)/ext/$(1).c.spice lef/$(1).lef $(BANK_LIB_SRC)
	mkdir -p $$(dir $$@)
	$(CHAR_ENV) $(TCLSH) scripts/bank.tcl lib $(1) $(2) $(abspath $(BK)/ext/$(1).c.spice) $(abspath lef/$(1).lef) \
	  $(abspath lib/$(1)__$(2).lib) $$(abspath $$@)
endef
$(foreach b,$(BANKS),$(foreach k,$(CHAR_CORNERS),$(eval $(call BANK_LIB_RULE,$(b),$(k)))))
.PHONY: bank-lib bank-lib-copy bank-libcheck
bank-lib: $(BANK_LIBS)
bank-lib-copy: $(BANK_LIBS)
	$(foreach f,$(BANK_LIBS),cp $(f) lib/$(notdir $(f));)
bank-libcheck: $(BR)/banklib.txt
CHECK_TARGETS += $(BR)/banklib.txt
$(BR)/banklib.txt: $(BANK_LIBS) $(wildcard $(foreach b,$(BANKS),lib/$(b)__*.lib)) $(BANK_LIB_SRC)
	mkdir -p $(dir $@)
	$(TCLSH) scripts/bank.tcl libcheck $(abspath $@) $(foreach f,$(BANK_LIBS),$(abspath lib/$(notdir $(f))):$(abspath $(f)))
