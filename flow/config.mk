# Erdcell control logic, ORFS settings

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = erdcell_ctrl
export DESIGN_NICKNAME = erdcell_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/erdcell_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# The platform map ties RESET_B high, so map the reset latch with the project's own
export LATCH_MAP_FILE = $(FLOW_DIR)/../rtl/sg13g2_latch_map.v

# Both Liberty corners in every timing step
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
# The platform's grid needs a core over 54 um wide for its TopMetal1 straps.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 17.5 17.5 82.5 82.5
export PLACE_DENSITY = 0.65

# Tracks on the cells' grid, which the platform's own tracks miss
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Liberty allows a fanout of 8, the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Hold repair margin, ns
export HOLD_SLACK_MARGIN = 0.05

# No decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Keep HOLD's waveform past global routing
export ERDCELL_SDC = $(FLOW_DIR)/constraint.sdc
export POST_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/restore_clock.tcl

# Worst slack of each corner, for flow.py
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
