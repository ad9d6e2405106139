# sable-retarget build

include mk/env.mk

CELLS := $(sort $(basename $(notdir $(wildcard source/*.toml))))
SETTINGS := $(addprefix source/,$(addsuffix .toml,$(CELLS)))
SIGNOFF := signoff run signoff/sable8t.toml

CORNERS := typ_1p20V_25C slow_1p08V_125C
LIBS := $(foreach corner,$(CORNERS),build/lib/sable8t_$(corner).lib)
JOBS ?= $(shell nproc)

.PHONY: all cells extract lib block views compare bench pytest signoff test clean

all: lib

# Retarget every source in one process, so gdsfactory is imported once
cells: build/cells.stamp

build/cells.stamp: $(SETTINGS) $(wildcard source/*.cif) $(wildcard cells/*.spice) rules/sg13g2.rules rows/sable8t.toml $(wildcard retarget/*.py retarget/*/*.py) $(VENV_DIR)/.stamp
	$(VENV_PYTHON) -m retarget.cli $(SETTINGS) --out build/gds --lef build/lef --report build/report
	touch $@

# Extract each cell as sign-off simulates it
extract: build/extracted.stamp

build/extracted.stamp: build/cells.stamp signoff/sable8t.toml $(wildcard cells/*.spice)
	signoff extract signoff/sable8t.toml
	touch $@

# Characterise every cell at both corners; Verilog takes its delays from the typical Liberty
lib: build/lib.stamp

build/lib.stamp: build/extracted.stamp $(wildcard char/*.py) char/cells.toml signoff/sable8t.toml signoff/sable8t.limits.toml $(VENV_DIR)/.stamp
	$(VENV_PYTHON) -m char --jobs $(JOBS)
	rm -rf build/verilog
	$(VENV_PYTHON) -m char.verilog build/lib/sable8t_typ_1p20V_25C.lib --out build/verilog
	touch $@

# Route the block that uses every row cell
block: build/block/6_final.odb

include mk/block.mk

# Copy freshly built views over the committed ones
views: lib
	cp build/lef/*.lef lef/
	cp $(LIBS) lib/
	cp build/verilog/*.v verilog/

# Compare the committed Liberty with the kit's nearest cells
compare: $(VENV_DIR)/.stamp
	$(VENV_PYTHON) -m char.compare --lib lib --out doc/compare.md

# Time the compactor on rows of 4 to 128 inverter stages
bench: $(VENV_DIR)/.stamp
	$(VENV_PYTHON) -m retarget.bench --out build/bench

# Some tests read the extracted cells, the LEF and the Liberty of the build
pytest: build/lib.stamp $(VENV_DIR)/.stamp
	$(VENV_PYTHON) -m pytest -q

signoff: lib block
	$(SIGNOFF)

test: venv
	scripts/stage cells $(MAKE) --no-print-directory cells
	scripts/stage extract $(MAKE) --no-print-directory extract
	scripts/stage char $(MAKE) --no-print-directory lib
	scripts/stage block $(MAKE) --no-print-directory block
	scripts/stage pytest $(MAKE) --no-print-directory pytest
	scripts/stage signoff $(MAKE) --no-print-directory signoff

clean:
	rm -rf build/gds build/lef build/report build/cells.stamp build/signoff build/extracted build/extracted.stamp build/char build/lib build/lib.stamp build/verilog build/platform build/platform.stamp build/block build/bench
