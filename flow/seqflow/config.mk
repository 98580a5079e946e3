export DESIGN_NAME = sequencer
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(abspath $(DESIGN_DIR)/../../rtl/sequencer.sv)
export SDC_FILE           = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.40

# CORNERS
# The kit's Liberty has no 1.62 V or 1.98 V view, so the slow and fast corners are the kit's
# ss at 1.60 V and 100 C and ff at 1.95 V and -40 C, which bracket -40 to 85 C.
KIT_LIB               = $(or $(PDK_ROOT),/opt/pdk)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# TIMING REPAIR
# Repair runs once the tree is built, with the SDC read again and the clock propagated, so it
# sees the tree's real latency. SDC_FILE is erased by then, so the SDC goes by a name of its own.
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DESIGN_DIR)/post_cts.tcl
export SEQUENCER_SDC          = $(SDC_FILE)
