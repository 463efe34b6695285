# sar_controller on sg13g2_stdcell, stock ORFS

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = sar_controller
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/sar_controller.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# At 1 MHz every path has time to spare, so synthesis maps for area, which leaves fewer cells to
# leak and to toggle.
export ABC_AREA = 1

# The cts stage erases SDC_FILE, so post_cts.tcl finds the SDC under this name.
export CONTROLLER_SDC = $(FLOW_DIR)/constraint.sdc

# corners
export CORNERS = slow fast

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# The platform's tracks miss the cells' grid (0.48 um sites, 3.78 um rows).
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# clock tree
# Liberty's fanout limit of 8 applies to the tree as well, hence clusters of 8 and a buffer at
# least every 100 um from the root. -no_insertion_delay stops the tree builder from balancing the
# clock gates against the registers behind them with delay buffers, which would toggle on every
# edge of their gates. Only the state gate sits on the free-running clock, and post_cts.tcl removes the trees
# under the gates that can drive their sinks alone. The smallest buffers are enough at 1 MHz.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
  -distance_between_buffers 100 -no_insertion_delay -dont_use_dummy_load \
  -buf_list "sg13g2_buf_1 sg13g2_buf_2" -root_buf sg13g2_buf_1

# Port delays count from the registers' mean clock arrival, so the SDC is read again once the
# tree is built and the timing repair of the cts stage runs from post_cts.tcl.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# The outputs drive 10 fF at 1 MHz, so the ports need no buffers of their own.
export DONT_BUFFER_PORTS = 1

# filler only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
