# grove_edge_logic on sky130hd, stock OpenROAD flow
PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export DESIGN_NAME = grove_edge_logic
export DESIGN_NICKNAME = grove_edge_logic
export PLATFORM = sky130hd

# Sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(PROJECT_ROOT)/rtl/, \
    grove_edge_logic.sv sequencer.sv track_filter.sv lock_monitor.sv register_port.sv div_monitor.sv)
export SDC_FILE = $(PROJECT_ROOT)/flow/grove_edge_logic.sdc

# ABC maps the arithmetic itself. With the kit's adder cells the tracking filter's sums became
# ripple chains about 6 ns longer at the slow corner, and the DIV counter had no slack left.
export ADDER_MAP_FILE :=

# Corners
LIBERTY_DIR = $(or $(PDK_ROOT),/opt/pdk)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6

# Reports
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/corner_slack.tcl
