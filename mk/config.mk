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
TCL_SRC := $(wildcard tcl/icary/*.tcl) tech/rules.tcl tech/template.tcl scripts/lib/build.tcl
PRIM_GDS := $(foreach k,$(KINDS),$(foreach m,$(MODES),$(B)/gds/prim_$(k)_$(m).gds))
CELLS   := $(shell sed -n 's/^ *\($(LIB)__[a-z0-9_]*\) .*/\1/p' cells/cells.tcl)
CELL_GDS := $(foreach c,$(CELLS),$(B)/gds/$(c).gds)
ROWS    := $(basename $(notdir $(wildcard tests/cases/rows/*.tcl)))
ROW_GDS := $(foreach r,$(ROWS),$(B)/gds/row_$(r).gds)
MUTANTS := $(basename $(notdir $(wildcard tests/cases/mutants/*.tcl)))
