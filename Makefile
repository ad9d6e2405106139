# sable-retarget build

include mk/env.mk

CELLS := $(sort $(basename $(notdir $(wildcard source/*.toml))))
SETTINGS := $(addprefix source/,$(addsuffix .toml,$(CELLS)))
SIGNOFF := signoff run signoff/sable8t.toml

.PHONY: all cells views pytest signoff test clean

all: cells

# Retarget every source in one process, so gdsfactory is imported once
cells: build/cells.stamp

build/cells.stamp: $(SETTINGS) $(wildcard source/*.cif) $(wildcard cells/*.spice) rules/sg13g2.rules rows/sable8t.toml $(wildcard retarget/*.py retarget/*/*.py) $(VENV_DIR)/.stamp
	$(VENV_PYTHON) -m retarget.cli $(SETTINGS) --out build/gds --lef build/lef --report build/report
	touch $@

# Copy freshly built views over the committed ones
views: cells
	cp build/lef/*.lef lef/

pytest: $(VENV_DIR)/.stamp
	$(VENV_PYTHON) -m pytest -q

signoff: cells
	$(SIGNOFF)

test: venv
	scripts/stage cells $(MAKE) --no-print-directory cells
	scripts/stage pytest $(MAKE) --no-print-directory pytest
	scripts/stage signoff $(MAKE) --no-print-directory signoff

clean:
	rm -rf build/gds build/lef build/report build/cells.stamp build/signoff
