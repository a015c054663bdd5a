# bus_selector on the nest-twig platform. NE_BUILD is the project's build folder; our synthesis
# writes the netlist that the flow takes through SYNTH_NETLIST_FILES.

BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = bus_selector
export DESIGN_NICKNAME = bus_selector
export PLATFORM = ne
export PLATFORM_DIR = $(NE_BUILD)/platform

export VERILOG_FILES = $(BLOCK_DIR)/bus_selector.v
export SYNTH_NETLIST_FILES = $(NE_BUILD)/block/bus_selector.v
export SDC_FILE = $(BLOCK_DIR)/bus_selector.sdc

export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.45

export OR_SEED = 1
