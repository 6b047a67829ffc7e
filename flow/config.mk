export DESIGN_NAME = falrin_seq
export DESIGN_NICKNAME = falrin_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FALRIN_ROOT)/rtl/falrin_seq.sv
export SDC_FILE = $(FALRIN_ROOT)/flow/falrin_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# Time both Liberty corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Floorplan a small block
export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.6

# Leave the clock unbuffered and upsize the clock gate before CTS
export PRE_CTS_TCL = $(FALRIN_ROOT)/flow/pre_cts.tcl

# Keep the clock tree within the fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export USE_FILL = 1

# Fill without decap cells
# The sequencer stays on vdd in power-down, and the thin-oxide decap fill leaked about 1.9 uA at
# fast_hot, so the gaps take plain fill cells only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
