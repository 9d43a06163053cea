# Texor READY sequencer (rtl/seq.sv) through the kit's stock OpenROAD flow.
# Read by $(FLOW_HOME)/Makefile as DESIGN_CONFIG (an absolute path); run by
# flow/flow.tcl, which reads the figures afterwards.

# The design's own folder, from this file's absolute path: the run happens
# outside $(FLOW_HOME), so nothing may be found relative to the flow's tree.
export DESIGN_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR        = $(patsubst %/,%,$(dir $(DESIGN_DIR)))

export PLATFORM    = sky130hd
export DESIGN_NAME = seq
export VERILOG_FILES = $(PROJECT_DIR)/rtl/seq.sv
export SDC_FILE      = $(DESIGN_DIR)/seq.sdc

# The RTL is SystemVerilog (int parameters, always_ff, casts): yosys's
# built-in slang reader takes it as written.
export SYNTH_HDL_FRONTEND = slang

# Floorplan: 28 cells (about 380 um2) need far less, but a core under about 30 um a
# side stops the power grid (PDN-0185); 40 um leaves the grid its straps.
# 10 um of ring on each side holds the pins.
export DIE_AREA      = 0 0 60 60
export CORE_AREA     = 10 10 50 50
export PLACE_DENSITY = 0.60

# The stock flow repairs one corner unless given both: then it repairs setup
# and hold at each of the two corners that flow/flow.tcl then times.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold is repaired to 100 ps above zero, so the read-back with extracted
# parasitics and one corner a session still finds it positive.
export HOLD_SLACK_MARGIN = 0.1

# Timing repair waits until after the clock tree: flow/post_cts.tcl marks the
# tree built, re-reads the SDC (the clock becomes propagated), then repairs
# and legalises. SDC_FILE is unset by then, so the SDC's path goes under a
# name of our own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl
export SEQ_SDC      = $(SDC_FILE)
