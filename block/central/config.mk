# The central block on ihp-sg13g2. The top Makefile passes APTFLOP_ROOT and
# BLOCK_CELLS, the cells listed in signoff/central.toml.
BLOCK_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = central
export DESIGN_NICKNAME = central
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(BLOCK_HOME)/central.v
export SDC_FILE = $(BLOCK_HOME)/central.sdc

# our cells
export ADDITIONAL_LEFS = $(foreach cell,$(BLOCK_CELLS),$(APTFLOP_ROOT)/lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(BLOCK_CELLS),$(APTFLOP_ROOT)/build/gds/$(cell).gds)
export ADDITIONAL_TYP_LIBS = $(APTFLOP_ROOT)/lib/aptflop_tt.lib

# the platform's power ring needs a core of about 100 um
export DIE_AREA = 0 0 135 135
export CORE_AREA = 17.5 17.5 117.5 117.5
export PLACE_DENSITY = 0.65

export OR_SEED = 1
