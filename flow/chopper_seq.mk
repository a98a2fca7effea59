export DESIGN_NAME = chopper_seq
export PLATFORM    = sky130hd

SEQUENCER_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
KIT_LIB        := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# SOURCES
export VERILOG_FILES      = $(SEQUENCER_FLOW)/../rtl/chopper_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SEQUENCER_FLOW)/chopper_seq.sdc
export SEQUENCER_SDC      = $(SDC_FILE)

# CORNERS
# The supply runs from 1.62 to 1.98 V over -40 to 125 C. These are the
# nearest slow and fast views that the kit ships.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
# About 30 cells. The core is kept wide enough for two met4 and met5 straps
# of the stock power grid.
export DIE_AREA  = 0 0 70 70
export CORE_AREA = 10 10 60 60
export PLACE_DENSITY = 0.30

# TIMING REPAIR
# Port budgets count from the built tree, so repair after CTS runs in the
# post-CTS hook once the SDC has been read again.
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SEQUENCER_FLOW)/chopper_seq_post_cts.tcl

# TIE CELL PADDING
# conb_1 beside some cells breaks npc.2, so it is padded before every
# legalisation.
export PRE_DETAIL_PLACE_TCL             = $(SEQUENCER_FLOW)/chopper_seq_padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(SEQUENCER_FLOW)/chopper_seq_padding.tcl
export PRE_CTS_TCL                      = $(SEQUENCER_FLOW)/chopper_seq_padding.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(SEQUENCER_FLOW)/chopper_seq_padding.tcl
