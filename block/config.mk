# block/config.mk -- ORFS design config of the ICARY demonstration block.
# Run through mk/block.mk (`make block`), which passes on the command line:
#   ICARY_ROOT (the repo), WORK_HOME (build/block/orfs), NUM_CORES,
#   TAP_CELL_NAME and KLAYOUT_TECH_FILE -- these two must be on the command
#   line: the sky130hs platform config sets them with plain `export X =`,
#   which would override a value here (power-switch-facts.md 2b, pitfall a).
export PLATFORM         = sky130hs
export DESIGN_NAME      = icary_block
export DESIGN_NICKNAME  = icary_block
export VERILOG_FILES    = $(ICARY_ROOT)/block/top.v $(ICARY_ROOT)/tests/fixtures/iscas85/c432.v
export SDC_FILE         = $(ICARY_ROOT)/block/constraint.sdc

# ICARY views: LEF and Liberty from `make lef` / `make lib`, GDS per cell from
# `make cells`.  Every ICARY cell is dont-use: the tools never infer, size or
# swap to one; the explicit instances of top.v (and the taps of
# tapcell_psw.tcl) are the only ones.  No set_dont_touch on instances.
export ICARY_LEF ?= $(ICARY_ROOT)/lef/sky130_icary_sc_hsr.lef
export ICARY_LIB ?= $(ICARY_ROOT)/lib/sky130_icary_sc_hsr__tt_025C_1v80.lib
export ADDITIONAL_LEFS  = $(ICARY_LEF)
export ADDITIONAL_LIBS  = $(ICARY_LIB)
export ADDITIONAL_GDS   = $(sort $(wildcard $(ICARY_ROOT)/build/gds/sky130_icary_sc_hsr__*.gds))
export DONT_USE_CELLS  += sky130_icary_sc_hsr__*

# Floorplan: 14 rows of 110 sites (52.80 x 46.62 um core), so that the 14
# headers of top.v get one row each.  tapcell_psw.tcl checks the row count.
export DIE_AREA         = 0 0 63.36 59.94
export CORE_AREA        = 5.28 6.66 58.08 53.28
export PLACE_DENSITY    = 0.60

# Power: tap + KAPWR-cell columns (tapcell_psw.tcl), VPWR (virtual) followpins
# and KAPWR met2 straps over the columns (pdn.tcl), straps untrimmed
# (post_pdn.tcl).  The column geometry is shared by both scripts.
export TAPCELL_TCL      = $(ICARY_ROOT)/block/tapcell_psw.tcl
export PDN_TCL          = $(ICARY_ROOT)/block/pdn.tcl
export POST_PDN_TCL     = $(ICARY_ROOT)/block/post_pdn.tcl
export ICARY_COL_OFFSET_SITES = 10
export ICARY_COL_PITCH_SITES  = 40
# IR-drop analysis off for the supplies: VPB pins of the hs LEF sit inside the
# VPWR rail and would read as unconnected KAPWR shapes (pitfall b).
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES = VGND 0.0
