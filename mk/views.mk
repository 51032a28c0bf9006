# mk/views.mk -- library views and their checks (included by the Makefile).
#   make lef       write the library LEF with Magic into build/lef and copy it
#                  to the committed lef/$(LIB).lef (then commit it)
#   make lefcheck  OpenROAD + Tcl check of the committed LEF, its damaged
#                  copies, and that it equals the regenerated one
#   make xor       KLayout XOR of every cell against the kit cells of its width
#                  (reports/kit-xor.txt) and the planted kit copies
# The abutment row (tests/cases/rows/abut.tcl) is a row like the others: its
# DRC reports come from the Makefile's row and DRC rules.  Its row file also
# reads the definitions (flip-flops: class seq) and the kit LEF (widths).
OPENROAD ?= openroad -no_init -no_splash -exit
LEF_OUT  := lef/$(LIB).lef
LEF_GEN  := $(B)/lef/$(LIB).lef
V        := $(R)/views
DEFS     := $(wildcard cells/*/definition.tcl)
VIEW_MUT_LEF := $(basename $(notdir $(wildcard tests/cases/mutants-views/lef_*.tcl)))
VIEW_MUT_XOR := $(basename $(notdir $(wildcard tests/cases/mutants-views/xor_*.tcl)))
LEF_RPT  := $(V)/lef-diff.txt $(V)/lefcheck.txt $(foreach m,$(VIEW_MUT_LEF),$(V)/mut_$(m).txt)
XOR_RPT  := reports/kit-xor.txt $(foreach m,$(VIEW_MUT_XOR),$(V)/mut_$(m).txt)

.PHONY: lef lefcheck xor
lef: $(LEF_GEN)
	cp $(LEF_GEN) $(LEF_OUT)
lefcheck: $(LEF_RPT)
xor: $(XOR_RPT)

$(LEF_GEN): scripts/lef.tcl cells/cells.tcl $(DEFS) $(CELL_GDS) $(TCL_SRC) | $(B)/logs
	mkdir -p $(dir $@)
	ICARY_GDSDIR=$(abspath $(B)/gds) ICARY_OUT=$(abspath $@) \
	  $(MAGIC) scripts/lef.tcl </dev/null > $(B)/logs/lef.log 2>&1 \
	  || { tail -20 $(B)/logs/lef.log; exit 1; }

# the committed LEF must be the one the scripts write now
$(V)/lef-diff.txt: $(LEF_GEN) $(LEF_OUT)
	mkdir -p $(dir $@)
	{ if cmp -s $(LEF_OUT) $(LEF_GEN); then echo "equal 1"; \
	  else echo "equal 0"; echo "# $(LEF_OUT) differs from $(LEF_GEN): run make lef and commit"; \
	       diff $(LEF_OUT) $(LEF_GEN) | head -40 || true; fi; } > $@

# LEF check on the committed file, and on damaged copies (which must fail it)
$(V)/lefcheck.txt: $(LEF_OUT) scripts/lefcheck.tcl cells/cells.tcl $(DEFS) $(CELL_GDS) $(TCL_SRC) | $(B)/logs
	mkdir -p $(dir $@)
	ICARY_LEF=$(abspath $<) ICARY_GDSDIR=$(abspath $(B)/gds) ICARY_OUT=$(abspath $@) \
	  $(OPENROAD) scripts/lefcheck.tcl > $(B)/logs/lefcheck.log 2>&1 \
	  || { tail -20 $(B)/logs/lefcheck.log; exit 1; }
$(B)/lef/mut_%.lef: tests/cases/mutants-views/%.tcl $(LEF_OUT) scripts/lefcheck.tcl
	mkdir -p $(dir $@)
	$(TCLSH) scripts/lefcheck.tcl damage $(abspath $<) $(abspath $(LEF_OUT)) $(abspath $@)
$(V)/mut_lef_%.txt: $(B)/lef/mut_lef_%.lef scripts/lefcheck.tcl cells/cells.tcl $(DEFS) $(CELL_GDS) $(TCL_SRC) | $(B)/logs
	mkdir -p $(dir $@)
	ICARY_LEF=$(abspath $<) ICARY_GDSDIR=$(abspath $(B)/gds) ICARY_OUT=$(abspath $@) \
	  $(OPENROAD) scripts/lefcheck.tcl > $(B)/logs/mut_lef_$*.log 2>&1 \
	  || { tail -20 $(B)/logs/mut_lef_$*.log; exit 1; }

# XOR against the kit (committed table) and renamed kit copies (must be equal)
reports/kit-xor.txt: scripts/xor.tcl cells/cells.tcl $(DEFS) $(CELL_GDS) $(TCL_SRC)
	$(TCLSH) scripts/xor.tcl library $(abspath $@)
# (a spec with `set library 1` XORs the library cells too)
$(V)/mut_xor_%.txt: tests/cases/mutants-views/xor_%.tcl scripts/xor.tcl cells/cells.tcl $(DEFS) $(CELL_GDS) $(TCL_SRC)
	mkdir -p $(dir $@)
	$(TCLSH) scripts/xor.tcl mutant $(abspath $<) $(abspath $@)

$(B)/gds/row_abut.gds: cells/cells.tcl $(DEFS) $(KIT)/lef/sky130_fd_sc_hs_merged.lef

# a picture of every cell (the Makefile draws the layouts it checks), all
# in one KLayout process; make test draws them (tests/views.test checks them)
CELL_PNG := $(foreach c,$(CELLS),$(B)/images/$(c).png)
images: $(CELL_PNG)
$(CELL_PNG) &: $(CELL_GDS) scripts/klayout_png.rb
	mkdir -p $(B)/images
	printf '%s\n' $(foreach c,$(CELLS),"$(abspath $(B)/gds/$(c).gds) $(abspath $(B)/images/$(c).png)") > $(B)/images/cells.jobs
	$(KLAYOUT) -zz -rd jobs=$(abspath $(B)/images/cells.jobs) -r scripts/klayout_png.rb

CHECK_TARGETS += $(LEF_RPT) $(XOR_RPT) $(CELL_PNG)
