# Sequencer through the stock OpenROAD flow, run from the project root by flow/run.py

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = flow/sequencer.sdc
export ABC_CLOCK_PERIOD_IN_PS = 20000

# Timing corners
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib

# Floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.5

# The RTL's named kit cells are fixed, and its outputs leave unbuffered.
export PRE_FLOORPLAN_TCL = flow/floorplan.tcl
export SEQUENCER_KIT_CELLS = flow/kit_cells.tcl
export BUFFER_PORTS_ARGS = -inputs -buffer_cell sky130_fd_sc_hd__buf_2

# A tie cell beside some cells breaks npc.2, so it is padded at every legalisation.
export PRE_DETAIL_PLACE_TCL = flow/padding.tcl
export PRE_CTS_TCL = flow/pre_cts.tcl
export SEQUENCER_PADDING = flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = flow/padding.tcl

# The tree is built on the gated clock alone, so clk reaches both clock gates directly,
# as in the transistor netlist, and pclk gets no balancing delay ahead of its gate.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets own_clock

# Timing repair
# Port delays count from the built tree, so repair waits until the SDC is read again after CTS.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = flow/post_cts.tcl
export SEQUENCER_SDC = flow/sequencer.sdc
export SEQUENCER_RTL = $(VERILOG_FILES)
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
