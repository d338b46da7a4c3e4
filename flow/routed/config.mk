export DESIGN_NAME = rx_top
export DESIGN_NICKNAME = rx_top
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(sort $(wildcard $(PROJECT)/rtl/*.sv))
export SDC_FILE = $(PROJECT)/flow/routed/rx_top.sdc

# SYNTHESIS
# The speed script would take the first clock's period for every path and buffer the word-clock
# logic as if it ran at 312.5 MHz.
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA = 1

# FLOORPLAN
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(PROJECT)/flow/routed/tracks.tcl
export FASTROUTE_TCL = $(PROJECT)/flow/routed/fastroute.tcl

# TIMING CORNERS
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# CLOCK TREE
# The kit's fanout limit of 8 holds on clock nets too. Repair after the tree stopped on ODB-0445
# with the default non-default rules.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 -sink_clustering_max_diameter 60 -distance_between_buffers 100 -apply_ndr none

# FINISH
# The platform's list adds decap cells; the fill here is the plain cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
