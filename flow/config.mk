# The trim controller through the kit's stock OpenROAD flow (flow/run_flow.py runs it).
PROJECT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME = trim_sar
export DESIGN_NICKNAME = trim_sar
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT)/rtl/trim_sar.sv
export SDC_FILE = $(PROJECT)/flow/constraint.sdc
# the flow writes nothing into its own tree
export WORK_HOME = $(PROJECT)/build/flow
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.65

# repair at both sign-off corners, not the typical one alone
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Liberty's fanout limit of 8 binds the clock tree's leaves too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# no decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# tracks on the cells' grid: the platform's miss it and routing takes three times as long
export MAKE_TRACKS = $(PROJECT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT)/flow/fastroute.tcl
