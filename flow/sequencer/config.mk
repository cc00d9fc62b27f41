export DESIGN_NAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = rtl/sequencer.sv
export SDC_FILE = flow/sequencer/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
# Large enough for one VDD and one VSS strap of the platform grid on met4 and met5.
export DIE_AREA = 0 0 45 45
export CORE_AREA = 5 5 40 40

# CORNERS
# The kit's Liberty comes nearest the specification's supply range at 1.60 V and 1.95 V, and has
# no view above 100 C. At both supplies the -40 C view is the worse one for its check (slower at
# 1.60 V, faster at 1.95 V).
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# INPUT GATE
# The gate from in to gated_n is the first stage of the level shifter's delay, so no port buffers
# and no repair may touch it.
export DONT_BUFFER_PORTS = 1
export PRE_FLOORPLAN_TCL = flow/sequencer/floorplan.tcl

# CLOCK TREE
# Two flops need no more than the smallest buffer. Port delays follow the built tree, so timing is
# repaired only after the SDC is read again.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = flow/sequencer/post_cts.tcl

# The flow unsets SDC_FILE before the clock tree stage, so the hook gets the path under its own name.
export SEQUENCER_SDC = $(SDC_FILE)

# TIE CELL PADDING
export SEQUENCER_PADDING = flow/sequencer/padding.tcl
export PRE_DETAIL_PLACE_TCL = $(SEQUENCER_PADDING)
export PRE_CTS_TCL = $(SEQUENCER_PADDING)
export PRE_GLOBAL_ROUTE_TCL = $(SEQUENCER_PADDING)
