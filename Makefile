# nest-twig: build the row cells and run the tests and sign-off.

SHELL    := /bin/bash
PYTHON   ?= python3
VENV     := .venv
PY       := $(VENV)/bin/python
BUILD    := build

CELLS    := ne_tapvpwrvgnd_1 ne_fill_1 ne_conb_1 ne_inv_1 ne_mux2_1 ne_buf_4 ne_ebufn_2
WORKERS  ?= 2

# run a recipe line and print its wall time, for the budget table in doc/budgets.rst
timed = start=$$(date +%s); $(1); status=$$?; echo "time $@: $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all setup cells extract char views pytest signoff test clean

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

# copy the built views into the tree for committing; signoff's rebuilt check holds the two equal
views: char
	mkdir -p lef lib verilog doc/datasheets
	cp $(BUILD)/lef/*.lef lef/
	cp $(BUILD)/lib/*.lib lib/
	cp $(BUILD)/verilog/*.v verilog/
	cp $(BUILD)/datasheets/*.md doc/datasheets/

# after the build: the bench and study tests run on the extracted netlists and the built Liberty
pytest: char
	@$(call timed,$(PY) -m pytest -q)

signoff: char
	@$(call timed,signoff run signoff/ne.toml)

test: pytest signoff

clean:
	rm -rf $(BUILD)
