# Pixel counter, kit-only version

include $(dir $(lastword $(MAKEFILE_LIST)))../common.mk

export DESIGN_NAME = pixel_counter_kit
export DESIGN_NICKNAME = pixel_counter_kit
export WORK_HOME = $(UDAL_ROOT)/build/block/kit

# Synthesise the RTL with the kit's read-out drivers, never the behavioural read-out
export VERILOG_FILES = $(UDAL_ROOT)/block/netlist/pixel_counter_kit.v \
                       $(UDAL_ROOT)/block/rtl/pixel_counter.v \
                       $(UDAL_ROOT)/block/netlist/pixel_readout_kit.v

# Leave the udal views out, so that neither Yosys nor the resizer can choose a udal cell
