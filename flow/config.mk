export DESIGN_NAME = dewtap_ctrl
export DESIGN_NICKNAME = dewtap_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_SRC)/rtl/dewtap_ctrl.sv
export SDC_FILE = $(FLOW_SRC)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# TIMING AT BOTH CORNERS
# The stock flow repairs one corner unless it is given both.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Decap cells break rule M1.b, so fill only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
