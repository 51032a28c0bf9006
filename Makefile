# ICARY -- retention and standby cells for SKY130 on 3.33 um hs rows.
# One Makefile drives everything.  `make` sets up and builds; `make test` checks.
# Every cell / array is a pattern target, so `make -j` runs them in parallel.

SHELL := bash
.SHELLFLAGS := -eo pipefail -c
# make test (scripts/ci.tcl) sets ICARY_COSTLOG: every recipe line then runs
# through scripts/costsh, which logs its target, times and CPU for the cost
# report (build/ci-cost.txt, tcl/icary/cost.tcl)
ifneq ($(ICARY_COSTLOG),)
SHELL := $(CURDIR)/scripts/costsh
.SHELLFLAGS = $@ -eo pipefail -c
endif
.DELETE_ON_ERROR:
.SECONDARY:
.SUFFIXES:
MAKEFLAGS += --no-builtin-rules
# parallel by default on every core (JOBS=2 make test to limit)
JOBS ?= $(shell nproc)
MAKEFLAGS += -j$(JOBS)

include mk/config.mk
# areas with their own rules (views, simulation, characterisation); each
# appends its report targets to CHECK_TARGETS
CHECK_TARGETS :=
.DEFAULT_GOAL := all
-include mk/views.mk mk/sim.mk mk/char.mk mk/kitcal.mk mk/retention.mk mk/dcop.mk mk/mismatch.mk mk/domain.mk mk/bank.mk mk/abutment.mk mk/unmet.mk mk/pex.mk mk/dense.mk

.PHONY: all setup refs primitives cells drc lvs checks mutants wellbias test clean images help
all: setup refs primitives cells

help:
	@echo "make            set up (refs, fixtures, tool check) and build primitives and cells"
	@echo "make test       build, run every check (DRC, LVS, cut counts, mutants) and the tcltest suite"
	@echo "make primitives arrays of every primitive, both rule modes -> build/gds"
	@echo "make cells      library cells -> build/gds"
	@echo "make drc lvs    per-layout reports -> build/reports"
	@echo "make images     PNGs of the cells -> build/images"
	@echo "make dense      the dense generator's flip-flop tgff (issue 30): DRC and LVS -> build/reports"
	@echo "make bench      time the slowest ngspice deck of each kind (after make test), and make domain on macc (bench-domain)"
	@echo "make clean      remove build/"

# ---- setup ---------------------------------------------------------------
setup: $(B)/nodeinfo.txt
$(B)/nodeinfo.txt: scripts/setup.sh
	@bash scripts/setup.sh $@

# shared project documents, copied by command (never retyped): the reference
# papers, the team's tool notes, and the third-party test designs.  Each
# copy is replaced whenever its content differs from the shared folder
# (names and bytes, not dates: a clean clone's files are all new)
REFS := $(SHARED)/references:docs/references $(SHARED)/notes:docs/notes \
        $(SHARED)/fixtures/iscas85:tests/fixtures/iscas85
refs:
	@for p in $(REFS); do s=$${p%%:*}; d=$${p#*:}; \
	  test -d "$$s" || { echo "make refs: $$s is missing"; exit 1; }; \
	  if ! diff -rq "$$s" "$$d" >/dev/null 2>&1; then \
	    rm -rf "$$d" && mkdir -p "$$(dirname "$$d")" && cp -r "$$s" "$$d" && echo "refs: $$d replaced by $$s"; fi; \
	done

# ---- layout --------------------------------------------------------------
primitives: $(PRIM_GDS)
cells: $(CELL_GDS) $(ROW_GDS)

$(B)/gds/prim_%.gds: scripts/primitives.tcl $(TCL_SRC) | $(B)/gds $(B)/logs
	ICARY_KIND=$(word 1,$(subst _, ,$*)) ICARY_MODE=$(word 2,$(subst _, ,$*)) ICARY_OUT=$(abspath $(B)/gds) \
	  $(MAGIC) scripts/primitives.tcl </dev/null > $(B)/logs/prim_$*.log 2>&1 \
	  || { tail -20 $(B)/logs/prim_$*.log; exit 1; }

$(B)/gds/$(LIB)__%.gds: scripts/cell.tcl cells/cells.tcl $(TCL_SRC) $(wildcard cells/*/layout.tcl) | $(B)/gds $(B)/logs
	ICARY_CELL=$(LIB)__$* ICARY_OUT=$(abspath $(B)/gds) \
	  $(MAGIC) scripts/cell.tcl </dev/null > $(B)/logs/$(LIB)__$*.log 2>&1 \
	  || { tail -20 $(B)/logs/$(LIB)__$*.log; exit 1; }

# rows: our cells between taps and next to kit hs cells (tests/cases/rows/*.tcl)
$(B)/gds/row_%.gds: tests/cases/rows/%.tcl scripts/row.tcl scripts/row.rb $(CELL_GDS) | $(B)/gds $(B)/logs
	ICARY_ROW=$(abspath $<) ICARY_OUT=$(abspath $(B)/gds) ICARY_GDSDIR=$(abspath $(B)/gds) \
	  $(TCLSH) scripts/row.tcl > $(B)/logs/row_$*.log 2>&1 \
	  || { tail -20 $(B)/logs/row_$*.log; exit 1; }

# damaged copies for the checker tests (tests/cases/mutants/*.tcl)
$(B)/gds/mut_%.gds: tests/cases/mutants/%.tcl scripts/mutant.tcl $(TCL_SRC) | $(B)/gds $(B)/logs
	ICARY_MUTANT=$(abspath $<) ICARY_OUT=$(abspath $(B)/gds) \
	  $(MAGIC) scripts/mutant.tcl </dev/null > $(B)/logs/mut_$*.log 2>&1 \
	  || { tail -20 $(B)/logs/mut_$*.log; exit 1; }

# each cell between two of our well taps, normal and flipped (for DRC)
$(B)/gds/tapped_%.gds: $(B)/gds/%.gds $(B)/gds/$(LIB)__tapkapwrvgnd_1.gds scripts/row.tcl scripts/row.rb | $(B)/gds $(B)/logs
	ICARY_TAPPED=$* ICARY_OUT=$(abspath $(B)/gds) ICARY_GDSDIR=$(abspath $(B)/gds) \
	  $(TCLSH) scripts/row.tcl > $(B)/logs/tapped_$*.log 2>&1 \
	  || { tail -20 $(B)/logs/tapped_$*.log; exit 1; }

# each cell right of our tap with kit cells filling its slot, the taps as
# far apart as make domain puts them for it; tapfit_kit: a slot of kit
# cells only at the widest such pitch (issue 22; reports/tapfit.txt)
TAPFIT := $(foreach c,$(CELLS),tapfit_$(c)) tapfit_kit
$(B)/gds/tapfit_%.gds: $(CELL_GDS) scripts/row.tcl scripts/row.rb tcl/icary/domain.tcl spec/signoff.tcl | $(B)/gds $(B)/logs
	ICARY_TAPFIT=$* ICARY_OUT=$(abspath $(B)/gds) ICARY_GDSDIR=$(abspath $(B)/gds) \
	  $(TCLSH) scripts/row.tcl > $(B)/logs/tapfit_$*.log 2>&1 \
	  || { tail -20 $(B)/logs/tapfit_$*.log; exit 1; }
$(B)/gds $(B)/logs $(B)/reports:
	mkdir -p $@

# ---- checks --------------------------------------------------------------
# name of a layout = its GDS basename; every layout gets both DRC decks,
# primitives and cells get LVS, relaxed arrays get the cut count.
LAYOUTS := $(notdir $(basename $(PRIM_GDS) $(ROW_GDS))) $(foreach c,$(CELLS),tapped_$(c)) $(TAPFIT)
DRC_RPT := $(foreach n,$(LAYOUTS),$(R)/drc/$(n).magic.txt $(R)/drc/$(n).klayout.txt)
LVS_RPT := $(foreach n,$(notdir $(basename $(PRIM_GDS) $(CELL_GDS))),$(R)/lvs/$(n).txt)
CUT_RPT := $(foreach n,$(notdir $(basename $(PRIM_GDS))) row_taps $(foreach c,$(CELLS),tapped_$(c)),$(R)/cuts/$(n).txt)

MUT_RPT := $(foreach n,$(MUTANTS),$(R)/drc/mut_$(n).magic.txt $(R)/drc/mut_$(n).klayout.txt \
             $(R)/lvs/mut_$(n).txt $(R)/cuts/mut_$(n).txt)

drc: $(DRC_RPT)
mutants: $(MUT_RPT)
lvs: $(LVS_RPT)
WELL_RPT := $(R)/wellbias/row_template.txt $(R)/wellbias/row_kittap.txt
wellbias: $(WELL_RPT)
# (make -j starts prerequisites in the order listed: the longest chains
# first -- the domains' ORFS runs and their checks, the characterisation with
# its 90 s flip-flop decks -- so that the many short jobs fill the cores at
# the end; build/ci-cost.txt shows each target's start and end)
checks: domains $(R)/char/libcheck.txt drc lvs $(CUT_RPT) $(WELL_RPT) mutants $(CHECK_TARGETS) reports/mutants.txt reports/primitives.txt reports/minedges.txt reports/template-measured.txt reports/tapfit.txt

# the template's kit: values re-measured from the kit views where they lie
.PHONY: template-check
template-check: reports/template-measured.txt
reports/template-measured.txt: scripts/template_measure.tcl tech/template.tcl $(TCL_SRC) \
    $(KIT)/lef/sky130_fd_sc_hs.tlef $(KIT)/lef/sky130_fd_sc_hs_merged.lef \
    $(KIT)/gds/sky130_fd_sc_hs.gds $(KIT)/make_tracks.tcl
	$(TCLSH) scripts/template_measure.tcl $@

$(R)/drc/%.magic.txt: $(B)/gds/%.gds scripts/magic_drc.tcl scripts/check.tcl
	$(TCLSH) scripts/check.tcl magic-drc $(abspath $<) $* $(abspath $@)
$(R)/drc/%.klayout.txt: $(B)/gds/%.gds scripts/check.tcl scripts/klayout_drc_batch.rb
	$(TCLSH) scripts/check.tcl klayout-drc $(abspath $<) $* $(abspath $@)
# KLayout DRC in batches: one KLayout process runs the kit deck on every
# layout of a batch (scripts/klayout_drc_batch.rb; KLayout's start-up,
# ~6 s, once a batch; the same reports byte for byte): the primitives, the
# rows, the tapped cells in two halves, the damaged copies.  The single
# rule above serves the rest (the banks).
define KL_BATCH
$(foreach n,$(1),$(R)/drc/$(n).klayout.txt) &: $(foreach n,$(1),$(B)/gds/$(n).gds) scripts/check.tcl scripts/klayout_drc_batch.rb
	$(TCLSH) scripts/check.tcl klayout-drc-batch $(foreach n,$(1),$(abspath $(B)/gds/$(n).gds) $(n) $(abspath $(R)/drc/$(n).klayout.txt))
endef
KL_TAPPED := $(foreach c,$(CELLS),tapped_$(c))
KL_HALF   := $(shell echo $$(( ($(words $(KL_TAPPED)) + 1) / 2 )))
$(eval $(call KL_BATCH,$(notdir $(basename $(PRIM_GDS)))))
$(eval $(call KL_BATCH,$(notdir $(basename $(ROW_GDS)))))
$(eval $(call KL_BATCH,$(wordlist 1,$(KL_HALF),$(KL_TAPPED))))
$(eval $(call KL_BATCH,$(wordlist $(shell echo $$(( $(KL_HALF) + 1 ))),$(words $(KL_TAPPED)),$(KL_TAPPED))))
$(eval $(call KL_BATCH,$(addprefix mut_,$(MUTANTS))))
$(eval $(call KL_BATCH,$(TAPFIT)))
$(R)/lvs/%.txt: $(B)/gds/%.gds scripts/magic_extract.tcl scripts/check.tcl $(wildcard cells/*/*.spice)
	$(TCLSH) scripts/check.tcl lvs $(abspath $<) $* $(abspath $@)
$(R)/cuts/%.txt: $(B)/gds/%.gds $(CHECK_SRC)
	$(TCLSH) scripts/check.tcl cuts $(abspath $<) $* $(abspath $@)
$(R)/wellbias/%.txt: $(B)/gds/%.gds scripts/magic_extract.tcl scripts/check.tcl
	$(TCLSH) scripts/check.tcl wellbias $(abspath $<) $* $(abspath $@)
$(R)/minedges/%.txt: $(B)/gds/%.gds $(CHECK_SRC)
	$(TCLSH) scripts/check.tcl minedges $(abspath $<) $* $(abspath $@)

# every damaged copy, the check that caught it and its message (committed)
reports/mutants.txt: $(MUT_RPT) $(filter $(R)/sim/mut_%,$(SIM_MUT_RPT)) $(LEF_RPT) $(XOR_RPT) \
    $(R)/char/libcheck.txt $(R)/char/resim.txt $(R)/char/bisectcheck.txt $(R)/pex/$(LIB)__srdfxtp_1.txt reports/kit-calibration.txt domain-gate-$(BLK) domain-gate-gcd $(RET_MUT_RPT) $(LOOP_RPT) \
    $(ABR)/fault-nsdm.txt $(ABR)/fault-kitlist.txt domain-gate-retacc $(R)/coverage/fault-drop.txt \
    $(R)/char/maxcap-fault.txt scripts/mutants_report.tcl
	$(TCLSH) scripts/mutants_report.tcl $(abspath $(R)) $(abspath $(BLK_DIR)) $(abspath $(DOM))/gcd $(abspath $(DOM))/retacc $@

# the tap fit of every cell (committed)
reports/tapfit.txt: $(foreach n,$(TAPFIT),$(R)/drc/$(n).magic.txt $(R)/drc/$(n).klayout.txt) scripts/summary.tcl
	$(TCLSH) scripts/summary.tcl tapfit $(abspath $(R)) $@ $(abspath $(B)/gds) $(TAPFIT)
# short tables a reviewer reads in a diff (committed)
reports/primitives.txt: $(DRC_RPT) $(LVS_RPT) $(CUT_RPT) scripts/summary.tcl
	$(TCLSH) scripts/summary.tcl primitives $(abspath $(R)) $@ $(LAYOUTS)
reports/minedges.txt: $(foreach n,$(notdir $(basename $(PRIM_GDS))),$(R)/minedges/$(n).txt) scripts/summary.tcl
	$(TCLSH) scripts/summary.tcl minedges $(abspath $(R)) $@ $(notdir $(basename $(PRIM_GDS)))

# ---- pictures ------------------------------------------------------------
images: $(foreach n,$(LAYOUTS) $(BANKS),$(B)/images/$(n).png) docs/template.png
$(B)/images/%.png: $(B)/gds/%.gds scripts/klayout_png.rb
	mkdir -p $(dir $@)
	$(KLAYOUT) -zz -rd gds=$(abspath $<) -rd png=$(abspath $@) -r scripts/klayout_png.rb
docs/template.png: $(B)/gds/row_template.gds scripts/klayout_png.rb
	$(KLAYOUT) -zz -rd gds=$(abspath $<) -rd png=$(abspath $@) -rd size=900 -r scripts/klayout_png.rb

# ---- benchmark -------------------------------------------------------------
# the slowest ngspice deck of each kind of the last make test, alone,
# single-threaded, 3 runs each (outside make test) -> reports/bench.txt
.PHONY: bench bench-domain
bench: bench-domain
	$(TCLSH) scripts/bench.tcl reports/bench.txt 3
# make domain on our 2,636-gate multiply-accumulate (issue 49), whole, on
# the two cores BENCH_CPUS -> reports/bench-domain.txt
BENCH_CPUS ?= 0,1
bench-domain:
	$(TCLSH) scripts/bench_domain.tcl reports/bench-domain.txt macc tests/cases/domain/macc.v clk 10 $(BENCH_CPUS)

# ---- tests ---------------------------------------------------------------
# staged, timed (build/ci-times.txt); ends with "N passed, N failed".
# checks holds drc, lvs, sim and the block: one make run, so that no core
# idles at a stage's end while its last long job runs
CI_STAGES ?= setup refs primitives cells checks unmet
test:
	@$(TCLSH) scripts/ci.tcl $(JOBS) $(CI_STAGES)

clean:
	rm -rf $(B)
