MEDRA_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME = medra_logic
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(sort $(wildcard $(MEDRA_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(MEDRA_ROOT)/flow/medra_logic.sdc
# abc gets the faster clock by hand, because the flow cannot read a period set through a variable
export ABC_CLOCK_PERIOD_IN_PS = 7180

# floorplan
export CORE_UTILIZATION = 35
# cells spread thin, with a free site beside each, because the Via1 landings of close pins clash on Metal2
export PLACE_DENSITY = 0.45
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# both Liberty corners in every step, so that repair sees setup at slow and hold at fast
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' own grid
export MAKE_TRACKS = $(MEDRA_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(MEDRA_ROOT)/flow/fastroute.tcl

# decap cells break M1.b next to their neighbours
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1

export POST_FINAL_REPORT_TCL = $(MEDRA_ROOT)/flow/corner_reports.tcl

# reports that no figure reads
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
