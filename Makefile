# nest-twig: build the row cells and run the tests and sign-off.

PYTHON   ?= python3
VENV     := .venv
PY       := $(VENV)/bin/python
BUILD    := build

CELLS    := ne_tapvpwrvgnd_1 ne_fill_1 ne_conb_1 ne_inv_1
LEF_OUT  := $(CELLS:%=lef/%.lef) lef/ne_site.lef

.PHONY: all setup cells views pytest signoff test clean

all: cells

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e ".[test]"
	touch $@

cells: setup
	$(PY) -m nesttwig.layout.build --build $(BUILD) $(CELLS)

# copy the built LEF into lef/ for committing; signoff's rebuilt check holds the two equal
views: cells
	mkdir -p lef
	cp $(BUILD)/lef/*.lef lef/

pytest: setup
	$(PY) -m pytest -q

signoff: cells
	signoff run signoff/ne.toml

test: pytest signoff

clean:
	rm -rf $(BUILD)
