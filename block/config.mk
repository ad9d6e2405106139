# sable8t block ORFS configuration

export DESIGN_NAME = sable8t_block
export PLATFORM = sable8t

# The netlist is the synthesis result: the flow's Yosys would refuse the bus (DR-1)
export SYNTH_NETLIST_FILES = $(BLOCK_DIR)/sable8t_block.v
export SDC_FILE = $(BLOCK_DIR)/constraint.sdc

# Core: 80 sites by 12 rows, its corner on a multiple of the site; room for the ring
export DIE_AREA = 0 0 74.88 73.92
export CORE_AREA = 18.24 16.80 56.64 57.12

# Keep the bus, its drivers and the enable buffers from repair and buffering
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/keep.tcl
export POST_PDN_TCL = $(BLOCK_DIR)/keep_drivers.tcl

# Check that nothing needs repair, rather than let the flow buffer or resize
export PRE_RESIZE_TCL = $(BLOCK_DIR)/no_buffer.tcl
export PRE_CTS_TCL = $(BLOCK_DIR)/no_clock_tree.tcl

# Keep SDC_FILE past synthesis: the clock check reads the block's own SDC, and
# each later stage would otherwise drop the variables it does not list
export KEEP_VARS = 1

# Nothing to time against a register: no clock tree, no timing repair
export GPL_TIMING_DRIVEN = 0
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export REMOVE_ABC_BUFFERS = 1
