# OpenROAD-flow-scripts configuration of the library's routed block. The netlist, the floorplan
# hooks, the core size and the provisional Liberty are written by `yamuk block` into
# $(BLOCK_BUILD); this file holds what does not follow the cells.
export DESIGN_NAME = yamuk_cells
export DESIGN_NICKNAME = yamuk_cells
export PLATFORM = sky130hd

BLOCK_BUILD ?= $(YAMUK_ROOT)/build/block
include $(BLOCK_BUILD)/cells.mk

export VERILOG_FILES = $(BLOCK_BUILD)/yamuk_cells.v
export SDC_FILE = $(YAMUK_ROOT)/block/cells/constraint.sdc

# The site LEF must come before the cell LEFs that name its site.
export ADDITIONAL_SITES = yamuk_double
export ADDITIONAL_LEFS = $(YAMUK_ROOT)/build/lef/yamuk_double.lef $(foreach cell,$(YAMUK_CELLS),$(YAMUK_ROOT)/build/lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(YAMUK_CELLS),$(YAMUK_ROOT)/build/gds/$(cell).gds)
export ADDITIONAL_LIBS = $(BLOCK_BUILD)/yamuk_provisional.lib

export PRE_FLOORPLAN_TCL = $(BLOCK_BUILD)/pre_floorplan.tcl
export POST_FLOORPLAN_TCL = $(BLOCK_BUILD)/post_floorplan.tcl

export PLACE_DENSITY = 0.50
export OR_SEED = 1
