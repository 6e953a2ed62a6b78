# ------------------------------------------------------------------------------
# config.mk   ORFS design configuration of the sequencer
# ------------------------------------------------------------------------------

# Design
SEQUENCER_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
LIB_DIR        := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = wh_sequencer
export DESIGN_NICKNAME    = wh_sequencer
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(SEQUENCER_ROOT)/rtl/wh_clock_gate.sv \
                            $(SEQUENCER_ROOT)/rtl/wh_sequencer.sv
export VERILOG_DEFINES    = -DSYNTHESIS
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SEQUENCER_ROOT)/flow/wh_sequencer.sdc

# SDC_FILE is gone from the environment by the time POST_CTS_TCL runs
export SEQUENCER_SDC      = $(SDC_FILE)

# Corners
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# Floorplan
export DIE_AREA           = 0 0 70 70
export CORE_AREA          = 5.52 5.44 64.4 64.6
export PLACE_DENSITY      = 0.50

# Clock tree and ports
# At 1 MHz the clock nets draw much of the current. clk reaches only the
# first counter stage and the main gate, and the builder would put a root and
# two branch buffers on it, so trees are built on the gated nets alone
# (-clk_nets). They are of clkbuf_1 only, in one cluster, without the delay
# buffers that balance them against the gates' insertion delay and without
# dummy loads. The hold repair after the tree takes up the skew that this
# leaves.
export CTS_ARGS           = -clk_nets {sync_clk code_clk} \
                            -sink_clustering_enable -repair_clock_nets \
                            -sink_clustering_size 30 -sink_clustering_max_diameter 150 \
                            -buf_list sky130_fd_sc_hd__clkbuf_1 -root_buf sky130_fd_sc_hd__clkbuf_1 \
                            -no_insertion_delay -dont_use_dummy_load
export BUFFER_PORTS_ARGS  = -buffer_cell sky130_fd_sc_hd__buf_1

# Timing repair
# Repair after the tree is done in POST_CTS_TCL, once the SDC has been read
# again and the port budgets count from the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SEQUENCER_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
export TNS_END_PERCENT        = 100
