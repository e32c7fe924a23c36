# Pixel counter, own version

include $(dir $(lastword $(MAKEFILE_LIST)))../common.mk

export DESIGN_NAME = pixel_counter_own
export DESIGN_NICKNAME = pixel_counter_own
export WORK_HOME = $(UDAL_ROOT)/build/block/own

# Take the structural netlist as it is, with the hand-instantiated clock gate
export SYNTH_NETLIST_FILES = $(UDAL_ROOT)/block/netlist/pixel_counter_own.v \
                             $(UDAL_ROOT)/block/netlist/pixel_readout_kit.v

# Add the udal cells' built views and committed Liberty
export ADDITIONAL_LEFS = $(foreach cell,$(UDAL_CELLS),$(UDAL_ROOT)/build/lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(UDAL_CELLS),$(UDAL_ROOT)/build/gds/$(cell).gds)
export ADDITIONAL_TYP_LIBS = $(foreach cell,$(UDAL_CELLS),$(UDAL_ROOT)/lib/typ_1p20V_25C/$(cell).lib)
export ADDITIONAL_SLOW_LIBS = $(foreach cell,$(UDAL_CELLS),$(UDAL_ROOT)/lib/slow_1p08V_125C/$(cell).lib)
