# mk/domain.mk -- make domain: any combinational design in a header-gated
# domain behind our headers, routed by ORFS on sky130hs rows and checked from
# the merged GDS (issue 20; block/README.md).
#   make domain VERILOG="<files>" TOP=<module> [PERIOD=<ns>] [CLAMP1="<outputs>"] [UTIL=<percent>]
#               [CLOCK=<port>] [RETENTION=default|lfb] [MONITOR=banks] [RESET=<port>]
#               [LOAD="<pF> | <output>=<pF> ..."]
#       -> build/domain/<TOP>/summary.txt ("key value" lines, last "verdict
#          pass|fail"); exits non-zero unless the verdict is pass
#   make domains       every design of DOMAIN_DESIGNS (make test runs them)
#   make block         the c432 block (Circuit432) and its committed reports
#   make block-png     build/domain/Circuit432/Circuit432_domain.png
# Steps of a design T (all under build/domain/T; nothing routed is committed):
#   design.txt   scripts/domain.tcl check: the input checked (yosys)
#   synth.v      ORFS synthesis of T alone (the sizing synthesis); in a
#                design with flip-flops every kit sequential cell but the
#                D flip-flops ours replace is dont_use
#   sizing.txt   scripts/domain.tcl size: switching current (OpenSTA) ->
#                headers, always-on buffers, floorplan; design.v (synth.v
#                with our retention flip-flops), wrap.v, constraint.sdc,
#                plan.mk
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
# OpenSTA with the routed SPEF at each (the kit has hs Liberty at these
# two); sta.txt is the first, sta-<corner>.txt the others
DOM_STA_CORNERS := tt_025C_1v80 tt_100C_1v80
# a domain with MONITOR=banks reads the banks' committed LEF and Liberty
# (the first STA corner's for ORFS and the sizing, each STA corner's for
# OpenSTA) and their LVS references (make bank)
DOM_BANK_VIEWS = $(foreach b,$(BANKS),lef/$(b).lef $(foreach c,$(DOM_STA_CORNERS),lib/$(b)__$(c).lib))
DOM_BANK_REFS  = $(foreach b,$(BANKS),$(B)/gds/$(b).ref.spice)
DOM_BANK_LIBS  = $(foreach b,$(BANKS),$(abspath lib/$(b)__$(1).lib))
DOM_CHECK := $(TCLSH) scripts/block_check.tcl
DOM_STANDBY_SRC := scripts/block_check.tcl tcl/icary/standby.tcl tcl/icary/leak.tcl tcl/icary/glsim.tcl tcl/icary/glsimcells.tcl spec/signoff.tcl lib/$(LIB)__tt_025C_1v80.lib
DOM_SRC   := scripts/domain.tcl tcl/icary/domain.tcl tcl/icary/libtable.tcl spec/signoff.tcl block/constraint.sdc
DOM_ORFS_SRC := block/config.mk block/tapcell_psw.tcl block/pdn.tcl block/post_pdn.tcl block/macro_place.tcl block/pre_droute.tcl
MAGIC_BATCH := magic -dnull -noconsole -rcfile $(MAGICRC)
CELL_SPICE := $(wildcard cells/*/$(LIB)__*.spice)
ORFS_ENV  := env -u MAKEFLAGS -u MAKELEVEL -u MFLAGS

# the designs make test takes through make domain: TOP, then its VERILOG,
# CLAMP1, PERIOD, UTIL, CLOCK, RETENTION and LOAD (empty: the spec's default),
# REF: an ORFS design config of the same design to run beside it, and
# GLSIM: options of the gate-level simulation (scripts/glsim.tcl)
DOMAIN_DESIGNS := Circuit432 addcmp32 gcd retacc regmix
DOM_Circuit432_VERILOG := tests/fixtures/iscas85/c432.v
DOM_Circuit432_CLAMP1  := out430 out431 out432
DOM_Circuit432_PERIOD  :=
DOM_Circuit432_UTIL    :=
# (the gate-level simulation reads c432's RTL as yosys does: its file
# assigns the outputs backwards, out223 = PA read as PA = out223, which
# synthesis takes as one net and a simulator leaves undriven)
DOM_Circuit432_GLSIM   := -rtlview yosys
DOM_addcmp32_VERILOG   := tests/cases/domain/addcmp32.v
DOM_addcmp32_CLAMP1    := gt
DOM_addcmp32_PERIOD    := 8
DOM_addcmp32_UTIL      :=
# ORFS's gcd, used where it lies, with our retention flip-flops; beside it
# ORFS's own run of gcd on sky130hs (its config, kit flip-flops)
DOM_gcd_VERILOG        := $(FLOW_HOME)/designs/src/gcd/gcd.v
DOM_gcd_CLAMP1         :=
DOM_gcd_PERIOD         := 5.0
DOM_gcd_UTIL           :=
DOM_gcd_CLOCK          := clk
DOM_gcd_RETENTION      :=
DOM_gcd_REF            := $(FLOW_HOME)/designs/sky130hs/gcd/config.mk
DOM_gcd_GLSIM          := -vectors 300
# our sequential design (issue 23): registers with an asynchronous reset
# (srdfrtp_1) and plain ones, RETENTION=lfb (srlfdfxtp_1), a clamp-to-1
# output (iso1p_1).  The spec's default UTIL: the plan adds a row for the
# locked cells' slot fill (slot_fill_max), to the 14 rows x 464 sites that
# UTIL=30 gave before issue 48, when the default's plan diverged in ORFS
# global placement (GPL-0305)
DOM_retacc_VERILOG     := tests/cases/domain/retacc.v
DOM_retacc_CLAMP1      := nz
DOM_retacc_PERIOD      := 5.0
DOM_retacc_UTIL        :=
DOM_retacc_CLOCK       := clk
DOM_retacc_RETENTION   := lfb
# the canary banks as the domain's retention monitor (issue 23): both banks
# in a band at the core's bottom, their D tied by our tie cells, SLEEP_B on
# the retention tree, the thermometer outputs clamped to ports mon1_q and
# mon0_q, their write clock the port mon_clk
DOM_retacc_MONITOR     := banks
DOM_retacc_GLSIM       := -skip 2 -vectors 300
# two outputs drive long wires to the rest of the chip (issue 23): nz 0.3 pF
# and parity 0.6 pF, past their clamps' limits; the always-on buffers after
# the clamps (bufkapwr_4 and bufkapwr_8, the smallest that drive them within
# the SDC) keep them driven from KAPWR in standby
DOM_retacc_LOAD        := nz=0.3 parity=0.6
# our design with synchronous-reset, enable and asynchronous-reset
# registers (issue 47), given only VERILOG, TOP, CLOCK and PERIOD: its reset
# found by make domain itself
DOM_regmix_VERILOG     := tests/cases/domain/regmix.v
DOM_regmix_PERIOD      := 5.0
DOM_regmix_CLOCK       := clk
# the small designs of issues 48 and 49 (tests/cases/domain/), each given only
# VERILOG, TOP, CLOCK=clk and PERIOD=5.0, through `make domain` as a user
# runs it: make domains-small -> reports/domains-small.txt (committed; not
# re-run by make test, which compares each design file's sha1 with it)
SMALL_DESIGNS := fsm4 shen8 rstmix tiny2 par96
# the c432 block: reports/block.txt, reports/block-standby.txt
BLK       := Circuit432

.PHONY: domain domains domains-small block block-check block-png
# the command: the summary of an earlier run goes first, then the input is
# checked (a clear error before anything runs), then the design is built
domain:
	@test -n "$(TOP)" || { echo "make domain: TOP is not set: make domain VERILOG=\"<files>\" TOP=<module> [PERIOD=<ns>] [CLAMP1=\"<outputs>\"] [UTIL=<percent>] [CLOCK=<port>] [RETENTION=default|lfb]"; exit 1; }
	@rm -f $(DOM)/$(TOP)/summary.txt
	$(TCLSH) scripts/domain.tcl check $(DOM)/$(TOP) "$(VERILOG)" "$(TOP)" "$(CLAMP1)" "$(PERIOD)" "$(UTIL)" "$(CLOCK)" "$(RETENTION)" "$(MONITOR)" "$(RESET)" "$(LOAD)"
	$(MAKE) --no-print-directory $(DOM)/$(TOP)/summary.txt VERILOG="$(VERILOG)" TOP="$(TOP)" CLAMP1="$(CLAMP1)" PERIOD="$(PERIOD)" UTIL="$(UTIL)" CLOCK="$(CLOCK)" RETENTION="$(RETENTION)" MONITOR="$(MONITOR)" RESET="$(RESET)" LOAD="$(LOAD)"
	$(TCLSH) scripts/domain.tcl gate $(DOM)/$(TOP)/summary.txt

domains: $(foreach d,$(DOMAIN_DESIGNS),domain-gate-$(d))
# (each design run whatever the one before gave; the report lists every
# verdict, and the target fails when one is not pass)
domains-small:
	$(foreach d,$(SMALL_DESIGNS),$(MAKE) --no-print-directory domain VERILOG=tests/cases/domain/$(d).v TOP=$(d) CLOCK=clk PERIOD=5.0 || true;)
	$(TCLSH) scripts/domain.tcl small reports/domains-small.txt $(foreach d,$(SMALL_DESIGNS),$(d)=tests/cases/domain/$(d).v)
block: domain-gate-$(BLK) reports/block.txt reports/block-standby.txt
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

# ---- one design: $(call DOMAIN,TOP,VERILOG,CLAMP1,PERIOD,UTIL,CLOCK,RETENTION,REF,GLSIM,MONITOR,RESET,LOAD)
define DOMAIN
$(DOM)/$(1)/settings.txt: FORCE
	$$(call WRITE_IF_CHANGED,"verilog $(2)" "clamp1 $(3)" "period $(4)" "util $(5)" "clock $(6)" "retention $(7)" "monitor $(10)" "reset $(11)" "load $(12)" "lef $(DOM_LEF)" "lib $(DOM_LIB)" "cores $(DOM_CORES)")

$(DOM)/$(1)/design.txt: $(DOM)/$(1)/settings.txt $(2) $(DOM_SRC)
	$(TCLSH) scripts/domain.tcl check $(DOM)/$(1) "$(2)" "$(1)" "$(3)" "$(4)" "$(5)" "$(6)" "$(7)" "$(10)" "$(11)" "$(12)"

# the sizing synthesis: ORFS's synthesis of the design alone
$(DOM)/$(1)/synth.v: $(DOM)/$(1)/design.txt $(2) block/config.mk $(DOM_LEF) $(DOM_LIB)
	rm -rf $(abspath $(DOM))/$(1)/synth && mkdir -p $(abspath $(DOM))/$(1)/synth
	t0=$$$$(date +%s.%N); \
	$(ORFS_ENV) $(DOM_PIN) $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(abspath block/config.mk) \
	  WORK_HOME=$(abspath $(DOM))/$(1)/synth ICARY_ROOT=$(abspath .) ICARY_DESIGN=$(1) \
	  ICARY_VERILOG="$(abspath $(2))" ICARY_SDC=$(abspath $(DOM))/$(1)/pre.sdc ICARY_PLAN= \
	  ICARY_DONT_USE="$$$$(sed -n 's/^dont_use //p' $(DOM)/$(1)/design.txt)" \
	  ICARY_LEF=$(DOM_LEF) ICARY_LIB=$(DOM_LIB) NUM_CORES=$(DOM_CORES) TAP_CELL_NAME=$(DOM_TAP) synth \
	  > $(DOM)/$(1)/synth.log 2>&1 || { tail -30 $(DOM)/$(1)/synth.log; exit 1; }; \
	t1=$$$$(date +%s.%N); echo "synth_wall_s $$$$(echo "$$$$t1 - $$$$t0" | bc)" > $(DOM)/$(1)/synth-run.txt
	cp $(DOM)/$(1)/synth/results/sky130hs/$(1)/base/1_2_yosys.v $$@.tmp && mv $$@.tmp $$@

$(DOM)/$(1)/sizing.txt $(DOM)/$(1)/design.v $(DOM)/$(1)/wrap.v $(DOM)/$(1)/constraint.sdc $(DOM)/$(1)/plan.mk $(DOM)/$(1)/slots.txt &: $(DOM)/$(1)/synth.v block/size.tcl $(DOM_SRC) $(DOM_LIB) $(if $(filter banks,$(10)),$(DOM_BANK_VIEWS))
	$(TCLSH) scripts/domain.tcl size $(DOM)/$(1) $(DOM)/$(1)/synth.v

# the domain: ORFS from scratch each time an input changes.  TAP_CELL_NAME
# and KLAYOUT_TECH_FILE must be on the command line (power-switch-facts.md
# 2b, pitfall a).  The wall time goes to orfs-run.txt.
$(DOM)/$(1)/orfs/results/sky130hs/$(1)_domain/base/6_final.gds: $(DOM)/$(1)/wrap.v $(DOM)/$(1)/design.v $(DOM)/$(1)/constraint.sdc $(DOM)/$(1)/plan.mk $(DOM)/$(1)/slots.txt \
    $(DOM_ORFS_SRC) $(DOM_LEF) $(DOM_LIB) $(CELL_GDS) $(DOM)/sky130hs_fixed.lyt $(if $(filter banks,$(10)),$(DOM_BANK_VIEWS) $(BANK_GDS) $(BANK_CELL_GDS))
	rm -rf $(abspath $(DOM))/$(1)/orfs && mkdir -p $(abspath $(DOM))/$(1)/orfs
	t0=$$$$(date +%s.%N); \
	$(ORFS_ENV) $(DOM_PIN) $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(abspath block/config.mk) \
	  WORK_HOME=$(abspath $(DOM))/$(1)/orfs ICARY_ROOT=$(abspath .) ICARY_DESIGN=$(1)_domain \
	  ICARY_VERILOG="$(abspath $(DOM))/$(1)/wrap.v $(abspath $(DOM))/$(1)/design.v" ICARY_SDC=$(abspath $(DOM))/$(1)/constraint.sdc \
	  ICARY_DONT_USE="$$$$(sed -n 's/^dont_use //p' $(DOM)/$(1)/design.txt)" \
	  ICARY_PLAN=$(abspath $(DOM))/$(1)/plan.mk ICARY_LEF=$(DOM_LEF) ICARY_LIB=$(DOM_LIB) NUM_CORES=$(DOM_CORES) \
	  TAP_CELL_NAME=$(DOM_TAP) KLAYOUT_TECH_FILE=$(abspath $(DOM))/sky130hs_fixed.lyt \
	  > $(DOM)/$(1)/orfs.log 2>&1 || { tail -30 $(DOM)/$(1)/orfs.log; \
	    if grep -q 'GPL-0305' $(DOM)/$(1)/orfs.log; then echo "make domain: $(1): ORFS global placement diverged (GPL-0305): the design's cells found too little room between the locked ones; give a lower UTIL (now $(if $(5),$(5),the spec's default); block/README.md, Die)"; fi; exit 1; }; \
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
# fix undone: routing lands on 68/0..72/0.  Its cells' GDS are named, not
# globbed: a glob is read when the make starts, before a clean tree has the
# banks' GDS (the clean-clone record of dd4db16 merged retacc without them)
$(DOM)/$(1)/mut-layers.gds: $(DOM)/$(1)/orfs/results/sky130hs/$(1)_domain/base/6_final.gds scripts/block_lyt.tcl $(CELL_GDS) $(if $(filter banks,$(10)),$(BANK_GDS) $(BANK_CELL_GDS))
	$(TCLSH) scripts/block_lyt.tcl -undo $(DOM)/$(1)/orfs/objects/sky130hs/$(1)_domain/base/klayout.lyt $(DOM)/$(1)/mut-layers.lyt
	$(KLAYOUT) -zz -rd design_name=$(1)_domain -rd in_def=$(abspath $(DOM))/$(1)/orfs/results/sky130hs/$(1)_domain/base/6_final.def \
	  -rd in_files="$(KIT)/gds/sky130_fd_sc_hs.gds $(abspath $(CELL_GDS) $(if $(filter banks,$(10)),$(BANK_GDS) $(BANK_CELL_GDS)))" \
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
$(DOM)/$(1)/lvs.txt: $(DOM)/$(1)/ext.spice $(DOM)/$(1)/pwr.v $(DOM)/hs_ref.spice block/lvs.tcl scripts/block_check.tcl $(CELL_SPICE) $(if $(filter banks,$(10)),$(DOM_BANK_REFS))
	$(DOM_CHECK) lvs $(DOM)/$(1)/ext.spice $(DOM)/$(1)/pwr.v $(DOM)/hs_ref.spice $(1)_domain $$@ $(if $(filter banks,$(10)),$(DOM_BANK_REFS))
# faults: the powered netlist with the header driver's A and X swapped / a
# header on a clamp's control net (block_check.tcl mutate-netlist)
$(DOM)/$(1)/mut-swap.pwr.v $(DOM)/$(1)/mut-hdr.pwr.v: $(DOM)/$(1)/mut-%.pwr.v: $(DOM)/$(1)/pwr.v scripts/block_check.tcl
	$(DOM_CHECK) mutate-netlist $$* $$< $$@
# faults applied by test code to copies (tests/cases/mutants-domain/<f>.tcl,
# tests/lib/patch.tcl): a bank's output left open (MONITOR=banks), SLEEP_B
# of a flip-flop on the virtual VPWR, a kit flip-flop left in place
$(DOM)/$(1)/mut-bankopen.pwr.v $(DOM)/$(1)/mut-retvpwr.pwr.v $(DOM)/$(1)/mut-kitflop.pwr.v: $(DOM)/$(1)/mut-%.pwr.v: $(DOM)/$(1)/pwr.v tests/cases/mutants-domain/%.tcl tests/lib/patch.tcl
	$(TCLSH) tests/lib/patch.tcl tests/cases/mutants-domain/$$*.tcl $$< $$@
$(DOM)/$(1)/mut-lvs-%.txt: $(DOM)/$(1)/mut-%.pwr.v $(DOM)/$(1)/ext.spice $(DOM)/hs_ref.spice block/lvs.tcl scripts/block_check.tcl $(CELL_SPICE) $(if $(filter banks,$(10)),$(DOM_BANK_REFS))
	$(DOM_CHECK) -expect fail lvs $(DOM)/$(1)/ext.spice $$< $(DOM)/hs_ref.spice $(1)_domain $$@ $(if $(filter banks,$(10)),$(DOM_BANK_REFS))
# no kit flip-flop in the domain; fault: one flop of ours (or, in a domain
# without flops, a kit cell) made a kit dfxtp_1
$(DOM)/$(1)/kitflops.txt: $(DOM)/$(1)/pwr.v scripts/block_check.tcl
	$(DOM_CHECK) kitflops $$< $$@
$(DOM)/$(1)/mut-kitflops.txt: $(DOM)/$(1)/mut-kitflop.pwr.v scripts/block_check.tcl
	$(DOM_CHECK) -expect fail kitflops $$< $$@
$(DOM)/$(1)/stats.txt: $(DOM)/$(1)/orfs/results/sky130hs/$(1)_domain/base/6_final.gds block/stats.tcl scripts/block_check.tcl
	$(DOM_CHECK) stats $(DOM)/$(1)/orfs/results/sky130hs/$(1)_domain/base/6_final.odb $$@
$(DOM)/$(1)/sta.txt: $(DOM)/$(1)/orfs/results/sky130hs/$(1)_domain/base/6_final.gds block/sta.tcl scripts/block_check.tcl $(DOM_LIB)
	$(DOM_CHECK) sta $(foreach x,v sdc spef,$(DOM)/$(1)/orfs/results/sky130hs/$(1)_domain/base/6_final.$(x)) "$(DOM_LIB) $(if $(filter banks,$(10)),$(call DOM_BANK_LIBS,$(firstword $(DOM_STA_CORNERS))))" $(1)_domain $$@
$(DOM)/$(1)/sta-%.txt: $(DOM)/$(1)/orfs/results/sky130hs/$(1)_domain/base/6_final.gds block/sta.tcl scripts/block_check.tcl lib/$(LIB)__%.lib
	$(DOM_CHECK) sta $(foreach x,v sdc spef,$(DOM)/$(1)/orfs/results/sky130hs/$(1)_domain/base/6_final.$(x)) "$(abspath lib/$(LIB)__$$*.lib) $(if $(filter banks,$(10)),$$(call DOM_BANK_LIBS,$$*))" $(1)_domain $$@
# fault: the same domain against a copy of its SDC with clocks of a tenth
# of its period (tests/cases/mutants-domain/tenth.tcl)
$(DOM)/$(1)/mut-tenth.sdc: $(DOM)/$(1)/orfs/results/sky130hs/$(1)_domain/base/6_final.gds tests/cases/mutants-domain/tenth.tcl tests/lib/patch.tcl
	$(TCLSH) tests/lib/patch.tcl tests/cases/mutants-domain/tenth.tcl $(DOM)/$(1)/orfs/results/sky130hs/$(1)_domain/base/6_final.sdc $$@
$(DOM)/$(1)/mut-sta.txt: $(DOM)/$(1)/mut-tenth.sdc block/sta.tcl scripts/block_check.tcl $(DOM_LIB)
	$(DOM_CHECK) -expect fail sta $(DOM)/$(1)/orfs/results/sky130hs/$(1)_domain/base/6_final.v $$< $(DOM)/$(1)/orfs/results/sky130hs/$(1)_domain/base/6_final.spef "$(DOM_LIB) $(if $(filter banks,$(10)),$(call DOM_BANK_LIBS,$(firstword $(DOM_STA_CORNERS))))" $(1)_domain $$@
# standby (issue 49): the cell tables (standby-<corner>.txt, the figures),
# the full transistor-level run (full-<corner>.txt, up to the spec's
# standby_full_max_devices) and the two compared (xcheck-<corner>.txt)
$(DOM)/$(1)/standby-%.txt: $(DOM)/$(1)/ext.spice $(DOM)/$(1)/design.txt $(DOM_STANDBY_SRC)
	$(DOM_CHECK) standby $(DOM)/$(1)/ext.spice $(1)_domain $$* $(abspath $(DOM))/$(1)/standby-$$* $$@ $(DOM)/$(1)/design.txt
$(DOM)/$(1)/full-%.txt: $(DOM)/$(1)/ext.spice $(DOM)/$(1)/design.txt $(DOM_STANDBY_SRC)
	$(DOM_CHECK) standby-full $(DOM)/$(1)/ext.spice $(1)_domain $$* $(abspath $(DOM))/$(1)/full-$$* $$@ $(DOM)/$(1)/design.txt
$(DOM)/$(1)/xcheck-%.txt: $(DOM)/$(1)/standby-%.txt $(DOM)/$(1)/full-%.txt $(DOM_STANDBY_SRC)
	$(DOM_CHECK) standby-xcheck $(DOM)/$(1)/standby-$$*.txt $(DOM)/$(1)/full-$$*.txt $$@
# faults (tests/cases/mutants-domain/, tests/lib/patch.tcl): every header's
# SLEEP on VGND (headerson), the first retention flip-flop's storage pair
# one node (loopshort: both methods), the header cell with the most
# instances with its tables doubled against the full run (tablex2)
$(DOM)/$(1)/mut-headerson.spice $(DOM)/$(1)/mut-loopshort.spice: $(DOM)/$(1)/mut-%.spice: $(DOM)/$(1)/ext.spice tests/cases/mutants-domain/%.tcl tests/lib/patch.tcl
	$(TCLSH) tests/lib/patch.tcl tests/cases/mutants-domain/$$*.tcl $$< $$@
$(DOM)/$(1)/mut-standby.txt: $(DOM)/$(1)/mut-headerson.spice $(DOM)/$(1)/design.txt $(DOM_STANDBY_SRC)
	$(DOM_CHECK) -expect fail standby $$< $(1)_domain tt_025C_1v80 $(abspath $(DOM))/$(1)/standby-mut $$@ $(DOM)/$(1)/design.txt
$(DOM)/$(1)/mut-loop.txt: $(DOM)/$(1)/mut-loopshort.spice $(DOM)/$(1)/design.txt $(DOM_STANDBY_SRC)
	$(DOM_CHECK) -expect fail standby $$< $(1)_domain tt_025C_1v80 $(abspath $(DOM))/$(1)/standby-mutloop $$@ $(DOM)/$(1)/design.txt
$(DOM)/$(1)/mut-loop-full.txt: $(DOM)/$(1)/mut-loopshort.spice $(DOM)/$(1)/design.txt $(DOM_STANDBY_SRC)
	$(DOM_CHECK) -expect fail standby-full $$< $(1)_domain tt_025C_1v80 $(abspath $(DOM))/$(1)/full-mutloop $$@ $(DOM)/$(1)/design.txt
$(DOM)/$(1)/mut-tables-%.txt: $(DOM)/$(1)/standby-tt_025C_1v80.txt tests/cases/mutants-domain/tablex2.tcl tests/lib/patch.tcl
	$(TCLSH) tests/lib/patch.tcl tests/cases/mutants-domain/tablex2.tcl $(DOM)/$(1)/standby-tt_025C_1v80/tables-$$*.txt $$@
$(DOM)/$(1)/mut-x2.txt: $(DOM)/$(1)/mut-tables-default.txt $(DOM)/$(1)/mut-tables-tight.txt $(DOM_STANDBY_SRC)
	$(DOM_CHECK) standby-solve $(DOM)/$(1)/mut-tables-default.txt $(DOM)/$(1)/mut-tables-tight.txt $$@
$(DOM)/$(1)/mut-xcheck.txt: $(DOM)/$(1)/mut-x2.txt $(DOM)/$(1)/full-tt_025C_1v80.txt $(DOM_STANDBY_SRC)
	$(DOM_CHECK) -expect fail standby-xcheck $(DOM)/$(1)/mut-x2.txt $(DOM)/$(1)/full-tt_025C_1v80.txt $$@

# gate-level simulation of the routed netlist against the RTL (a fixed
# seed); fault: the same with one gate's function changed.  Its options
# (GLSIM, CLOCK, MONITOR) are a settings file: changing one re-runs the
# simulations and nothing else
$(DOM)/$(1)/glsim-settings.txt: FORCE
	$$(call WRITE_IF_CHANGED,"glsim $(9)" "clock $(6)" "monitor $(10)")
$(DOM)/$(1)/glsim.txt: $(DOM)/$(1)/orfs/results/sky130hs/$(1)_domain/base/6_final.gds $(2) scripts/glsim.tcl tcl/icary/glsim.tcl tcl/icary/glsimcells.tcl $(DOM)/$(1)/glsim-settings.txt $(DOM)/$(1)/design.txt
	$(TCLSH) scripts/glsim.tcl $(DOM)/$(1)/orfs/results/sky130hs/$(1)_domain/base/6_final.v $(1)_domain "$(2)" $(1) \
	  $(abspath $(DOM))/$(1)/glsim $$@ $(if $(6),-clock $(6)) -resetfile $(DOM)/$(1)/design.txt $(9) $(if $(filter banks,$(10)),-unobserved "mon1_q mon0_q")
# (the fault: a copy of the routed netlist with a cell of the design made to
# compute something else, tests/cases/mutants-domain/gate.tcl)
$(DOM)/$(1)/mut-gl.v: $(DOM)/$(1)/orfs/results/sky130hs/$(1)_domain/base/6_final.gds tests/cases/mutants-domain/gate.tcl tests/lib/patch.tcl $(DOM_LIB)
	$(TCLSH) tests/lib/patch.tcl tests/cases/mutants-domain/gate.tcl $(DOM)/$(1)/orfs/results/sky130hs/$(1)_domain/base/6_final.v $$@ \
	  $(KIT)/lib/sky130_fd_sc_hs__tt_025C_1v80.lib $(DOM_LIB)
$(DOM)/$(1)/mut-glsim.txt: $(DOM)/$(1)/mut-gl.v $(2) scripts/glsim.tcl tcl/icary/glsim.tcl tcl/icary/glsimcells.tcl $(DOM)/$(1)/glsim-settings.txt $(DOM)/$(1)/design.txt
	$(TCLSH) scripts/glsim.tcl $$< $(1)_domain "$(2)" $(1) $(abspath $(DOM))/$(1)/glsim-mut $$@ $(if $(6),-clock $(6)) -resetfile $(DOM)/$(1)/design.txt $(9) $(if $(filter banks,$(10)),-unobserved "mon1_q mon0_q")

# area, fmax, leakage (OpenSTA), and the same of ORFS's own run (REF)
$(DOM)/$(1)/figures.txt: $(DOM)/$(1)/orfs/results/sky130hs/$(1)_domain/base/6_final.gds block/figures.tcl scripts/block_check.tcl $(DOM_LIB)
	$(DOM_CHECK) figures $(foreach x,v sdc spef,$(DOM)/$(1)/orfs/results/sky130hs/$(1)_domain/base/6_final.$(x)) $(1)_domain $$@ \
	  $(KIT)/lib/sky130_fd_sc_hs__tt_025C_1v80.lib $(DOM_LIB) $(if $(filter banks,$(10)),$(call DOM_BANK_LIBS,tt_025C_1v80))
ifneq ($(8),)
# ORFS's own run of the design (its config, kit flip-flops), its SDC at our
# period: the same work compared (issue 47)
$(DOM)/$(1)/ref.sdc: $(dir $(8))constraint.sdc $(DOM)/$(1)/design.txt scripts/domain.tcl tcl/icary/domain.tcl
	$(TCLSH) scripts/domain.tcl refsdc $$< $(DOM)/$(1)/design.txt $$@
$(DOM)/$(1)/ref/results/sky130hs/$(1)/base/6_final.odb: $(8) $(DOM)/$(1)/ref.sdc
	rm -rf $(abspath $(DOM))/$(1)/ref && mkdir -p $(abspath $(DOM))/$(1)/ref
	t0=$$$$(date +%s.%N); \
	$(ORFS_ENV) $(DOM_PIN) $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(8) SDC_FILE=$(abspath $(DOM))/$(1)/ref.sdc WORK_HOME=$(abspath $(DOM))/$(1)/ref NUM_CORES=$(DOM_CORES) \
	  > $(DOM)/$(1)/ref.log 2>&1 || { tail -30 $(DOM)/$(1)/ref.log; exit 1; }; \
	t1=$$$$(date +%s.%N); echo "ref_wall_s $$$$(echo "$$$$t1 - $$$$t0" | bc)" > $(DOM)/$(1)/ref-run.txt
	test -s $$@
$(DOM)/$(1)/ref-figures.txt: $(DOM)/$(1)/ref/results/sky130hs/$(1)/base/6_final.odb block/figures.tcl scripts/block_check.tcl
	$(DOM_CHECK) figures $(foreach x,v sdc spef,$(DOM)/$(1)/ref/results/sky130hs/$(1)/base/6_final.$(x)) $(1) $$@ \
	  $(KIT)/lib/sky130_fd_sc_hs__tt_025C_1v80.lib
endif

DOM_RESULTS_$(1) := $(addprefix $(DOM)/$(1)/,layers.txt drc-klayout.txt drc-magic.txt lvs.txt kitflops.txt stats.txt sta.txt figures.txt glsim.txt \
    $(if $(8),ref-figures.txt) \
    $(foreach c,$(wordlist 2,9,$(DOM_STA_CORNERS)),sta-$(c).txt) $(foreach c,$(DOM_STANDBY_CORNERS),standby-$(c).txt full-$(c).txt xcheck-$(c).txt))
# (a design with a CLOCK has flip-flops: SLEEP_B of one on the virtual VPWR)
DOM_FAULTS_$(1)  := $(addprefix $(DOM)/$(1)/,mut-layers.txt mut-drc-klayout.txt mut-drc-magic.txt mut-lvs-swap.txt \
    mut-lvs-hdr.txt mut-kitflops.txt mut-sta.txt mut-standby.txt mut-xcheck.txt mut-glsim.txt $(if $(6),mut-lvs-retvpwr.txt mut-loop.txt mut-loop-full.txt) \
    $(if $(filter banks,$(10)),mut-lvs-bankopen.txt))
# the summary is written whatever its verdict; the gate fails on "verdict fail"
$(DOM)/$(1)/summary.txt: $(DOM)/$(1)/sizing.txt $$(DOM_RESULTS_$(1)) $$(DOM_FAULTS_$(1)) scripts/domain.tcl
	$(TCLSH) scripts/domain.tcl summary $(DOM)/$(1) $$@
# the gate of a design make test runs: its chain in a make of its own (it
# shares the job slots), so that each step starts when the one before ends
# rather than behind every job the outer make has queued; nothing of the
# outer make depends on the chain's files, only on this target.  The files
# every chain reads (the fixed KLayout tech, the hs cells' LVS reference) are
# made first, by the outer make: two chains making one of them at once
# raced (block_lyt.tcl's rename failed in a make test at 8 jobs)
.PHONY: domain-gate-$(1)
domain-gate-$(1): $(DOM)/sky130hs_fixed.lyt $(DOM)/hs_ref.spice
	$(MAKE) --no-print-directory $(DOM)/$(1)/summary.txt
	$(TCLSH) scripts/domain.tcl gate $(DOM)/$(1)/summary.txt
$(DOM)/$(1)/$(1)_domain.png: $(DOM)/$(1)/orfs/results/sky130hs/$(1)_domain/base/6_final.gds scripts/klayout_png.rb
	$(KLAYOUT) -zz -rd gds=$(abspath $$<) -rd png=$(abspath $$@) -rd size=1200 -r scripts/klayout_png.rb
endef

# every registered design with its own settings, the command line's design
# (make domain TOP=...) with those of the command line
$(foreach d,$(DOMAIN_DESIGNS),$(if $(filter $(d),$(TOP)),,$(eval $(call DOMAIN,$(d),$(DOM_$(d)_VERILOG),$(DOM_$(d)_CLAMP1),$(DOM_$(d)_PERIOD),$(DOM_$(d)_UTIL),$(DOM_$(d)_CLOCK),$(DOM_$(d)_RETENTION),$(DOM_$(d)_REF),$(DOM_$(d)_GLSIM),$(DOM_$(d)_MONITOR),,$(DOM_$(d)_LOAD)))))
ifneq ($(TOP),)
$(eval $(call DOMAIN,$(TOP),$(VERILOG),$(CLAMP1),$(PERIOD),$(UTIL),$(CLOCK),$(RETENTION),,$(GLSIM),$(MONITOR),$(RESET),$(LOAD)))
endif

# the committed report of each registered design: its summary without the
# run times (which change from run to run)
reports/domain-%.txt: domain-gate-% scripts/domain.tcl
	$(TCLSH) scripts/domain.tcl report $(DOM)/$*/summary.txt $(DOM)/$*/stats.txt $@
CHECK_TARGETS += $(foreach d,$(DOMAIN_DESIGNS),reports/domain-$(d).txt)

# ---- coverage: every library cell and bank in a routed block (issue 23) ----
# reports/coverage.txt from the committed reports of the routed designs,
# a gate: a library cell or bank no routed block uses fails make test;
# fault: the same check on a copy of the designs' list with one design
# dropped (tests/cases/mutants-domain/coverage-drop.tcl) must fail
COV_REPORTS := $(foreach d,$(DOMAIN_DESIGNS),reports/domain-$(d).txt)
COV_SRC     := scripts/coverage.tcl tcl/icary/coverage.tcl tcl/icary/bank.tcl cells/cells.tcl bank/banks.tcl
.PHONY: coverage
coverage: reports/coverage.txt $(R)/coverage/fault-drop.txt
reports/coverage.txt: $(COV_REPORTS) $(COV_SRC)
	$(TCLSH) scripts/coverage.tcl -expect pass $@ $(COV_REPORTS)
$(R)/coverage/fault-drop.txt: $(COV_REPORTS) $(COV_SRC) tests/cases/mutants-domain/coverage-drop.tcl tests/lib/listdrop.tcl
	mkdir -p $(dir $@)
	$(TCLSH) scripts/coverage.tcl -expect fail $@ $$($(TCLSH) tests/lib/listdrop.tcl tests/cases/mutants-domain/coverage-drop.tcl $(COV_REPORTS))
CHECK_TARGETS += reports/coverage.txt $(R)/coverage/fault-drop.txt

# ---- the c432 block's committed reports ------------------------------------
BLK_DIR := $(DOM)/$(BLK)
reports/block.txt: domain-gate-$(BLK) scripts/block_check.tcl
	$(DOM_CHECK) report $@ stats=$(BLK_DIR)/stats.txt orfs=$(BLK_DIR)/orfs-run.txt sta=$(BLK_DIR)/sta.txt \
	  sizing=$(BLK_DIR)/sizing.txt layers=$(BLK_DIR)/layers.txt drck=$(BLK_DIR)/drc-klayout.txt \
	  drcm=$(BLK_DIR)/drc-magic.txt lvs=$(BLK_DIR)/lvs.txt \
	  mut1-layers-kit-lyt=$(BLK_DIR)/mut-layers.txt mut2-drc-klayout-met1-gap=$(BLK_DIR)/mut-drc-klayout.txt \
	  mut3-drc-magic-met1-gap=$(BLK_DIR)/mut-drc-magic.txt mut4-lvs-swap=$(BLK_DIR)/mut-lvs-swap.txt \
	  mut5-lvs-hdr-wrong-control=$(BLK_DIR)/mut-lvs-hdr.txt mut6-sta-tenth-period=$(BLK_DIR)/mut-sta.txt
reports/block-standby.txt: domain-gate-$(BLK) scripts/block_check.tcl
	$(DOM_CHECK) report-standby $@ docs/references/leakage-monitor-body-bias.txt \
	  $(foreach c,$(DOM_STANDBY_CORNERS),$(c)=$(BLK_DIR)/standby-$(c).txt) \
	  fault-headers-held-on=$(BLK_DIR)/mut-standby.txt

