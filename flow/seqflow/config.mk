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

# MACRO VIEW
# Signals stay on met1 to met3, so the macro can take the grid's met4 stripes down to its
# supply pins. The pins face the blocks that they drive inside the macro.
export MAX_ROUTING_LAYER     = met3
export MIN_CLK_ROUTING_LAYER = met2
export IO_CONSTRAINTS        = $(DESIGN_DIR)/pins.tcl

# The macro's sign-off runs Magic's full rules on every cell, and they flag licon.8a in the
# kit's clkdlybuf4s15_1, which the flow otherwise takes for its port buffers.
export DONT_USE_CELLS += sky130_fd_sc_hd__clkdlybuf4s*
