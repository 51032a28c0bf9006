# mk/abutment.mk -- every row cell beside every kit hs cell edge (issue 41).
#   make abutment   -> reports/abutment.txt, the proofs of the reduction and
#                      the two faults in build/reports/abutment/
# scripts/abutment.tcl drives it (KLayout side scripts/abutment.rb, Magic
# side scripts/abutment_magic.tcl).  The survey classes every kit and every
# one of our side edges by edge profile and picks the islands that cover
# every pair of classes; the islands are split into ABUT_BATCHES batches,
# each built, checked by KLayout and by Magic in a run folder of its own
# (build/abutment/b<N>/; the two decks of a batch run side by side), its
# markers attributed there; the report reads every batch.  The damaged
# copies of tests/cases/abutment run in build/abutment/mut/.  Measured
# step by step, one thread a tool: survey 42 s of CPU, each batch 6 s of
# rows, 21-22 s KLayout, 31-35 s Magic; the damaged copies 26 s (copies,
# rows, both decks), the probe 9 s, the rest 4 s: about 200 s of CPU;
# make abutment -j2 on 2 cores: 108 s.
AB       := $(B)/abutment
ABR      := $(R)/abutment
ABUT_BATCHES ?= 2
ABUT_NB  := $(shell seq 1 $(ABUT_BATCHES))
ABUT_SRC := scripts/abutment.tcl scripts/lib/abut_eval.tcl scripts/lib/abut_faults.tcl scripts/abutment.rb cells/cells.tcl
ABUT_KIT := $(KIT)/gds/sky130_fd_sc_hs.gds $(KIT)/lef/sky130_fd_sc_hs_merged.lef
ABUT_CASES := $(wildcard tests/cases/abutment/*.tcl)
ABUT_OUT := reports/abutment.txt $(ABR)/proof-sample.txt $(ABR)/proof-oneshape.txt \
            $(ABR)/fault-nsdm.txt $(ABR)/fault-kitlist.txt

.PHONY: abutment
abutment: $(ABUT_OUT)
CHECK_TARGETS += $(ABUT_OUT)

# edge profiles, classes and the cover, from the kit GDS and our GDS
$(AB)/profiles.txt: $(CELL_GDS) $(ABUT_SRC) $(ABUT_KIT)
	$(TCLSH) scripts/abutment.tcl survey $(abspath $@)

# batch N of the cover's islands; the damaged copies' rows
$(AB)/b%/rows.gds: $(AB)/profiles.txt
	$(TCLSH) scripts/abutment.tcl rows $(abspath $<) $* $(ABUT_BATCHES) $(abspath $(AB)/b$*)
$(AB)/mut/rows.gds: $(AB)/profiles.txt tests/cases/abutment/nsdm_short.tcl
	$(TCLSH) scripts/abutment.tcl mutrows $(abspath $<) $(abspath tests/cases/abutment/nsdm_short.tcl) $(abspath $(AB)/mut)

# both decks on a run folder's rows, then its markers attributed
$(AB)/%/klayout.txt: $(AB)/%/rows.gds scripts/klayout_drc_batch.rb
	$(TCLSH) scripts/abutment.tcl klayout $(abspath $(AB)/$*)
$(AB)/%/magic.txt: $(AB)/%/rows.gds scripts/abutment_magic.tcl
	$(TCLSH) scripts/abutment.tcl magic $(abspath $(AB)/$*)
$(AB)/%/junctions.txt: $(AB)/%/klayout.txt $(AB)/%/magic.txt
	$(TCLSH) scripts/abutment.tcl attribute $(abspath $(AB)/profiles.txt) $(abspath $(AB)/$*)

ABUT_JUN := $(foreach n,$(ABUT_NB),$(AB)/b$(n)/junctions.txt)
reports/abutment.txt: $(ABUT_JUN) $(AB)/profiles.txt
	$(TCLSH) scripts/abutment.tcl report $(abspath $(AB)/profiles.txt) $@ $(foreach n,$(ABUT_NB),$(abspath $(AB)/b$(n)))

# proof (a) and fault (a) from the damaged copies' rows
$(ABR)/proof-sample.txt $(ABR)/fault-nsdm.txt &: $(AB)/mut/junctions.txt
	$(TCLSH) scripts/abutment.tcl mutcheck $(abspath $(AB)/profiles.txt) $(abspath tests/cases/abutment/nsdm_short.tcl) \
	  $(abspath $(AB)/mut) $(abspath $(ABR)/proof-sample.txt) $(abspath $(ABR)/fault-nsdm.txt)
# proof (b): probe copies of a kit cell with one shape more
$(ABR)/proof-oneshape.txt: $(AB)/profiles.txt tests/cases/abutment/oneshape.tcl
	$(TCLSH) scripts/abutment.tcl oneshape $(abspath $<) $(abspath tests/cases/abutment/oneshape.tcl) $(abspath $@)
# fault (b): the report's evaluation with a copy of the kit list lacking a cell
$(ABR)/fault-kitlist.txt: $(ABUT_JUN) $(AB)/profiles.txt tests/cases/abutment/kitlist_missing.tcl
	$(TCLSH) scripts/abutment.tcl kitlist $(abspath $(AB)/profiles.txt) $(abspath tests/cases/abutment/kitlist_missing.tcl) \
	  $(abspath $@) $(foreach n,$(ABUT_NB),$(abspath $(AB)/b$(n)))
