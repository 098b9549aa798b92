export DESIGN_NAME = cedtick_seq
export PLATFORM = ihp-sg13g2

here := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(abspath $(here)/../rtl/cedtick_seq.sv)
export SDC_FILE = $(here)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty bound the macro's own corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# the platform's power grid needs about 54 um of core width for its TopMetal1 straps
export DIE_AREA = 0 0 100 100
export CORE_AREA = 20 20 80 80
export PLACE_DENSITY = 0.5

# the kit's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# one buffer type, because characterising a second took most of the step
export CTS_BUF_LIST = sg13g2_buf_4

# tracks on the cells' grid (0.48 um across, 0.42 um up) route much faster than the platform's
export MAKE_TRACKS = $(here)/tracks.tcl
export FASTROUTE_TCL = $(here)/fastroute.tcl

# fillers only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# worst slack of each corner, for tools/flow.py
export POST_FINAL_REPORT_TCL = $(here)/corner_slack.tcl
