# ----------------------------------------------------------------------------
# config.mk  OpenROAD-flow-scripts platform for the seam cells
# ----------------------------------------------------------------------------
export PROCESS = 130

SEAM_ROOT := $(realpath $(PLATFORM_DIR)/..)
KIT_HD    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SEAM_LEFS := $(sort $(wildcard $(SEAM_ROOT)/views/lef/seam_*.lef))
SEAM_CELLS = $(basename $(notdir $(SEAM_LEFS)))

# ----------------------------------------------------------------------------
# Technology and cells
# ----------------------------------------------------------------------------
# The kit's cell LEF brings the tap and fill cells. The seam cells come from
# the committed views, because the routed blocks run before the cells' own
# Liberty exists in a clean build. Their GDS is the one just drawn.
export TECH_LEF        = $(KIT_HD)/techlef/sky130_fd_sc_hd__nom.tlef
export SC_LEF          = $(KIT_HD)/lef/sky130_fd_sc_hd.lef
export ADDITIONAL_LEFS += $(SEAM_LEFS)
export GDS_FILES       = $(foreach cell,$(SEAM_CELLS),$(SEAM_ROOT)/build/gds/$(cell).gds) \
                         $(KIT_HD)/gds/sky130_fd_sc_hd.gds $(ADDITIONAL_GDS)

# The kit's Liberty is read nowhere. Its cells are characterised at 1.8 V and
# 1.6 V, and a block at 0.5 V times only seam cells.
export CORNERS                = ss_n40C_0v45 tt_027C_0v50
export SS_N40C_0V45_LIB_FILES = $(SEAM_ROOT)/views/lib/seam__ss_n40C_0v45.lib
export TT_027C_0V50_LIB_FILES = $(SEAM_ROOT)/views/lib/seam__tt_027C_0v50.lib
export LIB_FILES              = $(SS_N40C_0V45_LIB_FILES) $(ADDITIONAL_LIBS)

# Every kit cell but the tap and the fills, so that no step can pick one
# should a kit Liberty ever be read.
KIT_MACROS := $(shell sed -n 's/^MACRO //p' $(KIT_HD)/lef/sky130_fd_sc_hd.lef)
export DONT_USE_CELLS += $(filter-out sky130_fd_sc_hd__tapvpwrvgnd_1 sky130_fd_sc_hd__fill_%,$(KIT_MACROS))

export FILL_CELLS    ?= sky130_fd_sc_hd__fill_1 sky130_fd_sc_hd__fill_2 \
                        sky130_fd_sc_hd__fill_4 sky130_fd_sc_hd__fill_8
export TAP_CELL_NAME  = sky130_fd_sc_hd__tapvpwrvgnd_1
export TAPCELL_TCL   ?= $(PLATFORM_DIR)/tapcell.tcl

# ----------------------------------------------------------------------------
# Cells the library does not have yet
# ----------------------------------------------------------------------------
# seam has no tie cell until seam_conb_1 and no buffer until seam_buf_2.
# Blocks therefore come as structural netlists with no constant, and
# synthesis is skipped (SYNTH_NETLIST_FILES in the block's config). The
# names below point at those future cells, so a step that reaches for one
# stops with an error instead of taking a kit cell.
export TIEHI_CELL_AND_PORT    = seam_conb_1 HI
export TIELO_CELL_AND_PORT    = seam_conb_1 LO
export MIN_BUF_CELL_AND_PORTS = seam_buf_2 A X

# Every step that would insert or remove a buffer is held back. Resizing and
# clock tree synthesis have no such switch, and unbuffered.tcl stands in for
# them until seam_buf_2 exists.
export SKIP_REPAIR_TIE_FANOUT  = 1
export DONT_BUFFER_PORTS       = 1
export REMOVE_ABC_BUFFERS      = 1
export GPL_TIMING_DRIVEN       = 0
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_CTS_REPAIR_TIMING  = 1
export PRE_RESIZE_TCL          = $(PLATFORM_DIR)/unbuffered.tcl
export PRE_CTS_TCL             = $(PLATFORM_DIR)/unbuffered.tcl

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
export PLACE_SITE     = unithd
export PDN_TCL       ?= $(PLATFORM_DIR)/pdn.tcl
export IO_PLACER_H   ?= met3
export IO_PLACER_V   ?= met2
export PLACE_DENSITY ?= 0.60

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------
export MIN_ROUTING_LAYER     ?= met1
export MIN_CLK_ROUTING_LAYER ?= met3
export MAX_ROUTING_LAYER     ?= met5

# ----------------------------------------------------------------------------
# Layout views
# ----------------------------------------------------------------------------
# The KLayout technology is made in build/platform from the kit's own, with
# the kit's LEF and DEF layer map added (make platform).
export KLAYOUT_TECH_FILE = $(SEAM_ROOT)/build/platform/seam.lyt

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------
export POST_FINAL_REPORT_TCL = $(PLATFORM_DIR)/corners.tcl
