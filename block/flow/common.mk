# Pixel counter flow settings

# Locate this set-up and the project from this file
FLOW_SETUP := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
UDAL_ROOT := $(abspath $(FLOW_SETUP)/../..)
UDAL_CELLS = ud_a2oa21oi_1 ud_ha_1 ud_fa_1 ud_tffr_1

export PLATFORM = ihp-sg13g2
export SDC_FILE = $(FLOW_SETUP)/constraint.sdc

# The platform's TopMetal straps, 75.6 um apart, do not fit the small core
export PDN_TCL = $(FLOW_SETUP)/pdn.tcl

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Fill with the kit's fill cells only, since decap cells leak and break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# A buffer after a port's tri-state driver would drive COL at all times
export DONT_BUFFER_PORTS = 1

# Fix the detailed router's seed
export OR_SEED = 42

# Keep CTS from balancing the clock gate's latency with delay buffers and from adding dummy loads.
# Each would hang on the ungated CLK and switch in every cycle, and no path runs between the gated and ungated flops.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay -dont_use_dummy_load
