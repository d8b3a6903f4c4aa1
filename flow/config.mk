export DESIGN_NAME = kq_ctrl
export PLATFORM = ihp-sg13g2

PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))/..)
PDK_ROOT ?= /opt/pdk
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export VERILOG_FILES = $(PROJECT_DIR)/rtl/kq_ctrl.sv
export SDC_FILE = $(PROJECT_DIR)/flow/kq_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang
# the gate modules of kq_ctrl are mapped one by one, so that synthesis keeps
# the two-cell paths into arm, assist and en
export SYNTH_HIERARCHICAL = 1
export ABC_CLOCK_PERIOD_IN_PS = 400

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.01

# timing repair after placement runs in flow/repair.tcl, on the opened loops
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_DIR)/flow/repair.tcl
export BUDGET_SDC = $(PROJECT_DIR)/flow/kq_ctrl.sdc

# floorplan
# the power ring needs a core of about 100 um, 20 um inside the die
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export MAKE_TRACKS = $(PROJECT_DIR)/flow/make_tracks.tcl
export IO_CONSTRAINTS = $(PROJECT_DIR)/flow/pins.tcl

# port buffers would add two stages to every budgeted path, and the netlist
# simulated in the channel has none
export DONT_BUFFER_PORTS = 1

# routing
export FASTROUTE_TCL = $(PROJECT_DIR)/flow/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

export OR_SEED = 7
export NUM_CORES = 2
