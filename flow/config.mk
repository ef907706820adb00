# sar_logic on ihp-sg13g2 through the stock OpenROAD-flow-scripts: flow/run.sh passes this file as
# DESIGN_CONFIG. Corner, tree, track and repair settings as `signoff help closing` gives them for the kit.

SAR_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SAR_ROOT := $(abspath $(SAR_FLOW)/..)
PDK_ROOT ?= /opt/pdk
SAR_STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = sar_logic
export PLATFORM    = ihp-sg13g2

# SystemVerilog (logic, always_ff, functions, for loops): Yosys' built-in slang front end; the
# clock gates as the kit's cells (rtl/sar_cg_kit.sv), as rtl/logic.mk synthesises them
export VERILOG_FILES      = $(SAR_ROOT)/rtl/sar_logic.sv $(SAR_ROOT)/rtl/sar_cg_kit.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SAR_FLOW)/sar_logic.sdc
# the flow unsets SDC_FILE before CTS; flow/post_cts.tcl reads the SDC under this name
export SAR_LOGIC_SDC      = $(SAR_FLOW)/sar_logic.sdc

# the kit's own Liberty (the platform's copies are older); synthesis maps at typical
export TYP_LIB_FILES  = $(SAR_STDCELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(SAR_STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(SAR_STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS        = slow fast

# 45 flops, some 300 cells: a small core, loosely placed
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
# a free site each side of every cell: pin access on Metal2 without the router's stubborn-tile
# passes (doc/notes/logic_flow-route-time.md)
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# tracks on the cells' grid (0.48 x, 0.42 y) on Metal1..Metal5; global routing at 0.3 adjustment
export MAKE_TRACKS   = $(SAR_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(SAR_FLOW)/fastroute.tcl

# Liberty's fanout limit of 8 holds on the tree: clusters of 8 at most, buffers along the root
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair after the tree is built, on the SDC read again with the tree's latencies
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SAR_FLOW)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.2

# no decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
