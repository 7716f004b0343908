# ORFS design configuration of cal_sar on sky130hd

export FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = cal_sar
export DESIGN_NICKNAME = cal_sar
export PLATFORM = sky130hd

# Sources and constraints
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/cal_sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/cal_sar.sdc

# The flow reads the clock period for ABC out of the SDC as picoseconds, and
# ours is in nanoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 10000000

# The flow drops SDC_FILE after placement, so the post-CTS hook reads the
# constraints again through a name of our own.
export CAL_SAR_SDC = $(FLOW_DIR)/cal_sar.sdc

# Timing corners
# Both bound the channel corners (slow_cold at 1.62 V and 0 C, fast_hot at
# 1.98 V and 70 C). At 1.6 V the cold cells are the slower ones, and at
# 1.95 V the cold cells are the faster ones.
SKY130HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Cell layouts
# The platform's copy of the library GDS draws clkdlybuf4s15_1 and
# dlygate4sd3_1 with 0.07 um of poly around a poly contact (Magic's licon.8a),
# and hold repair places the first of them. The kit's copy draws the same cells
# with the same outlines and pins and without that fault. The platform sets
# GDS_FILES after this file is read, hence override.
override export GDS_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds

# Floorplan
# The die is sized for the met4 and met5 straps (27 um pitch) rather than
# for the few dozen cells.
export DIE_AREA = 0 0 90 90
export CORE_AREA = 10 10 80 80
export PLACE_DENSITY = 0.45

# Timing repair
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# conb_1 spacing
export PRE_GLOBAL_PLACE_TCL = $(FLOW_DIR)/tie_padding.tcl
export PRE_RESIZE_TCL = $(FLOW_DIR)/tie_padding.tcl
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/tie_padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/tie_padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/tie_padding.tcl
