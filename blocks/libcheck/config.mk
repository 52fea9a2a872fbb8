# ----------------------------------------------------------------------------
# config.mk  libcheck block on the seam platform
# ----------------------------------------------------------------------------
BLOCK_DIR := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = libcheck
export DESIGN_NICKNAME = libcheck
export PLATFORM        = seam
export PLATFORM_DIR    = $(realpath $(BLOCK_DIR)/../../platform)

# The netlist is structural and written by seam/blocks/libcheck.py, so synthesis is
# skipped and the netlist goes to the floorplan as it stands.
export SYNTH_NETLIST_FILES = $(BLOCK_DIR)/libcheck.v
export VERILOG_FILES       = $(BLOCK_DIR)/libcheck.v
export SDC_FILE            = $(BLOCK_DIR)/libcheck.sdc

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The core is sized for the met4 and met5 straps rather than the few cells.
export DIE_AREA  = 0 0 60.72 59.84
export CORE_AREA = 5.52 5.44 55.20 54.40

export OR_SEED = 1
