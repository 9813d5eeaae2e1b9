# test_decoder through the stock flow on ihp-sg13g2
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = test_decoder
export DESIGN_NICKNAME = test_decoder
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/test_decoder.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130

# The delay cells of the break before make look like buffers to the repair
# steps, so they are marked dont_touch as soon as the netlist is read.
export POST_SYNTH_TCL = $(FLOW_DIR)/keep.tcl

# The decoder drives level shifters on the same macro, not pads, so its ports
# stay unbuffered and the netlist stays small for the transistor benches.
export DONT_BUFFER_PORTS = 1

# fill without decap, and a fixed detailed-route seed
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED = 7
