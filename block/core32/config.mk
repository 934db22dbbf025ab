export PLATFORM = sky130hs
export DESIGN_NAME = core32

# Paths are relative to the project root, where the flow runs
BLOCK_DIR := $(dir $(DESIGN_CONFIG))
ROW_CELLS := efmir_latch_x1 efmir_nandsr_x1 efmir_arbstage_x1 efmir_arbiter_x1

export VERILOG_FILES = $(BLOCK_DIR)core32.v
export SDC_FILE = $(BLOCK_DIR)core32.sdc

# row cells as efmir build writes them
export ADDITIONAL_LEFS = $(foreach cell,$(ROW_CELLS),build/lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(ROW_CELLS),build/gds/$(cell).gds)
export ADDITIONAL_LIBS = build/lib/efmir__tt_025C_1v80.lib

# KLayout reads the map relative to the DEF, so it needs a full path. The
# platform's map is empty, which puts the routing on layers 1/0 to 12/0.
export GDS_LAYER_MAP = $(abspath $(BLOCK_DIR)sky130.map)

# floorplan: 20 rows of 84 sites, one cell a row. The die is three 7.2 um
# global routing cells either side of the cell column, so that the global
# router sees the two outputs of a bit alike.
export DIE_AREA = 0 0 43.20 79.92
export CORE_AREA = 1.44 6.66 41.76 73.26
export IO_CONSTRAINTS = $(BLOCK_DIR)pins.tcl
export PRE_GLOBAL_PLACE_SKIP_IO_TCL = $(BLOCK_DIR)place.tcl
export FASTROUTE_TCL = $(BLOCK_DIR)fastroute.tcl

# Only row cells, hs taps and hs fill may be placed, because the kit has no
# netlist of any other hs cell for routed LVS. place.tcl also keeps the
# resizer off every signal net, for the repair_design that no switch skips.

# core32.v is already a netlist of row cells and goes to the floorplan as it
# is, so Yosys adds no tie cell or buffer
export SYNTH_NETLIST_FILES = $(VERILOG_FILES)

# no port buffers, timing repair or antenna diodes
export DONT_BUFFER_PORTS = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1

# fill without decap
export FILL_CELLS = sky130_fd_sc_hs__fill_1 sky130_fd_sc_hs__fill_2 \
                    sky130_fd_sc_hs__fill_4 sky130_fd_sc_hs__fill_8

# power activity for every step that reports metrics, IR drop included
POWER_ACTIVITY_TCL := $(BLOCK_DIR)power_activity.tcl
export PRE_FLOORPLAN_TCL = $(POWER_ACTIVITY_TCL)
export PRE_GLOBAL_PLACE_TCL = $(POWER_ACTIVITY_TCL)
export PRE_RESIZE_TCL = $(POWER_ACTIVITY_TCL)
export PRE_DETAIL_PLACE_TCL = $(POWER_ACTIVITY_TCL)
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(POWER_ACTIVITY_TCL)
export PRE_CTS_TCL = $(POWER_ACTIVITY_TCL)
export PRE_GLOBAL_ROUTE_TCL = $(POWER_ACTIVITY_TCL)
export PRE_FINAL_REPORT_TCL = $(POWER_ACTIVITY_TCL)
