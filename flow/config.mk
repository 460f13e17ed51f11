FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
SC_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = eggbit_trim
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/eggbit_trim.sv
export SDC_FILE = $(FLOW_DIR)/eggbit_trim.sdc
export SYNTH_HDL_FRONTEND = slang

# The flow reads the SDC's period (ns) as picoseconds for ABC.
export ABC_CLOCK_PERIOD_IN_PS = 40000

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# CORNERS
# Slow is ss at the specification's lowest supply and fast is ff at its
# highest. The cells are slower cold than hot at 1.35 V (dfxtp_1 clock to Q
# 1.13 ns at -40 C, 0.84 ns at 100 C, both at 1.40 V) and faster cold at
# 1.95 V, so the -40 C libraries bound the specification's 0 to 85 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v35.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# REPAIR
# At the slow corner the path from Q through the 16-bit compare into the pass
# counter has the 10 ns after the access time. Repair stopped at 0.24 ns of
# slack there with no margin asked, and the flow's estimate of hold at the
# fast corner sits about 12 ps above the final one.
export SETUP_SLACK_MARGIN = 1.0
export HOLD_SLACK_MARGIN = 0.2
