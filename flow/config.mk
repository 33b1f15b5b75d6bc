export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sequencer.sv $(PROJECT_ROOT)/flow/clock_gate.v
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# timing corners
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# synthesis
# Synthesis maps with the slow library, the corner that limits setup. The override is needed
# because the platform sets LIB_FILES to its typical view after this file is read.
override export LIB_FILES = $(SLOW_LIB_FILES)
export ABC_CLOCK_PERIOD_IN_PS = 4000

# The half adders made the counters the slowest paths at the slow corner, so they are left to ABC.
export ADDER_MAP_FILE :=

# floorplan and placement
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# The registered outputs drive the 20 fF of the row themselves, since port buffers on arm, window
# and acc would switch with every shot.
export DONT_BUFFER_PORTS = 1

# clock tree
export PRE_CTS_TCL = $(PROJECT_ROOT)/flow/cts.tcl
