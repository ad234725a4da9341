# fc_ctrl through the stock ORFS flow on ihp-sg13g2; scripts/flow.sh copies this folder and
# rtl/fc_ctrl.sv into the run folder and points DESIGN_CONFIG here
FLOW_FILES := $(dir $(DESIGN_CONFIG))

export DESIGN_NAME = fc_ctrl
export DESIGN_NICKNAME = fc_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_FILES)fc_ctrl.sv
export SDC_FILE = $(FLOW_FILES)fc_ctrl.sdc

# A few cells only: the area is set by the platform's power grid, whose TopMetal1 ring and
# stripes need a core about 60 um wide.
export DIE_AREA = 0 0 95 95
export CORE_AREA = 17.5 17.5 77.5 77.5
export PLACE_DENSITY = 0.5

# both library corners repaired, hold with margin
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# clock tree within the library's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid, and a lighter layer adjustment
export MAKE_TRACKS = $(FLOW_FILES)make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_FILES)fastroute.tcl

# The platform's decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# No delay cells for the hold repair, which then uses buffers: the kit's delay cell was one of
# the four controller cells whose change let a stopped run of ngspice go on (design failure
# notes, entry 30)
export DONT_USE_CELLS += sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd2_1 sg13g2_dlygate4sd3_1
