FLOW_FOLDER := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = cds_sequencer
export DESIGN_NICKNAME = cds_sequencer
export PLATFORM        = ihp-sg13g2

# SOURCES
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(FLOW_FOLDER)/../rtl/cds_sequencer.sv
export SDC_FILE           = $(FLOW_FOLDER)/constraint.sdc

# CORNERS
# Synthesis maps against the typical library; repair sees both corners.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# A 17.5 um margin for the power ring sets most of the die; 80 % fails
# legalisation once the clock tree and hold buffers are in.
export CORE_UTILIZATION = 75
export PLACE_DENSITY    = 0.90

# CLOCK TREE
# Liberty caps fanout at 8 on this kit, the clock tree included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export MAKE_TRACKS   = $(FLOW_FOLDER)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_FOLDER)/fastroute.tcl
