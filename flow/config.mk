export DESIGN_NAME = trim_reg
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(TRIM_REG_HOME)/rtl/trim_reg.sv
export SDC_FILE = $(TRIM_REG_HOME)/flow/trim_reg.sdc

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# TIMING CORNERS
# The stock flow repairs one corner unless it is given both.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# CLOCK TREE
# The kit's Liberty limits fanout to 8, which binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's tracks miss the cells' grid, so they are redrawn on the Metal1 to Metal5 pitches.
export MAKE_TRACKS = $(TRIM_REG_HOME)/flow/tracks.tcl
export FASTROUTE_TCL = $(TRIM_REG_HOME)/flow/fastroute.tcl

# FILL
# Decap cells placed after routing are left out; fillers go in before detailed routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
