# ctrl on sky130hd

CTRL_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(CTRL_FLOW)/../rtl/ctrl.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CTRL_FLOW)/ctrl.sdc

# Timing corners
CORNER_LIBS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CORNER_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CORNER_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2

# Timing repair
export HOLD_SLACK_MARGIN = 0.1

# Repair timing in the post-CTS hook instead, once the tree is in the
# constraints. The flow clears SDC_FILE by then, so the hook reads CTRL_SDC.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CTRL_FLOW)/post_cts.tcl
export CTRL_SDC = $(CTRL_FLOW)/ctrl.sdc

export OR_SEED = 1
