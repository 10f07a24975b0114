export DESIGN_NAME = almos_sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/almos_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# timing at both library corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

export DIE_AREA = 0 0 105 105
export CORE_AREA = 17.5 17.5 87.5 87.5
export PLACE_DENSITY = 0.6

# clock tree within the library's fanout of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The fill goes in before detailed routing, so that the router's own count
# of violations covers it. The platform's decap cells are left out.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(DESIGN_DIR)/fill.tcl

export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corner_slack.tcl
