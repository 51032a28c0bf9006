# mk/domain.mk -- make domain: any combinational design in a header-gated
# domain behind our headers, routed by ORFS on sky130hs rows and checked from
# the merged GDS (issue 20; block/README.md).
#   make domain VERILOG="<files>" TOP=<module> [PERIOD=<ns>] [CLAMP1="<outputs>"] [UTIL=<percent>]
#       -> build/domain/<TOP>/summary.txt ("key value" lines, last "verdict
#          pass|fail"); exits non-zero unless the verdict is pass
#   make domains       every design of DOMAIN_DESIGNS (make test runs them)
#   make block         the c432 block (Circuit432) and its committed reports
#   make block-png     build/domain/Circuit432/Circuit432_domain.png
# Steps of a design T (all under build/domain/T; nothing routed is committed):
#   design.txt   scripts/domain.tcl check: the input checked (yosys)
#   synth.v      ORFS synthesis of T alone (the sizing synthesis)
#   sizing.txt   scripts/domain.tcl size: switching current (OpenSTA) ->
#                headers, always-on buffers, floorplan; wrap.v,
#                constraint.sdc, plan.mk
#   orfs/        ORFS of the wrapper T_domain to 6_final.gds
#   checks       layers, KLayout and Magic DRC, LVS, STA, standby at tt and
#                ss, each with its damaged copy that must fail
#   summary.txt  scripts/domain.tcl summary; reports/domain-T.txt
#                (committed: the summary without run times)
# reports/headers.txt (Ron) and lib/ (pin capacitances) are read as
# committed, as the Liberty is: the sizing does not wait for make sim.
DOM       := $(B)/domain
BB        := $(DOM)
DOM_CORES ?= 2
# e.g. DOM_PIN="taskset -c 0,1" to pin the ORFS runs to two cores when timing them
DOM_PIN   ?=
DOM_LEF   ?= $(abspath lef/$(LIB).lef)
DOM_LIB   ?= $(abspath lib/$(LIB)__tt_025C_1v80.lib)
DOM_TAP   := $(LIB)__tapkapwrvgnd_1
DOM_STANDBY_CORNERS := tt_025C_1v80 ss_100C_1v60
DOM_CHECK := $(TCLSH) scripts/block_check.tcl
DOM_SRC   := scripts/domain.tcl tcl/icary/domain.tcl spec/signoff.tcl block/constraint.sdc
DOM_ORFS_SRC := block/config.mk block/tapcell_psw.tcl block/pdn.tcl block/post_pdn.tcl
MAGIC_BATCH := magic -dnull -noconsole -rcfile $(MAGICRC)
CELL_SPICE := $(wildcard cells/*/$(LIB)__*.spice)
ORFS_ENV  := env -u MAKEFLAGS -u MAKELEVEL -u MFLAGS

# the designs make test takes through make domain: TOP, then its VERILOG,
# CLAMP1, PERIOD and UTIL (empty: the spec's default)
DOMAIN_DESIGNS := Circuit432 addcmp32
DOM_Circuit432_VERILOG := tests/fixtures/iscas85/c432.v
DOM_Circuit432_CLAMP1  := out430 out431 out432
DOM_Circuit432_PERIOD  :=
DOM_Circuit432_UTIL    :=
DOM_addcmp32_VERILOG   := tests/cases/domain/addcmp32.v
DOM_addcmp32_CLAMP1    := gt
DOM_addcmp32_PERIOD    := 8
DOM_addcmp32_UTIL      :=
# the c432 block: reports/block.txt, reports/block-standby.txt
BLK       := Circuit432

.PHONY: domain domains block block-check block-png
# the command: the summary of an earlier run goes first, then the input is
# checked (a clear error before anything runs), then the design is built
domain:
	@test -n "$(TOP)" || { echo "make domain: TOP is not set: make domain VERILOG=\"<files>\" TOP=<module> [PERIOD=<ns>] [CLAMP1=\"<outputs>\"] [UTIL=<percent>]"; exit 1; }
	@rm -f $(DOM)/$(TOP)/summary.txt
	$(TCLSH) scripts/domain.tcl check $(DOM)/$(TOP) "$(VERILOG)" "$(TOP)" "$(CLAMP1)" "$(PERIOD)" "$(UTIL)"
	$(MAKE) --no-print-directory $(DOM)/$(TOP)/summary.txt VERILOG="$(VERILOG)" TOP="$(TOP)" CLAMP1="$(CLAMP1)" PERIOD="$(PERIOD)" UTIL="$(UTIL)"
	$(TCLSH) scripts/domain.tcl gate $(DOM)/$(TOP)/summary.txt

domains: $(foreach d,$(DOMAIN_DESIGNS),domain-gate-$(d))
block: $(DOM)/$(BLK)/summary.txt reports/block.txt reports/block-standby.txt
block-check: domain-gate-$(BLK) reports/block.txt reports/block-standby.txt
block-png: $(DOM)/$(BLK)/$(BLK)_domain.png
CHECK_TARGETS += domains reports/block.txt reports/block-standby.txt

# corrected KLayout tech file for the GDS merge (toolchain-facts.md 6)
$(DOM)/sky130hs_fixed.lyt: scripts/block_lyt.tcl $(KIT)/sky130hs.lyt
	$(TCLSH) scripts/block_lyt.tcl $(KIT)/sky130hs.lyt $@
# hs cells' LVS reference, extracted from the kit's hs GDS where it lies
$(DOM)/hs_ref.spice: block/hsref.tcl $(KIT)/gds/sky130_fd_sc_hs.gds
	mkdir -p $(DOM)
	ICARY_OUT=$(abspath $@) ICARY_WORKDIR=$(abspath $(DOM))/work_hsref \
	  $(MAGIC_BATCH) block/hsref.tcl </dev/null > $(DOM)/hsref.log 2>&1 || { tail -5 $(DOM)/hsref.log; exit 1; }
	test -s $@

# ---- one design: $(call DOMAIN,TOP,VERILOG,CLAMP1,PERIOD,UTIL) ------------
define DOMAIN
$(DOM)/$(1)/settings.txt: FORCE
	$$(call WRITE_IF_CHANGED,"verilog $(2)" "clamp1 $(3)" "period $(4)" "util $(5)" "lef $(DOM_LEF)" "lib $(DOM_LIB)" "cores $(DOM_CORES)")

$(DOM)/$(1)/design.txt: $(DOM)/$(1)/settings.txt $(2) $(DOM_SRC)
	$(TCLSH) scripts/domain.tcl check $(DOM)/$(1) "$(2)" "$(1)" "$(3)" "$(4)" "$(5)"

# the sizing synthesis: ORFS's synthesis of the design alone
$(DOM)/$(1)/synth.v: $(DOM)/$(1)/design.txt $(2) block/config.mk $(DOM_LEF) $(DOM_LIB)
	rm -rf $(abspath $(DOM))/$(1)/synth && mkdir -p $(abspath $(DOM))/$(1)/synth
	t0=$$$$(date +%s.%N); \
	$(ORFS_ENV) $(DOM_PIN) $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(abspath block/config.mk) \
	  WORK_HOME=$(abspath $(DOM))/$(1)/synth ICARY_ROOT=$(abspath .) ICARY_DESIGN=$(1) \
	  ICARY_VERILOG="$(abspath $(2))" ICARY_SDC=$(abspath $(DOM))/$(1)/pre.sdc ICARY_PLAN= \
	  ICARY_LEF=$(DOM_LEF) ICARY_LIB=$(DOM_LIB) NUM_CORES=$(DOM_CORES) TAP_CELL_NAME=$(DOM_TAP) synth \
	  > $(DOM)/$(1)/synth.log 2>&1 || { tail -30 $(DOM)/$(1)/synth.log; exit 1; }; \
	t1=$$$$(date +%s.%N); echo "synth_wall_s $$$$(echo "$$$$t1 - $$$$t0" | bc)" > $(DOM)/$(1)/synth-run.txt
	cp $(DOM)/$(1)/synth/results/sky130hs/$(1)/base/1_2_yosys.v $$@.tmp && mv $$@.tmp $$@

$(DOM)/$(1)/sizing.txt $(DOM)/$(1)/wrap.v $(DOM)/$(1)/constraint.sdc $(DOM)/$(1)/plan.mk &: $(DOM)/$(1)/synth.v block/size.tcl $(DOM_SRC) $(DOM_LIB)
	$(TCLSH) scripts/domain.tcl size $(DOM)/$(1) $(DOM)/$(1)/synth.v

# the domain: ORFS from scratch each time an input changes.  TAP_CELL_NAME
# and KLAYOUT_TECH_FILE must be on the command line (power-switch-facts.md
# 2b, pitfall a).  The wall time goes to orfs-run.txt.
$(DOM)/$(1)/orfs/results/sky130hs/$(1)_domain/base/6_final.gds: $(DOM)/$(1)/wrap.v $(DOM)/$(1)/constraint.sdc $(DOM)/$(1)/plan.mk $(2) \
    $(DOM_ORFS_SRC) $(DOM_LEF) $(DOM_LIB) $(CELL_GDS) $(DOM)/sky130hs_fixed.lyt
	rm -rf $(abspath $(DOM))/$(1)/orfs && mkdir -p $(abspath $(DOM))/$(1)/orfs
	t0=$$$$(date +%s.%N); \
	$(ORFS_ENV) $(DOM_PIN) $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(abspath block/config.mk) \
	  WORK_HOME=$(abspath $(DOM))/$(1)/orfs ICARY_ROOT=$(abspath .) ICARY_DESIGN=$(1)_domain \
	  ICARY_VERILOG="$(abspath $(DOM))/$(1)/wrap.v $(abspath $(2))" ICARY_SDC=$(abspath $(DOM))/$(1)/constraint.sdc \
	  ICARY_PLAN=$(abspath $(DOM))/$(1)/plan.mk ICARY_LEF=$(DOM_LEF) ICARY_LIB=$(DOM_LIB) NUM_CORES=$(DOM_CORES) \
	  TAP_CELL_NAME=$(DOM_TAP) KLAYOUT_TECH_FILE=$(abspath $(DOM))/sky130hs_fixed.lyt \
	  > $(DOM)/$(1)/orfs.log 2>&1 || { tail -30 $(DOM)/$(1)/orfs.log; exit 1; }; \
	t1=$$$$(date +%s.%N); \
	{ echo "orfs_wall_s $$$$(echo "$$$$t1 - $$$$t0" | bc)"; echo "cores $(DOM_CORES)"; echo "nproc $$$$(nproc)"; \
	  echo "lef $(patsubst $(abspath .)/%,%,$(DOM_LEF)) sha1 $$$$(sha1sum < $(DOM_LEF) | cut -c1-12)"; \
	  echo "lib $(patsubst $(abspath .)/%,%,$(DOM_LIB)) sha1 $$$$(sha1sum < $(DOM_LIB) | cut -c1-12)"; \
	  echo "orfs_args none"; } > $(DOM)/$(1)/orfs-run.txt
	test -s $$@

# views of the routed domain: Magic LVS extraction, powered netlist
$(DOM)/$(1)/ext.spice: $(DOM)/$(1)/orfs/results/sky130hs/$(1)_domain/base/6_final.gds block/extract.tcl
	ICARY_GDS=$(abspath $(DOM))/$(1)/orfs/results/sky130hs/$(1)_domain/base/6_final.gds ICARY_TOP=$(1)_domain \
	  ICARY_OUT=$(abspath $$@) ICARY_WORKDIR=$(abspath $(DOM))/$(1)/work_ext \
	  $(MAGIC_BATCH) block/extract.tcl </dev/null > $(DOM)/$(1)/extract.log 2>&1 || { tail -5 $(DOM)/$(1)/extract.log; exit 1; }
	test -s $$@
$(DOM)/$(1)/pwr.v: $(DOM)/$(1)/orfs/results/sky130hs/$(1)_domain/base/6_final.gds block/pwr_netlist.tcl
	ICARY_ODB=$(abspath $(DOM))/$(1)/orfs/results/sky130hs/$(1)_domain/base/6_final.odb ICARY_OUT=$(abspath $$@) \
	  openroad -no_init -exit block/pwr_netlist.tcl > $(DOM)/$(1)/pwr.log 2>&1 || { tail -5 $(DOM)/$(1)/pwr.log; exit 1; }
	test -s $$@

# checks, each with its damaged copy (-expect fail)
$(DOM)/$(1)/layers.txt: $(DOM)/$(1)/orfs/results/sky130hs/$(1)_domain/base/6_final.gds scripts/block_check.tcl
	$(DOM_CHECK) layers $$< $(1)_domain $$@
# fault: the same merge (ORFS's def2stream.py, its own klayout.lyt) with the
# fix undone: routing lands on 68/0..72/0
$(DOM)/$(1)/mut-layers.gds: $(DOM)/$(1)/orfs/results/sky130hs/$(1)_domain/base/6_final.gds scripts/block_lyt.tcl
	$(TCLSH) scripts/block_lyt.tcl -undo $(DOM)/$(1)/orfs/objects/sky130hs/$(1)_domain/base/klayout.lyt $(DOM)/$(1)/mut-layers.lyt
	$(KLAYOUT) -zz -rd design_name=$(1)_domain -rd in_def=$(abspath $(DOM))/$(1)/orfs/results/sky130hs/$(1)_domain/base/6_final.def \
	  -rd in_files="$(KIT)/gds/sky130_fd_sc_hs.gds $(sort $(wildcard $(abspath $(B))/gds/$(LIB)__*.gds))" \
	  -rd seal_file= -rd out_file=$(abspath $$@) -rd tech_file=$(abspath $(DOM))/$(1)/mut-layers.lyt \
	  -rd layer_map= -r $(FLOW_HOME)/util/def2stream.py > $(DOM)/$(1)/mut-layers.log 2>&1 \
	  || { tail -5 $(DOM)/$(1)/mut-layers.log; exit 1; }
$(DOM)/$(1)/mut-layers.txt: $(DOM)/$(1)/mut-layers.gds scripts/block_check.tcl
	$(DOM_CHECK) -expect fail layers $$< $(1)_domain $$@
$(DOM)/$(1)/drc-klayout.txt: $(DOM)/$(1)/orfs/results/sky130hs/$(1)_domain/base/6_final.gds scripts/block_check.tcl
	BLK_CORES=$(DOM_CORES) $(DOM_CHECK) drc-klayout $$< $(1)_domain $$@
$(DOM)/$(1)/drc-magic.txt: $(DOM)/$(1)/orfs/results/sky130hs/$(1)_domain/base/6_final.gds scripts/block_check.tcl
	$(DOM_CHECK) drc-magic $$< $(1)_domain $$@
# fault: a met1 spacing error (two squares 0.10 apart) added to a copy
$(DOM)/$(1)/mut-drc.gds: $(DOM)/$(1)/orfs/results/sky130hs/$(1)_domain/base/6_final.gds scripts/block_check.tcl
	$(DOM_CHECK) mutate-gds $$< $(1)_domain $$@
$(DOM)/$(1)/mut-drc-klayout.txt: $(DOM)/$(1)/mut-drc.gds scripts/block_check.tcl
	BLK_CORES=$(DOM_CORES) $(DOM_CHECK) -expect fail drc-klayout $$< $(1)_domain $$@
$(DOM)/$(1)/mut-drc-magic.txt: $(DOM)/$(1)/mut-drc.gds scripts/block_check.tcl
	$(DOM_CHECK) -expect fail drc-magic $$< $(1)_domain $$@
$(DOM)/$(1)/lvs.txt: $(DOM)/$(1)/ext.spice $(DOM)/$(1)/pwr.v $(DOM)/hs_ref.spice block/lvs.tcl scripts/block_check.tcl $(CELL_SPICE)
	$(DOM_CHECK) lvs $(DOM)/$(1)/ext.spice $(DOM)/$(1)/pwr.v $(DOM)/hs_ref.spice $(1)_domain $$@
# faults: the powered netlist with the header driver's A and X swapped / a
# header on a clamp's control net
$(DOM)/$(1)/mut-%.pwr.v: $(DOM)/$(1)/pwr.v scripts/block_check.tcl
	$(DOM_CHECK) mutate-netlist $$* $$< $$@
$(DOM)/$(1)/mut-lvs-%.txt: $(DOM)/$(1)/mut-%.pwr.v $(DOM)/$(1)/ext.spice $(DOM)/hs_ref.spice block/lvs.tcl scripts/block_check.tcl $(CELL_SPICE)
	$(DOM_CHECK) -expect fail lvs $(DOM)/$(1)/ext.spice $$< $(DOM)/hs_ref.spice $(1)_domain $$@
$(DOM)/$(1)/stats.txt: $(DOM)/$(1)/orfs/results/sky130hs/$(1)_domain/base/6_final.gds block/stats.tcl scripts/block_check.tcl
	$(DOM_CHECK) stats $(DOM)/$(1)/orfs/results/sky130hs/$(1)_domain/base/6_final.odb $$@
$(DOM)/$(1)/sta.txt: $(DOM)/$(1)/orfs/results/sky130hs/$(1)_domain/base/6_final.gds block/sta.tcl scripts/block_check.tcl $(DOM_LIB)
	$(DOM_CHECK) sta $(foreach x,v sdc spef,$(DOM)/$(1)/orfs/results/sky130hs/$(1)_domain/base/6_final.$(x)) $(DOM_LIB) $(1)_domain $$@
# fault: the same domain against a clock of a tenth of its period
$(DOM)/$(1)/mut-sta.txt: $(DOM)/$(1)/orfs/results/sky130hs/$(1)_domain/base/6_final.gds block/sta.tcl scripts/block_check.tcl $(DOM_LIB)
	$(DOM_CHECK) -expect fail sta $(foreach x,v sdc spef,$(DOM)/$(1)/orfs/results/sky130hs/$(1)_domain/base/6_final.$(x)) $(DOM_LIB) $(1)_domain $$@ tenth
# standby: ngspice on the whole extracted domain; fault: headers held on
$(DOM)/$(1)/standby-%.txt: $(DOM)/$(1)/ext.spice $(DOM)/$(1)/design.txt scripts/block_check.tcl
	$(DOM_CHECK) standby $(DOM)/$(1)/ext.spice $(1)_domain $$* $(abspath $(DOM))/$(1)/standby $$@ $(DOM)/$(1)/design.txt
$(DOM)/$(1)/mut-standby.txt: $(DOM)/$(1)/ext.spice $(DOM)/$(1)/design.txt scripts/block_check.tcl
	ICARY_STANDBY_HOLD_ON=1 $(DOM_CHECK) -expect fail standby $(DOM)/$(1)/ext.spice $(1)_domain tt_025C_1v80 $(abspath $(DOM))/$(1)/standby-mut $$@ $(DOM)/$(1)/design.txt

DOM_RESULTS_$(1) := $(addprefix $(DOM)/$(1)/,layers.txt drc-klayout.txt drc-magic.txt lvs.txt stats.txt sta.txt \
    $(foreach c,$(DOM_STANDBY_CORNERS),standby-$(c).txt))
DOM_FAULTS_$(1)  := $(addprefix $(DOM)/$(1)/,mut-layers.txt mut-drc-klayout.txt mut-drc-magic.txt mut-lvs-swap.txt \
    mut-lvs-hdr.txt mut-sta.txt mut-standby.txt)
# the summary is written whatever its verdict; the gate fails on "verdict fail"
$(DOM)/$(1)/summary.txt: $(DOM)/$(1)/sizing.txt $$(DOM_RESULTS_$(1)) $$(DOM_FAULTS_$(1)) scripts/domain.tcl
	$(TCLSH) scripts/domain.tcl summary $(DOM)/$(1) $$@
.PHONY: domain-gate-$(1)
domain-gate-$(1): $(DOM)/$(1)/summary.txt
	$(TCLSH) scripts/domain.tcl gate $$<
$(DOM)/$(1)/$(1)_domain.png: $(DOM)/$(1)/orfs/results/sky130hs/$(1)_domain/base/6_final.gds scripts/klayout_png.rb
	$(KLAYOUT) -zz -rd gds=$(abspath $$<) -rd png=$(abspath $$@) -rd size=1200 -r scripts/klayout_png.rb
endef

# every registered design with its own settings, the command line's design
# (make domain TOP=...) with those of the command line
$(foreach d,$(DOMAIN_DESIGNS),$(if $(filter $(d),$(TOP)),,$(eval $(call DOMAIN,$(d),$(DOM_$(d)_VERILOG),$(DOM_$(d)_CLAMP1),$(DOM_$(d)_PERIOD),$(DOM_$(d)_UTIL)))))
ifneq ($(TOP),)
$(eval $(call DOMAIN,$(TOP),$(VERILOG),$(CLAMP1),$(PERIOD),$(UTIL)))
endif

# the committed report of each registered design: its summary without the
# run times (which change from run to run)
reports/domain-%.txt: $(DOM)/%/summary.txt $(DOM)/%/stats.txt scripts/domain.tcl
	$(TCLSH) scripts/domain.tcl report $< $(DOM)/$*/stats.txt $@
CHECK_TARGETS += $(foreach d,$(DOMAIN_DESIGNS),reports/domain-$(d).txt)

# ---- the c432 block's committed reports ------------------------------------
BLK_DIR := $(DOM)/$(BLK)
reports/block.txt: $(DOM_RESULTS_$(BLK)) $(DOM_FAULTS_$(BLK)) scripts/block_check.tcl
	$(DOM_CHECK) report $@ stats=$(BLK_DIR)/stats.txt orfs=$(BLK_DIR)/orfs-run.txt sta=$(BLK_DIR)/sta.txt \
	  sizing=$(BLK_DIR)/sizing.txt layers=$(BLK_DIR)/layers.txt drck=$(BLK_DIR)/drc-klayout.txt \
	  drcm=$(BLK_DIR)/drc-magic.txt lvs=$(BLK_DIR)/lvs.txt \
	  mut1-layers-kit-lyt=$(BLK_DIR)/mut-layers.txt mut2-drc-klayout-met1-gap=$(BLK_DIR)/mut-drc-klayout.txt \
	  mut3-drc-magic-met1-gap=$(BLK_DIR)/mut-drc-magic.txt mut4-lvs-swap=$(BLK_DIR)/mut-lvs-swap.txt \
	  mut5-lvs-hdr-wrong-control=$(BLK_DIR)/mut-lvs-hdr.txt mut6-sta-tenth-period=$(BLK_DIR)/mut-sta.txt
reports/block-standby.txt: $(foreach c,$(DOM_STANDBY_CORNERS),$(BLK_DIR)/standby-$(c).txt) $(BLK_DIR)/mut-standby.txt scripts/block_check.tcl
	$(DOM_CHECK) report-standby $@ docs/references/leakage-monitor-body-bias.txt \
	  $(foreach c,$(DOM_STANDBY_CORNERS),$(c)=$(BLK_DIR)/standby-$(c).txt) \
	  fault-headers-held-on=$(BLK_DIR)/mut-standby.txt
# (the fault files of the c432 block, for reports/mutants.txt)
BLK_FAULTS        := $(DOM_FAULTS_$(BLK))
BLK_STANDBY_FAULT := $(BLK_DIR)/mut-standby.txt
