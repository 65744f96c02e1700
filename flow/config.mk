# ingate controller on sky130hd

export DESIGN_NAME = controller
export DESIGN_NICKNAME = ingate_controller
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/controller.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
# The RTL needs the slang frontend. The area script maps to smaller cells,
# which switch less capacitance.
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA = 1

# Repair at the kit's slowest and fastest views, which bracket the column's
# corners (1.7 to 1.9 V, 0 to 70 C).
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# Place densely for short wires. Timing-driven placement added buffers on
# nets that change seldom, which the timing does not need.
export CORE_UTILIZATION = 60
export PLACE_DENSITY = 0.8
export GPL_TIMING_DRIVEN = 0

export NUM_CORES = 2

# Build no buffered tree. The controller's own gates distribute clk, with at
# most 13 sinks on a gated net. A tree on a gated net makes its registers
# capture late against count[0] and needs delay cells on count[0]'s 10 MHz
# paths, and a tree on clk draws current on every clock, both against the
# supply row. The one root named here has a single sink, which the tree
# builder skips.
export CTS_ARGS = -clk_nets {ripple\[7\].clock_inverter.out}

# keep the ripple inverters
export PRE_CTS_TCL = $(PROJECT_ROOT)/flow/pre_cts.tcl
