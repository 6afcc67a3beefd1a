export DESIGN_NAME = dp8
export PLATFORM = ihp-sg13g2

BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ONPITCH_DIR := $(abspath $(BLOCK_DIR)/../..)

export VERILOG_FILES = $(BLOCK_DIR)/dp8.v
export SDC_FILE = $(BLOCK_DIR)/constraint.sdc
# Late derate of the pass cells, sourced by the SDC, which the flow reads from a copy in its results folder
export ONPITCH_SELECT_DERATE = $(ONPITCH_DIR)/build/select/derate.tcl

# Our row cells
export ROW_CELLS := $(shell cd $(ONPITCH_DIR) && python3 $(BLOCK_DIR)/row_cells.py signoff/slices.toml)
ifeq ($(strip $(ROW_CELLS)),)
  $(error signoff/slices.toml gives no row cell)
endif
export ADDITIONAL_LEFS = $(ROW_CELLS:%=$(ONPITCH_DIR)/lef/%.lef)
export ADDITIONAL_GDS = $(ROW_CELLS:%=$(ONPITCH_DIR)/build/gds/%.gds)
export ADDITIONAL_LIBS = $(ONPITCH_DIR)/build/lib/onpitch_tt_1p20V_25C.lib

# Synthesis reads the typical set, timing the slow and fast ones
export ADDITIONAL_TYP_LIBS = $(ADDITIONAL_LIBS)
export ADDITIONAL_SLOW_LIBS = $(ONPITCH_DIR)/build/lib/onpitch_ss_1p08V_125C.lib
# We characterise no fast corner, so our typical Liberty stands in for it
export ADDITIONAL_FAST_LIBS = $(ADDITIONAL_LIBS)
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib $(ADDITIONAL_SLOW_LIBS)
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib $(ADDITIONAL_FAST_LIBS)

# Keep ABC and the resizer off our cells, and our instances as drawn
export DONT_USE_CELLS += $(ROW_CELLS)
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/keep_cells.tcl

# Skip synth's generic ABC pass, which makes slow ripple adders. The mapping pass after it still runs.
export SYNTH_ARGS = -noabc

# Floorplan
# Give the power ring a core over 100 um wide, 20 um inside the die.
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130
# Spread the cells, so that detailed routing converges in fewer passes
export PLACE_DENSITY = 0.35

# Fill cells alone, since the kit's decaps break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1

export OR_SEED = 1
