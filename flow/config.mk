export DESIGN_NAME = acquire
export DESIGN_NICKNAME = acquire
export PLATFORM = sky130hd

# The flow takes its own clock gate in place of rtl/clock_gate.sv, so that each gate is the
# kit's integrated clock-gate cell, whose latch and AND the timer and the tree builder know.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/acquire.sv $(PROJECT_ROOT)/rtl/reset_release.sv \
	$(PROJECT_ROOT)/flow/clock_gate.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export ACQUIRE_SDC = $(SDC_FILE)

# corners
# The kit's nearest libraries to the specification's ss_cold and ff_hot corners. The slow one
# runs at 1.60 V, just under the 1.62 V of ss_cold, and the fast one at 100 C, above its 85 C.
# The fast library at -40 C is timed and repaired as well, because hold is worst there.
LIBRARY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast fast_cold
export SLOW_LIB_FILES = $(LIBRARY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBRARY_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export FAST_COLD_LIB_FILES = $(LIBRARY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# timing repair
# The tree is built without repair, and post_cts.tcl repairs once the clocks are propagated.
export HOLD_SLACK_MARGIN = 0.15
export SETUP_SLACK_MARGIN = 0.2
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
