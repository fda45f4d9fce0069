# OpenROAD-flow-scripts design configuration of the demonstration block (platform ihp-sg13g2).
# Run through block/Makefile, which passes WORK_HOME=build/block/flow.
BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
AVANT_ROOT := $(abspath $(BLOCK_DIR)/..)

export DESIGN_NAME = avant_block
export DESIGN_NICKNAME = avant_block
export PLATFORM = ihp-sg13g2

# The structural netlist as it is (no synthesis of our cells) and its constraints.
export SYNTH_NETLIST_FILES = $(BLOCK_DIR)/avant_block.v
export SDC_FILE = $(BLOCK_DIR)/avant_block.sdc

# Our library: LEF, both Liberty corners (this platform reads ADDITIONAL_TYP_LIBS / _SLOW_LIBS, not
# ADDITIONAL_LIBS) and one layout per cell of lib/ from build/gds (python -m avantlatch.flow cells).
AVANT_CELLS := $(shell sed -n 's/^ *cell *( *"\{0,1\}\([A-Za-z0-9_]*\)"\{0,1\} *).*/\1/p' $(AVANT_ROOT)/lib/avant_latch_typ_1p20V_25C.lib)
export ADDITIONAL_LEFS = $(AVANT_ROOT)/lib/avant_latch.lef
export ADDITIONAL_TYP_LIBS = $(AVANT_ROOT)/lib/avant_latch_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(AVANT_ROOT)/lib/avant_latch_slow_1p08V_125C.lib
export ADDITIONAL_GDS = $(foreach c,$(AVANT_CELLS),$(AVANT_ROOT)/build/gds/$(c).gds)

# Keep the resizer off our cells: dont_touch after the PDN (power pins connected), lifted for CTS
# (which will not touch a dont_touch clock pin) and set again after it.
export POST_PDN_TCL = $(BLOCK_DIR)/dont_touch.tcl
export PRE_CTS_TCL = $(BLOCK_DIR)/touch.tcl
export POST_CTS_TCL = $(BLOCK_DIR)/dont_touch.tcl

# The smallest core the platform's power grid (TopMetal1/2 straps, 75.6 um pitch, 13.6 um offset)
# accepts, with the core rings between core and die edge.
export DIE_AREA = 0 0 110 110
export CORE_AREA = 20 20 90 90
export PLACE_DENSITY = 0.60

# Fill cells only: the kit's decaps break M1.b in the kit DRC deck.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
