# kobus_slice on ihp-sg13g2, for the stock OpenROAD-flow-scripts Makefile (run by flow/run.sh)
export DESIGN_NAME = kobus_slice
export DESIGN_NICKNAME = kobus_slice
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(sort $(wildcard $(KOBUS_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(KOBUS_ROOT)/flow/kobus_slice.sdc

# The stock flow's timing and power reports after every step, which no figure reads: flow/timing.tcl times
# the routed layout itself. They change no database of any step (design notes, The check on a slower machine).
export SKIP_REPORT_METRICS = 1

# repair and report at both Liberty corners
export CORNERS = slow fast
# The repair after global routing times max RC at slow and min RC at fast, as the final timing does
# (corner_rc.tcl), and keeps 0.25 ns of setup and 0.15 ns of hold in hand against its estimate of the routed
# wires, for 0.1 ns at least in the final timing (design notes, Slack to the picosecond).
export HOLD_SLACK_MARGIN = 0.15
export SETUP_SLACK_MARGIN = 0.25
# Liberty allows a slew of 2.5 ns. One long net at that margin still took 1.2 ns in one gate at slow on max RC
# after routing, so the repair of slew and capacitance keeps slews within 40 % of Liberty's limit (1.0 ns).
export SLEW_MARGIN = 60
export TNS_END_PERCENT = 100

# floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(KOBUS_ROOT)/flow/make_tracks.tcl
export IO_CONSTRAINTS = $(KOBUS_ROOT)/flow/io.tcl

# a site either side of every cell, for the router's access to the Metal1 pins
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Liberty's fanout limit of 8 holds on the clock nets too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export FASTROUTE_TCL = $(KOBUS_ROOT)/flow/fastroute.tcl
export PRE_GLOBAL_ROUTE_TCL = $(KOBUS_ROOT)/flow/corner_rc.tcl

# Decap cells break rule M1.b next to some cells, so fill with fillers alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The SDC's port budgets follow the clock tree, so timing is repaired after it is read again.
export KOBUS_SDC = $(SDC_FILE)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(KOBUS_ROOT)/flow/post_cts.tcl
