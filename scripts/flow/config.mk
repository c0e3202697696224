# ==============================================================================
# config.mk              Trim logic design settings for the kit's flow
# ==============================================================================

FLOW_CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT    := $(abspath $(FLOW_CONFIG_DIR)/../..)
KIT_LIB_DIR      = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = kahlin_trim
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/kahlin_trim.sv
export SDC_FILE           = $(FLOW_CONFIG_DIR)/kahlin_trim.sdc
export SYNTH_HDL_FRONTEND = slang

# ABC takes its delay target in ps, and the flow would read the SDC's 2.0 as 2 ps
export ABC_CLOCK_PERIOD_IN_PS = 2000

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Synthesis maps against the slow corner, where OR cells are several times
# slower than NAND cells and the setup margin is smallest. The platform sets
# LIB_FILES after this file, hence the override.
override export LIB_FILES = $(SLOW_LIB_FILES)

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------

# Plain buffers build the tree instead of clkbuf cells, because at the slow
# corner a buf_8 stage is about 60 ps faster than a clkbuf_8 stage.
export CTS_BUF_LIST = sky130_fd_sc_hd__buf_8 sky130_fd_sc_hd__buf_16

# Only the trim clock gets a tree. clk reaches its three registers and both
# clock gates unbuffered, and no delay buffer or dummy load matches them to
# the trim tree, because those are the cells that switch after the trim.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
                  -buf_list {$(CTS_BUF_LIST)} \
                  -clk_nets trim_clk \
                  -no_insertion_delay -dont_use_dummy_load

# ------------------------------------------------------------------------------
# Timing repair
# ------------------------------------------------------------------------------

export SETUP_SLACK_MARGIN = 0.03
export HOLD_SLACK_MARGIN  = 0.05

# Repair after the tree runs in post_cts.tcl, once the SDC has been read again
# against the built tree. The flow unsets SDC_FILE by then, so the path travels
# under its own name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_CONFIG_DIR)/post_cts.tcl
export KAHLIN_FLOW_SDC        = $(SDC_FILE)
