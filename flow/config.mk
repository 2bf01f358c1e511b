# The stock OpenROAD flow on the wake-up sequencer (sky130hd). Read by
# $FLOW_HOME/Makefile through DESIGN_CONFIG; flow/run.tcl sets the run's
# folders (WORK_HOME), NUM_CORES and OR_SEED.
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = seq
export DESIGN_NICKNAME = seq
export PLATFORM        = sky130hd

# SystemVerilog (logic, always_ff, localparam int, 6'(...) casts): the stock
# flow reads it with its slang front end (yosys read_slang, -D SYNTHESIS), so
# the kit's clock-gate cell of the RTL goes in as written.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/seq.sv
export SDC_FILE           = $(FLOW_DIR)/seq.sdc

# The flow repairs both corners that the script times: slow, DVDD 1.60 V at
# 100 C; fast, 1.95 V at -40 C (DVDD 1.62 to 1.98 V). Synthesis maps at tt.
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# About 40 cells: a fixed 50 x 50 um die, a 40 x 40 um core
export DIE_AREA  = 0 0 50 50
export CORE_AREA = 5 5 45 45
export PLACE_DENSITY = 0.5

# The tree is built on the gated clock alone. Buffers on CLK ahead of the gate
# would toggle at 1 MHz in power-down and after READY, when the gate is shut,
# and draw hundreds of nA from DVDD.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets gclk

# Repair to a little past zero, so that the script's own timing of the final
# layout, one corner at a time, keeps some margin.
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1
