# Power-down sequencer: RTL to a transistor-level SPICE netlist, and its logic benches

PYTHON ?= python3
SEQUENCER_DIR := build/sequencer

.PHONY: sequencer sequencer_bench

sequencer: $(SEQUENCER_DIR)/sequencer.spice

$(SEQUENCER_DIR)/sequencer.json: rtl/sequencer.sv rtl/synth.tcl
	@mkdir -p $(SEQUENCER_DIR)
	TMPDIR=/tmp yosys -q -l $(SEQUENCER_DIR)/yosys.log -c rtl/synth.tcl

$(SEQUENCER_DIR)/sequencer.spice: $(SEQUENCER_DIR)/sequencer.json rtl/netlist_spice.py
	$(PYTHON) rtl/netlist_spice.py $< $@ --cells $(SEQUENCER_DIR)/sky130_fd_sc_hd_cells.spice \
		--bench-cells sky130_fd_sc_hd__dfxtp_1

# cocotb bench on the RTL at three pairs of dwells and on the netlist, then the reset test
sequencer_bench: $(SEQUENCER_DIR)/sequencer.json
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) verif/sequencer_run.py --strict
