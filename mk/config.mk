# mk/config.mk -- tools, paths and the lists of things to build (overridable).
B       ?= build
R       ?= $(B)/reports
SHARED  ?= $(abspath ../shared)
LIB     := sky130_icary_sc_hsr
KIT     ?= $(FLOW_HOME)/platforms/sky130hs
PDK     ?= sky130A
export PDK
MAGICRC ?= $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC   ?= magic -dnull -noconsole -rcfile $(MAGICRC)
TCLSH   ?= tclsh
KLAYOUT ?= klayout
MODES   := min relaxed
KINDS   := nfet pfet tap ring via
# the code that draws layouts: a change here rebuilds every layout (check,
# tool, simulation and characterisation code does not)
TCL_SRC := $(addprefix tcl/icary/,util.tcl rules.tcl template.tcl draw.tcl prim.tcl cell.tcl logic.tcl dense.tcl) \
           tech/rules.tcl tech/template.tcl scripts/lib/build.tcl
CHECK_SRC := $(addprefix tcl/icary/,geom.tcl gds.tcl check.tcl tools.tcl) scripts/check.tcl
PRIM_GDS := $(foreach k,$(KINDS),$(foreach m,$(MODES),$(B)/gds/prim_$(k)_$(m).gds))
CELLS   := $(shell sed -n 's/^ *\($(LIB)__[a-z0-9_]*\) .*/\1/p' cells/cells.tcl)
CELL_GDS := $(foreach c,$(CELLS),$(B)/gds/$(c).gds)
ROWS    := $(basename $(notdir $(wildcard tests/cases/rows/*.tcl)))
ROW_GDS := $(foreach r,$(ROWS),$(B)/gds/row_$(r).gds)
MUTANTS := $(basename $(notdir $(wildcard tests/cases/mutants/*.tcl)))
# the canary banks (bank/banks.tcl; mk/bank.mk builds them, mk/domain.mk
# places them in a domain with MONITOR=banks) and their bank-only canaries
BANKS      := $(shell $(TCLSH) scripts/bank.tcl banks)
BANK_CELLS := $(shell $(TCLSH) scripts/bank.tcl cells | cut -d' ' -f1)
BANK_GDS   := $(foreach b,$(BANKS),$(B)/gds/$(b).gds)
BANK_CELL_GDS := $(foreach c,$(BANK_CELLS),$(B)/gds/$(c).gds)

# a settings file a rule depends on, rewritten only when its text changes:
# its rule depends on FORCE and its recipe is
#   $(call WRITE_IF_CHANGED,"line" "line" ...)      (no commas in the lines)
.PHONY: FORCE
FORCE:
define WRITE_IF_CHANGED
@mkdir -p $(dir $@)
@printf '%s\n' $(1) > $@.tmp
@if cmp -s $@.tmp $@; then rm $@.tmp; else mv $@.tmp $@; fi
endef
