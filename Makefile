# nest-twig: build the row cells and run the tests and sign-off.

SHELL    := /bin/bash
PYTHON   ?= python3
VENV     := .venv
PY       := $(VENV)/bin/python
BUILD    := build

CELLS    := ne_tapvpwrvgnd_1 ne_fill_1 ne_conb_1 ne_inv_1

# run a recipe line and print its wall time, for the budget table in doc/budgets.rst
timed = start=$$(date +%s); $(1); status=$$?; echo "time $@: $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all setup cells views pytest signoff test clean

all: cells

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	@$(call timed,$(PYTHON) -m venv $(VENV) && $(PY) -m pip install --quiet -e ".[test]")
	touch $@

cells: setup
	@$(call timed,$(PY) -m nesttwig.layout.build --build $(BUILD) $(CELLS))

# copy the built LEF into lef/ for committing; signoff's rebuilt check holds the two equal
views: cells
	mkdir -p lef
	cp $(BUILD)/lef/*.lef lef/

pytest: setup
	@$(call timed,$(PY) -m pytest -q)

signoff: cells
	@$(call timed,signoff run signoff/ne.toml)

test: pytest signoff

clean:
	rm -rf $(BUILD)
