# Power-down sequencer: RTL to a transistor-level SPICE netlist, and its logic testbench

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
SEQUENCER_DIR := build/sequencer
SEQUENCER_CELL_MODELS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

.PHONY: sequencer sequencer_test

sequencer: $(SEQUENCER_DIR)/sequencer.spice

$(SEQUENCER_DIR)/sequencer.json: rtl/sequencer.sv rtl/synth.tcl
	@mkdir -p $(SEQUENCER_DIR)
	TMPDIR=/tmp yosys -q -l $(SEQUENCER_DIR)/yosys.log -c rtl/synth.tcl

$(SEQUENCER_DIR)/sequencer.spice: $(SEQUENCER_DIR)/sequencer.json rtl/netlist_spice.py
	$(PYTHON) rtl/netlist_spice.py $< $@ --cells $(SEQUENCER_DIR)/sky130_fd_sc_hd_cells.spice \
		--bench-cells sky130_fd_sc_hd__dfxtp_1

# The testbench runs on the RTL, then on the synthesised netlist with the default dwells.
sequencer_test: $(SEQUENCER_DIR)/sequencer.json
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s tb_sequencer -o $(SEQUENCER_DIR)/tb_rtl.vvp \
		$(SEQUENCER_CELL_MODELS)/primitives.v $(SEQUENCER_CELL_MODELS)/sky130_fd_sc_hd.v \
		rtl/sequencer.sv rtl/tb_sequencer.sv
	cd $(SEQUENCER_DIR) && vvp -n tb_rtl.vvp
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -DGATE_LEVEL -s tb_sequencer -o $(SEQUENCER_DIR)/tb_gate.vvp \
		$(SEQUENCER_CELL_MODELS)/primitives.v $(SEQUENCER_CELL_MODELS)/sky130_fd_sc_hd.v \
		$(SEQUENCER_DIR)/sequencer.v rtl/tb_sequencer.sv
	cd $(SEQUENCER_DIR) && vvp -n tb_gate.vvp
