# apus_ctl on the kit's stock OpenROAD flow (ihp-sg13g2). Run from a folder outside the sources:
#   cd build/flow/apus_ctl && make -f $FLOW_HOME/Makefile DESIGN_CONFIG=../../../flow/config.mk
# (python3 -m flow.seq_flow does this and reports the routed block's slack and violations).
# APUS_ROOT is the project's root as seen from that folder, taken from the path of this file.
APUS_ROOT ?= $(patsubst %/flow/config.mk,%,$(DESIGN_CONFIG))

export PLATFORM        = ihp-sg13g2
export DESIGN_NAME     = apus_ctl
export DESIGN_NICKNAME = apus_ctl
export VERILOG_FILES   = $(APUS_ROOT)/rtl/apus_ctl.sv
export SDC_FILE        = $(APUS_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# repair and report at the slow and fast corners of the kit's cells
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT   = 100

# a few cells: the smallest die whose core (100 um) carries the platform's power ring, 20 um inside
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.5
export DONT_BUFFER_PORTS = 1

# clock tree: the kit's fanout limit of 8 binds the leaves
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# two flops need no tree: flow/post_cts.tcl removes it, then repairs timing
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(APUS_ROOT)/flow/post_cts.tcl

# tracks on the cells' grid and global routing with 30% held back
export MAKE_TRACKS   = $(APUS_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(APUS_ROOT)/flow/fastroute.tcl

# the three pins together on the west edge
export IO_CONSTRAINTS = $(APUS_ROOT)/flow/io.tcl

# fill cells only: decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
