export DESIGN_NAME = glue_block
export DESIGN_NICKNAME = glue_block
export PLATFORM = ihp-sg13g2

BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
GLUE_ROOT := $(abspath $(BLOCK_DIR)/..)
GLUE_CELLS = cfgbit rmux4_lr pnor8_sl rmux4_tg

export VERILOG_FILES = $(BLOCK_DIR)/glue_block.v
export SDC_FILE = $(BLOCK_DIR)/glue_block.sdc

# OWN CELLS
# The LEF and Liberty are the committed views, which signoff holds equal to a fresh build; the GDS is
# drawn by make views.
export ADDITIONAL_SITES = GlueSite
export ADDITIONAL_LEFS = $(GLUE_ROOT)/lef/glueswitch_site.lef \
                         $(foreach cell,$(GLUE_CELLS),$(GLUE_ROOT)/lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(GLUE_CELLS),$(GLUE_ROOT)/build/gds/$(cell).gds)
export ADDITIONAL_TYP_LIBS = $(GLUE_ROOT)/lib/glueswitch_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(GLUE_ROOT)/lib/glueswitch_slow_1p08V_125C.lib

# Synthesis and repair leave the own cells where the Verilog puts them.
export DONT_USE_CELLS += $(GLUE_CELLS)

# FLOORPLAN
# The core is large enough for the platform's power grid as it stands, rings and stripes.
export DIE_AREA = 0 0 141.12 141.12
export CORE_AREA = 20.16 20.16 120.96 120.96
export PLACE_DENSITY = 0.55
export POST_FLOORPLAN_TCL = $(BLOCK_DIR)/fixed_cells.tcl

# Decap cells break M1.b beside some neighbours, so only plain fill goes in.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# CLOCK TREE
# The kit's Liberty allows a fanout of 8.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export OR_SEED = 1
