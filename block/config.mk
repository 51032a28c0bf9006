# block/config.mk -- ORFS design config of every `make domain` run (mk/domain.mk).
# mk/domain.mk passes on the command line:
#   ICARY_ROOT (the repo), ICARY_DESIGN (the module ORFS builds: the design
#   itself for the sizing synthesis, its generated wrapper for the domain),
#   ICARY_VERILOG (the Verilog files, absolute), ICARY_SDC, ICARY_PLAN (the
#   floorplan written by scripts/domain.tcl size; absent for the sizing
#   synthesis), ICARY_DONT_USE (in a design with flip-flops: every kit
#   sequential cell but the D flip-flops ours replace), ICARY_LEF, ICARY_LIB,
#   WORK_HOME, NUM_CORES, and
#   TAP_CELL_NAME and KLAYOUT_TECH_FILE -- these two must be on the command
#   line: the sky130hs platform config sets them with plain `export X =`,
#   which would override a value here (power-switch-facts.md 2b, pitfall a).
export PLATFORM         = sky130hs
export DESIGN_NAME      = $(ICARY_DESIGN)
export DESIGN_NICKNAME  = $(ICARY_DESIGN)
export VERILOG_FILES    = $(ICARY_VERILOG)
export SDC_FILE         = $(ICARY_SDC)

# ICARY views: LEF and Liberty from `make lef` / `make lib`, GDS per cell from
# `make cells`.  Every ICARY cell is dont-use: the tools never infer, size or
# swap to one; the explicit instances of the wrapper (and the taps of
# tapcell_psw.tcl) are the only ones.  No set_dont_touch on instances.
export ICARY_LEF ?= $(ICARY_ROOT)/lef/sky130_icary_sc_hsr.lef
export ICARY_LIB ?= $(ICARY_ROOT)/lib/sky130_icary_sc_hsr__tt_025C_1v80.lib
export ADDITIONAL_LEFS  = $(ICARY_LEF)
export ADDITIONAL_LIBS  = $(ICARY_LIB)
export ADDITIONAL_GDS   = $(sort $(wildcard $(ICARY_ROOT)/build/gds/sky130_icary_sc_hsr__*.gds))
export DONT_USE_CELLS  += sky130_icary_sc_hsr__* $(ICARY_DONT_USE)

# Floorplan: DIE_AREA, CORE_AREA and the tap columns
# (ICARY_COL_OFFSET_SITES, ICARY_COL_PITCH_SITES), computed from the
# design by scripts/domain.tcl size (::icary::domain::plan).
ifneq ($(ICARY_PLAN),)
include $(ICARY_PLAN)
endif
export PLACE_DENSITY    = 0.60
# repair_design fixes slews and loads with room for the routed wires
# (spec/signoff.tcl block slew_margin_pct, cap_margin_pct; issue 49's macc
# routed with 21 slew violations without, 11 at 30 %)
export SLEW_MARGIN      = 40
export CAP_MARGIN       = 40
# Global placement without its routability mode: our domains are small and
# mostly locked cells (taps, headers, clamps, retention flip-flops, the
# canary banks), and with both the routability and the timing mode
# RePlAce diverged (GPL-0305) on retacc with its banks (45 movable cells
# among 118 fixed), while either mode alone converged on the same odb.
export GPL_ROUTABILITY_DRIVEN = 0

# Power: tap + KAPWR-cell columns (tapcell_psw.tcl), VPWR (virtual) followpins
# and KAPWR met2 straps over the columns (pdn.tcl), straps untrimmed
# (post_pdn.tcl).  The column geometry is shared by both scripts.
export TAPCELL_TCL      = $(ICARY_ROOT)/block/tapcell_psw.tcl
export PDN_TCL          = $(ICARY_ROOT)/block/pdn.tcl
export POST_PDN_TCL     = $(ICARY_ROOT)/block/post_pdn.tcl
# the dont_touch of the control nets lifted before detailed routing, whose
# antenna repair may add a diode to one (block/pre_droute.tcl)
export PRE_DETAIL_ROUTE_TCL = $(ICARY_ROOT)/block/pre_droute.tcl
# no antenna repair after global routing: there the control nets are still
# dont_touch (the resizer runs in the same step, and must not buffer them),
# and OpenROAD stops at a diode for one (ODB-0373 on sleep_ret_5 of our
# 2,636-gate macc, issue 49); detailed routing's repair, after the hook
# above, fixes every antenna (SKIP_ANTENNA_REPAIR is the GRT step's only)
export SKIP_ANTENNA_REPAIR = 1
# IR-drop analysis off for the supplies: VPB pins of the hs LEF sit inside the
# VPWR rail and would read as unconnected KAPWR shapes (pitfall b).
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES = VGND 0.0
