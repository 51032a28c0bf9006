# mk/char.mk -- characterisation and Liberty (included by the Makefile).
#   make lib         characterise every (cell, corner) -- one ngspice job each,
#                    fragment $(B)/char/<cell>.<corner>.lib (+ .dat .sp .log)
#                    -- merge into $(B)/char/$(LIB)__<corner>.lib and copy those
#                    to the committed lib/ (then commit them)
#   make libcheck    OpenSTA + yosys read the committed lib/*.lib (errors and
#                    warnings listed), committed == regenerated, damaged copies
#                    caught -> $(R)/char/libcheck.txt; OpenSTA times two of
#                    our flip-flops with our arcs -> $(R)/char/staseq.txt
#   make resim       every arc re-simulated at an off-grid (slew, load) point
#                    against the committed tables, and a damaged copy with one
#                    delay halved that must fail -> $(R)/char/resim.txt
#   make kitcompare  reports/kit-compare.txt (committed): our cells beside the
#                    nearest kit cells, kit figures parsed from the kit Liberty
# Corners come from char/config.tcl (the lines "NAME {section ...").
CB            := $(B)/char
CHAR_CORNERS  := $(shell sed -n 's/^ *\([A-Za-z0-9_]*\) {section .*/\1/p' char/config.tcl)
CHAR_SRC      := scripts/char.tcl tcl/icary/char.tcl char/config.tcl cells/cells.tcl \
                 $(wildcard cells/*/definition.tcl) tcl/icary/tools.tcl tcl/icary/gds.tcl tcl/icary/libtable.tcl
# cells with timing arcs: those of a family whose definition says class logic
# or class seq (the flip-flops: CLK->Q re-simulated)
CHAR_LOGIC_FAMS := $(notdir $(patsubst %/,%,$(dir $(shell grep -l -E '^ *class (logic|seq)' cells/*/definition.tcl))))
CHAR_ARC_CELLS  := $(shell sed -n 's/^ *\($(LIB)__[a-z0-9_]*\) *\([a-z0-9]*\) .*/\1 \2/p' cells/cells.tcl \
                     | awk '{print $$2, $$1}' | grep -E '^($(subst $() ,|,$(strip $(CHAR_LOGIC_FAMS)))) ' | cut -d' ' -f2)
CHAR_LIBS     := $(foreach k,$(CHAR_CORNERS),$(CB)/$(LIB)__$(k).lib)
# what make test regenerates (char/config.tcl ci): every cell at the full
# corners, the sample cells at the others (make libcheck-all: every corner)
CHAR_CI_FULL   ?= $(shell sed -n 's/^ *full {\(.*\)}.*/\1/p' char/config.tcl)
CHAR_CI_SAMPLE := $(shell sed -n 's/^ *sample {\(.*\)}.*/\1/p' char/config.tcl)
CHAR_CI_OTHER  := $(filter-out $(CHAR_CI_FULL),$(CHAR_CORNERS))
CHAR_CI_FRAGS  := $(foreach k,$(CHAR_CI_FULL),$(foreach c,$(CELLS),$(CB)/$(c).$(k).lib)) \
                  $(foreach k,$(CHAR_CI_OTHER),$(foreach c,$(CHAR_CI_SAMPLE),$(CB)/$(c).$(k).lib))
CHAR_COMMITTED := $(foreach k,$(CHAR_CORNERS),lib/$(LIB)__$(k).lib)
CHAR_RESIM    := $(foreach c,$(CHAR_ARC_CELLS),$(foreach k,$(CHAR_CORNERS),$(R)/char/resim/$(c).$(k).txt))
KIT_HS_LIB    := $(KIT)/lib/sky130_fd_sc_hs__tt_025C_1v80.lib
KIT_HD_LIB    := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
# ngspice: one thread per job, make -j provides the parallelism
CHAR_ENV      := OMP_NUM_THREADS=1

.PHONY: lib libcheck libcheck-all resim kitcompare
lib: $(CHAR_LIBS)
	mkdir -p lib
	$(foreach k,$(CHAR_CORNERS),cmp -s $(CB)/$(LIB)__$(k).lib lib/$(LIB)__$(k).lib || cp $(CB)/$(LIB)__$(k).lib lib/$(LIB)__$(k).lib;)
libcheck: $(R)/char/libcheck.txt $(R)/char/staseq.txt
libcheck-all:
	$(MAKE) libcheck CHAR_CI_FULL="$(CHAR_CORNERS)"
resim: $(R)/char/resim.txt
kitcompare: reports/kit-compare.txt
CHECK_TARGETS += $(R)/char/libcheck.txt $(R)/char/staseq.txt $(R)/char/resim.txt reports/kit-compare.txt \
                 $(R)/char/bisectcheck.txt

# the method check of the searches' hints (tcl/icary/char.tcl _bisect): the
# cell with every kind of search (reset flip-flop), its committed answers
# moved one grid step: refused, and the whole bisection gives the committed
# figure (scripts/char.tcl bisectcheck)
CHAR_BISECT_CELL   := $(LIB)__srdfrtp_1
CHAR_BISECT_CORNER := tt_025C_1v80
$(R)/char/bisectcheck.txt: $(CB)/ext/$(CHAR_BISECT_CELL).rc.spice $(B)/gds/$(CHAR_BISECT_CELL).gds lib/$(LIB)__$(CHAR_BISECT_CORNER).lib $(CHAR_SRC)
	mkdir -p $(dir $@)
	$(CHAR_ENV) $(TCLSH) scripts/char.tcl bisectcheck $(CHAR_BISECT_CELL) $(CHAR_BISECT_CORNER) $(abspath $(B)/gds/$(CHAR_BISECT_CELL).gds) $(abspath $<) $(abspath lib/$(LIB)__$(CHAR_BISECT_CORNER).lib) $(abspath $@)

# RC extraction for characterisation, in a directory of its own (no race with
# the LVS or simulation extractions of the same cell)
$(CB)/ext/%.rc.spice: $(B)/gds/%.gds scripts/magic_extract.tcl scripts/char.tcl tcl/icary/tools.tcl tcl/icary/pex.tcl
	$(TCLSH) scripts/char.tcl extract $* $(abspath $<) $(abspath $(CB)/ext/$*)
	cp $(CB)/ext/$*/$*.rc.spice $@

# one job per (cell, corner): $(CB)/<cell>.<corner>.lib (+ .dat, .sp, .log)
define CHAR_CORNER_RULE
$(CB)/%.$(1).lib: $(CB)/ext/%.rc.spice $(B)/gds/%.gds $(CHAR_SRC)
	$(CHAR_ENV) $(TCLSH) scripts/char.tcl cell $$* $(1) $$(abspath $(B)/gds/$$*.gds) $$(abspath $$<) $$(abspath $(CB))

$(CB)/$(LIB)__$(1).lib: $(foreach c,$(CELLS),$(CB)/$(c).$(1).lib) scripts/char.tcl tcl/icary/char.tcl char/config.tcl
	$(TCLSH) scripts/char.tcl merge $(1) $$(abspath $$@) $(foreach c,$(CELLS),$(abspath $(CB)/$(c).$(1).lib))

$(R)/char/resim/%.$(1).txt: $(CB)/ext/%.rc.spice $(B)/gds/%.gds lib/$(LIB)__$(1).lib $(CHAR_SRC)
	mkdir -p $$(dir $$@)
	$(CHAR_ENV) $(TCLSH) scripts/char.tcl resim $$* $(1) $$(abspath $(B)/gds/$$*.gds) $$(abspath $$<) $$(abspath lib/$(LIB)__$(1).lib) $$(abspath $$@)
endef
$(foreach k,$(CHAR_CORNERS),$(eval $(call CHAR_CORNER_RULE,$(k))))

comma := ,
# the committed files are read as they are (no rule writes lib/*.lib except
# `make lib`, so a check can never overwrite what it checks).  Full corners:
# committed == regenerated; the others: the sample cells' regenerated
# groups must appear in the committed library byte for byte.  The report
# says which corners were checked which way.
# (libcheck.cfg: the corners checked whole and by sample, rewritten only
# when they change -- make libcheck-all checks every corner whole -- so
# that an up-to-date report is not made again)
$(R)/char/libcheck.cfg: FORCE
	$(call WRITE_IF_CHANGED,"full $(CHAR_CI_FULL)" "sample $(CHAR_CI_SAMPLE)")
$(R)/char/libcheck.txt: $(foreach k,$(CHAR_CI_FULL),$(CB)/$(LIB)__$(k).lib) $(CHAR_CI_FRAGS) $(wildcard $(CHAR_COMMITTED)) $(CHAR_SRC) \
    $(R)/char/libcheck.cfg scripts/char.tcl
	mkdir -p $(dir $@)
	$(TCLSH) scripts/char.tcl libcheck $(abspath $@) \
	  $(foreach k,$(CHAR_CI_FULL),$(k):$(abspath lib/$(LIB)__$(k).lib):$(abspath $(CB)/$(LIB)__$(k).lib)) \
	  $(foreach k,$(CHAR_CI_OTHER),$(k):$(abspath lib/$(LIB)__$(k).lib):sample=$(subst $() ,$(comma),$(foreach c,$(CHAR_CI_SAMPLE),$(abspath $(CB)/$(c).$(k).lib))))

# every output's max_capacitance where its transition reaches the file's
# max_transition (issue 47), in every committed Liberty of ours and of the
# banks -> reports/lib-maxcap.txt (a gate); the damaged copy of the tt
# library (tests/cases/mutants-lib/maxcap-lastload.tcl: bufkapwr_2's X at
# its tables' last load) must fail
LIBMAXCAP_LIBS = $(CHAR_COMMITTED) $(foreach b,$(BANKS),$(foreach k,$(CHAR_CORNERS),lib/$(b)__$(k).lib))
reports/lib-maxcap.txt: $(LIBMAXCAP_LIBS) scripts/libmaxcap.tcl tcl/icary/libtable.tcl
	$(TCLSH) scripts/libmaxcap.tcl -expect pass $@ $(LIBMAXCAP_LIBS)
$(R)/char/maxcap-fault.txt: lib/$(LIB)__tt_025C_1v80.lib tests/cases/mutants-lib/maxcap-lastload.tcl tests/lib/patch.tcl scripts/libmaxcap.tcl tcl/icary/libtable.tcl
	mkdir -p $(dir $@)
	$(TCLSH) tests/lib/patch.tcl tests/cases/mutants-lib/maxcap-lastload.tcl $< $(R)/char/maxcap-fault.lib
	$(TCLSH) scripts/libmaxcap.tcl -expect fail $@ $(R)/char/maxcap-fault.lib
CHECK_TARGETS += reports/lib-maxcap.txt $(R)/char/maxcap-fault.txt

# OpenSTA uses our sequential arcs: two flip-flops and a kit hs inverter
# timed with the committed tt library (+ damaged copies)
$(R)/char/staseq.txt: lib/$(LIB)__tt_025C_1v80.lib tests/cases/char-sta/seqpair.v $(KIT_HS_LIB) scripts/char.tcl tcl/icary/char.tcl
	mkdir -p $(dir $@)
	$(TCLSH) scripts/char.tcl staseq $(abspath $@) $(abspath lib/$(LIB)__tt_025C_1v80.lib) $(KIT_HS_LIB) $(abspath tests/cases/char-sta/seqpair.v)

# (its damaged copy is compared with the regenerated library of the first
# report's corner, tt: a full corner; not every corner's library)
$(R)/char/resim.txt: $(CHAR_RESIM) $(foreach k,$(CHAR_CI_FULL),$(CB)/$(LIB)__$(k).lib) scripts/char.tcl
	$(TCLSH) scripts/char.tcl resim-summary $(abspath $@) $(abspath $(CB)/mutant) $(abspath $(CB)) $(abspath $(CHAR_RESIM))

# (the headers' Ron/Ion/Ioff come from the .dat of every corner)
reports/kit-compare.txt: $(wildcard $(CHAR_COMMITTED)) $(CHAR_CI_FRAGS) \
    scripts/kitcompare.tcl $(CHAR_SRC) $(KIT_HS_LIB) $(KIT_HD_LIB)
	$(TCLSH) scripts/char.tcl kitcompare $(abspath $@) $(abspath lib/$(LIB)__tt_025C_1v80.lib) $(abspath $(CB))
