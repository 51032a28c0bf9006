# mk/block.mk -- the ICARY demonstration block (issue 4): ISCAS-85 c432 in a
# header-gated domain, routed by ORFS on sky130hs rows, then checked from the
# merged GDS.  See block/README.md.  Targets:
#   make block          ORFS run -> $(BLK_RES)/6_final.{gds,odb,v,sdc,spef}
#   make block-check    layers, DRC (KLayout + Magic), LVS, STA, standby,
#                       each with its fault case, and the two reports
#   make block-png      build/block/icary_block.png
# Everything is generated under build/block (nothing routed is committed).
BB        := $(B)/block
BLK_TOP   := icary_block
BLK_WORK  := $(abspath $(BB))/orfs
BLK_RES   := $(BLK_WORK)/results/sky130hs/$(BLK_TOP)/base
BLK_GDS   := $(BLK_RES)/6_final.gds
BLK_ODB   := $(BLK_RES)/6_final.odb
BLK_CORES ?= 2
# extra ORFS command-line variables (experiments only; empty for the real run)
BLK_ORFS_ARGS ?=
# e.g. BLK_PIN="taskset -c 0,1" to pin the ORFS run to two cores when timing it
BLK_PIN ?=
BLK_LEF   ?= $(abspath lef/$(LIB).lef)
BLK_LIB   ?= $(abspath lib/$(LIB)__tt_025C_1v80.lib)
BLK_TAP   := $(LIB)__tapkapwrvgnd_1
BLK_SRC   := block/config.mk block/top.v block/constraint.sdc block/tapcell_psw.tcl \
             block/pdn.tcl block/post_pdn.tcl tests/fixtures/iscas85/c432.v
BLK_CHECK := $(TCLSH) scripts/block_check.tcl
BLK_OPENROAD := openroad
CELL_SPICE := $(wildcard cells/*/$(LIB)__*.spice)

.PHONY: block block-check block-png
block: $(BLK_GDS)
block-check: reports/block.txt reports/block-standby.txt $(BB)/$(BLK_TOP).png
	$(BLK_CHECK) gate $(BLK_RESULTS) $(BLK_FAULTS) $(BLK_STANDBY) $(BLK_STANDBY_FAULT)
block-png: $(BB)/$(BLK_TOP).png
CHECK_TARGETS += block-check

# corrected KLayout tech file for the GDS merge (toolchain-facts.md 6)
$(BB)/sky130hs_fixed.lyt: scripts/block_lyt.tcl $(KIT)/sky130hs.lyt
	$(TCLSH) scripts/block_lyt.tcl $(KIT)/sky130hs.lyt $@

# the run's settings; rewritten only when they change, so a different
# BLK_LEF/BLK_LIB/BLK_ORFS_ARGS/BLK_CORES reruns ORFS
$(BB)/orfs-config.txt: FORCE
	$(call WRITE_IF_CHANGED,"lef $(BLK_LEF)" "lib $(BLK_LIB)" "cores $(BLK_CORES)" "orfs_args $(BLK_ORFS_ARGS)")

# The ORFS run, from scratch each time (its own make is incremental on its
# own files only).  TAP_CELL_NAME and KLAYOUT_TECH_FILE must be on the
# command line (power-switch-facts.md 2b, pitfall a).  Our MAKEFLAGS (-j,
# no builtin rules) are not passed on.  The wall time goes to orfs-run.txt.
$(BLK_GDS): $(BLK_SRC) $(BLK_LEF) $(BLK_LIB) $(CELL_GDS) $(BB)/sky130hs_fixed.lyt $(BB)/orfs-config.txt
	rm -rf $(BLK_WORK) && mkdir -p $(BLK_WORK)
	t0=$$(date +%s.%N); \
	env -u MAKEFLAGS -u MAKELEVEL -u MFLAGS $(BLK_PIN) $(MAKE) -f $(FLOW_HOME)/Makefile \
	  DESIGN_CONFIG=$(abspath block/config.mk) WORK_HOME=$(BLK_WORK) ICARY_ROOT=$(abspath .) \
	  ICARY_LEF=$(BLK_LEF) ICARY_LIB=$(BLK_LIB) NUM_CORES=$(BLK_CORES) \
	  TAP_CELL_NAME=$(BLK_TAP) KLAYOUT_TECH_FILE=$(abspath $(BB))/sky130hs_fixed.lyt $(BLK_ORFS_ARGS) \
	  > $(BB)/orfs.log 2>&1 || { tail -30 $(BB)/orfs.log; exit 1; }; \
	t1=$$(date +%s.%N); \
	{ echo "orfs_wall_s $$(echo "$$t1 - $$t0" | bc)"; echo "cores $(BLK_CORES)"; echo "nproc $$(nproc)"; \
	  echo "lef $(patsubst $(abspath .)/%,%,$(BLK_LEF)) sha1 $$(sha1sum < $(BLK_LEF) | cut -c1-12)"; \
	  echo "lib $(patsubst $(abspath .)/%,%,$(BLK_LIB)) sha1 $$(sha1sum < $(BLK_LIB) | cut -c1-12)"; \
	  echo "orfs_args $(or $(BLK_ORFS_ARGS),none)"; } > $(BB)/orfs-run.txt
	test -s $@

# ---- views of the routed block -------------------------------------------
MAGIC_BATCH := magic -dnull -noconsole -rcfile $(MAGICRC)
BLK_EXT  := $(BB)/$(BLK_TOP).ext.spice
BLK_PWRV := $(BB)/$(BLK_TOP).pwr.v
BLK_HSREF := $(BB)/hs_ref.spice

# hs cells' LVS reference, extracted from the kit's hs GDS where it lies
$(BLK_HSREF): block/hsref.tcl $(KIT)/gds/sky130_fd_sc_hs.gds
	mkdir -p $(BB)
	ICARY_OUT=$(abspath $@) ICARY_WORKDIR=$(abspath $(BB))/work_hsref \
	  $(MAGIC_BATCH) block/hsref.tcl </dev/null > $(BB)/hsref.log 2>&1 || { tail -5 $(BB)/hsref.log; exit 1; }
	test -s $@

# Magic LVS extraction of the merged GDS
$(BLK_EXT): $(BLK_GDS) block/extract.tcl
	ICARY_GDS=$(BLK_GDS) ICARY_TOP=$(BLK_TOP) ICARY_OUT=$(abspath $@) ICARY_WORKDIR=$(abspath $(BB))/work_ext \
	  $(MAGIC_BATCH) block/extract.tcl </dev/null > $(BB)/extract.log 2>&1 || { tail -5 $(BB)/extract.log; exit 1; }
	test -s $@

# powered netlist from the final odb
$(BLK_PWRV): $(BLK_GDS) block/pwr_netlist.tcl
	ICARY_ODB=$(BLK_ODB) ICARY_OUT=$(abspath $@) $(BLK_OPENROAD) -no_init -exit block/pwr_netlist.tcl > $(BB)/pwr.log 2>&1 \
	  || { tail -5 $(BB)/pwr.log; exit 1; }
	test -s $@

# ---- checks, each with its fault case (-expect fail) ---------------------
BLK_RESULTS := $(BB)/layers.txt $(BB)/drc-klayout.txt $(BB)/drc-magic.txt $(BB)/lvs.txt \
               $(BB)/stats.txt $(BB)/sta.txt
BLK_FAULTS  := $(BB)/mut-layers.txt $(BB)/mut-drc-klayout.txt $(BB)/mut-drc-magic.txt \
               $(BB)/mut-lvs-swap.txt $(BB)/mut-lvs-hdr.txt $(BB)/mut-sta.txt
BLK_STANDBY := $(BB)/standby-tt_025C_1v80.txt $(BB)/standby-ss_100C_1v60.txt
BLK_STANDBY_FAULT := $(BB)/mut-standby.txt

$(BB)/layers.txt: $(BLK_GDS) scripts/block_check.tcl
	$(BLK_CHECK) layers $(BLK_GDS) $(BLK_TOP) $@
# fault: the same merge (ORFS's def2stream.py, its generated klayout.lyt) with
# the fix undone, i.e. the kit's key names: routing lands on 68/0..72/0
BLK_OBJ := $(BLK_WORK)/objects/sky130hs/$(BLK_TOP)/base
$(BB)/mut-layers.gds: $(BLK_GDS) scripts/block_lyt.tcl
	$(TCLSH) scripts/block_lyt.tcl -undo $(BLK_OBJ)/klayout.lyt $(BB)/mut-layers.lyt
	$(KLAYOUT) -zz -rd design_name=$(BLK_TOP) -rd in_def=$(BLK_RES)/6_final.def \
	  -rd in_files="$(KIT)/gds/sky130_fd_sc_hs.gds $(sort $(wildcard $(abspath $(B))/gds/$(LIB)__*.gds))" \
	  -rd seal_file= -rd out_file=$(abspath $@) -rd tech_file=$(abspath $(BB))/mut-layers.lyt \
	  -rd layer_map= -r $(FLOW_HOME)/util/def2stream.py > $(BB)/mut-layers.log 2>&1 \
	  || { tail -5 $(BB)/mut-layers.log; exit 1; }
$(BB)/mut-layers.txt: $(BB)/mut-layers.gds scripts/block_check.tcl
	$(BLK_CHECK) -expect fail layers $< $(BLK_TOP) $@

$(BB)/drc-klayout.txt: $(BLK_GDS) scripts/block_check.tcl
	BLK_CORES=$(BLK_CORES) $(BLK_CHECK) drc-klayout $(BLK_GDS) $(BLK_TOP) $@
$(BB)/drc-magic.txt: $(BLK_GDS) scripts/block_check.tcl
	$(BLK_CHECK) drc-magic $(BLK_GDS) $(BLK_TOP) $@
# fault: a met1 spacing error (two squares 0.10 apart) added to a copy of the block
$(BB)/mut-drc.gds: $(BLK_GDS) scripts/block_check.tcl
	$(BLK_CHECK) mutate-gds $(BLK_GDS) $(BLK_TOP) $@
$(BB)/mut-drc-klayout.txt: $(BB)/mut-drc.gds scripts/block_check.tcl
	BLK_CORES=$(BLK_CORES) $(BLK_CHECK) -expect fail drc-klayout $< $(BLK_TOP) $@
$(BB)/mut-drc-magic.txt: $(BB)/mut-drc.gds scripts/block_check.tcl
	$(BLK_CHECK) -expect fail drc-magic $< $(BLK_TOP) $@

$(BB)/lvs.txt: $(BLK_EXT) $(BLK_PWRV) $(BLK_HSREF) block/lvs.tcl scripts/block_check.tcl $(CELL_SPICE)
	$(BLK_CHECK) lvs $(BLK_EXT) $(BLK_PWRV) $(BLK_HSREF) $(BLK_TOP) $@
# faults: the powered netlist with two nets swapped / a header on the wrong control
$(BB)/mut-%.pwr.v: $(BLK_PWRV) scripts/block_check.tcl
	$(BLK_CHECK) mutate-netlist $* $< $@
$(BB)/mut-lvs-%.txt: $(BB)/mut-%.pwr.v $(BLK_EXT) $(BLK_HSREF) block/lvs.tcl scripts/block_check.tcl $(CELL_SPICE)
	$(BLK_CHECK) -expect fail lvs $(BLK_EXT) $< $(BLK_HSREF) $(BLK_TOP) $@

$(BB)/stats.txt: $(BLK_GDS) block/stats.tcl scripts/block_check.tcl
	$(BLK_CHECK) stats $(BLK_ODB) $@

$(BB)/sta.txt: $(BLK_GDS) block/sta.tcl scripts/block_check.tcl $(BLK_LIB)
	$(BLK_CHECK) sta $(BLK_RES)/6_final.v $(BLK_RES)/6_final.sdc $(BLK_RES)/6_final.spef $(BLK_LIB) $(BLK_TOP) $@
# fault: the same block against a 0.5 ns clock
$(BB)/mut-sta.txt: $(BLK_GDS) block/sta.tcl scripts/block_check.tcl $(BLK_LIB)
	$(BLK_CHECK) -expect fail sta $(BLK_RES)/6_final.v $(BLK_RES)/6_final.sdc $(BLK_RES)/6_final.spef $(BLK_LIB) $(BLK_TOP) $@ 0.5

# standby: ngspice on the whole extracted block, tt and ss
$(BB)/standby-%.txt: $(BLK_EXT) scripts/block_check.tcl
	$(BLK_CHECK) standby $(BLK_EXT) $(BLK_TOP) $* $(abspath $(BB))/standby $@
# fault: the "off" point with the headers held on
$(BB)/mut-standby.txt: $(BLK_EXT) scripts/block_check.tcl
	ICARY_STANDBY_HOLD_ON=1 $(BLK_CHECK) -expect fail standby $(BLK_EXT) $(BLK_TOP) tt_025C_1v80 $(abspath $(BB))/standby-mut $@

# ---- committed reports ----------------------------------------------------
reports/block.txt: $(BLK_RESULTS) $(BLK_FAULTS) scripts/block_check.tcl
	$(BLK_CHECK) report $@ stats=$(BB)/stats.txt orfs=$(BB)/orfs-run.txt sta=$(BB)/sta.txt \
	  layers=$(BB)/layers.txt drck=$(BB)/drc-klayout.txt drcm=$(BB)/drc-magic.txt lvs=$(BB)/lvs.txt \
	  mut1-layers-kit-lyt=$(BB)/mut-layers.txt mut2-drc-klayout-met1-gap=$(BB)/mut-drc-klayout.txt \
	  mut3-drc-magic-met1-gap=$(BB)/mut-drc-magic.txt mut4-lvs-swap=$(BB)/mut-lvs-swap.txt \
	  mut5-lvs-hdr-wrong-control=$(BB)/mut-lvs-hdr.txt mut6-sta-0.5ns=$(BB)/mut-sta.txt
reports/block-standby.txt: $(BLK_STANDBY) $(BLK_STANDBY_FAULT) scripts/block_check.tcl
	$(BLK_CHECK) report-standby $@ docs/references/leakage-monitor-body-bias.txt \
	  tt_025C_1v80=$(BB)/standby-tt_025C_1v80.txt ss_100C_1v60=$(BB)/standby-ss_100C_1v60.txt \
	  fault-headers-held-on=$(BB)/mut-standby.txt

# ---- picture (not committed) ----------------------------------------------
$(BB)/$(BLK_TOP).png: $(BLK_GDS) scripts/klayout_png.rb
	$(KLAYOUT) -zz -rd gds=$(BLK_GDS) -rd png=$(abspath $@) -rd size=1200 -r scripts/klayout_png.rb
