# nest-twig: build the row cells and run the tests and sign-off.

SHELL    := /bin/bash
PYTHON   ?= python3
VENV     := .venv
PY       := $(VENV)/bin/python
BUILD    := build

# library cells, from [library] cells in signoff/ne.toml
# CELLS is expanded only in recipes, because setup first makes the venv that lists them.
CELLS     = $(or $(shell $(PY) -m nesttwig.layout.build --list),$(error the library's cells could not be listed))
WORKERS  ?= 2

# run a recipe line and print its wall time, for the budget table in doc/budgets.rst
timed = start=$$(date +%s); $(1); status=$$?; echo "time $@: $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all setup cells extract char views block pytest signoff test clean

all: char

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	@$(call timed,$(PYTHON) -m venv $(VENV) && $(PY) -m pip install --quiet -e ".[test]")
	touch $@

cells: setup
	@$(call timed,$(PY) -m nesttwig.layout.build --build $(BUILD) $(CELLS))

# netlists with parasitics, the ones that signoff simulates
extract: cells
	@$(call timed,signoff extract signoff/ne.toml $(CELLS))

# Liberty at both corners, Verilog with specify blocks, datasheets
char: extract
	@$(call timed,$(PY) -m nesttwig.char --build $(BUILD) --workers $(WORKERS) $(CELLS))

# the routed bus selector: our synthesis, our platform, OpenROAD-flow-scripts to 6_final
BLOCK_FLOW := $(BUILD)/block/flow
block: char
	@$(call timed,$(MAKE) --no-print-directory block-flow)

.PHONY: block-flow
block-flow:
	mkdir -p $(BUILD)/block
	DESIGN_NAME=bus_selector VERILOG_FILES=block/bus_selector.v LIB_FILES=$(BUILD)/lib/ne_tt_025C_3v30.lib \
		SYNTH_NETLIST=$(BUILD)/block/bus_selector.v yosys -q -l $(BUILD)/block/synth.log -c block/synth.tcl
	$(PY) -m nesttwig.block.platform --build $(BUILD) $(CELLS)
	rm -rf $(BLOCK_FLOW) && mkdir -p $(BLOCK_FLOW)
	cd $(BLOCK_FLOW) && $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(abspath block/config.mk) \
		NE_BUILD=$(abspath $(BUILD)) WORK_HOME=$(abspath $(BLOCK_FLOW)) NUM_CORES=$(WORKERS) > $(abspath $(BUILD))/block/flow.log 2>&1 \
		|| { tail -40 $(abspath $(BUILD))/block/flow.log; exit 1; }
	cp $(addprefix $(BLOCK_FLOW)/results/ne/bus_selector/base/6_final.,odb gds v) $(BUILD)/block/

# copy the built views into the tree for committing; signoff's rebuilt check holds the two equal
views: char
	mkdir -p lef lib verilog doc/datasheets
	cp $(BUILD)/lef/*.lef lef/
	cp $(BUILD)/lib/*.lib lib/
	cp $(BUILD)/verilog/*.v verilog/
	cp $(BUILD)/datasheets/*.md doc/datasheets/

# after the build: the bench, study and block tests read the extracted netlists, the built Liberty
# and the routed block
pytest: block
	@$(call timed,$(PY) -m pytest -q)

signoff: block
	@$(call timed,signoff run signoff/ne.toml)

test: pytest signoff

clean:
	rm -rf $(BUILD)
