# Routed block: ORFS on the library's own platform

FLOW_HOME ?= /opt/orfs/flow
BLOCK_WORK := $(CURDIR)/build/block/orfs
BLOCK_RESULTS := $(BLOCK_WORK)/results/sable8t/sable8t_block/base
BLOCK_CORES ?= $(JOBS)

# Copy the flow's technology, the overrides and the library's views
build/platform.stamp: build/cells.stamp build/lib.stamp $(wildcard platform/*) scripts/make_platform.py
	$(VENV_PYTHON) scripts/make_platform.py --flow $(FLOW_HOME) --out build/platform/sable8t
	touch $@

# Place and route the block, then keep its database and GDS
build/block/6_final.odb: build/platform.stamp $(wildcard block/*.v block/*.mk block/*.sdc block/*.tcl)
	rm -rf $(BLOCK_WORK) build/block/6_final.odb build/block/6_final.gds
	mkdir -p $(BLOCK_WORK)
	$(MAKE) --no-print-directory -C $(BLOCK_WORK) -f $(FLOW_HOME)/Makefile \
	  FLOW_HOME=$(FLOW_HOME) WORK_HOME=$(BLOCK_WORK) NUM_CORES=$(BLOCK_CORES) \
	  PLATFORM_DIR=$(CURDIR)/build/platform/sable8t BLOCK_DIR=$(CURDIR)/block \
	  DESIGN_CONFIG=$(CURDIR)/block/config.mk finish
	cp $(BLOCK_RESULTS)/6_final.gds build/block/6_final.gds
	cp $(BLOCK_RESULTS)/6_final.odb build/block/6_final.odb
