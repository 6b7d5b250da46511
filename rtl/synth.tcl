# Power-down sequencer to sky130_fd_sc_hd, run from the project root with yosys -c rtl/synth.tcl

# abc needs a writable TMPDIR
set ::env(TMPDIR) /tmp

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/sequencer

yosys read_liberty -lib $liberty
yosys read_slang rtl/sequencer.sv --top sequencer
yosys hierarchy -check -top sequencer

# The state code is the output code, so FSM recoding is kept off.
yosys synth -top sequencer -flatten -nofsm
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean -purge

# Ties and checks
yosys setundef -zero
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys splitnets -ports
yosys opt_clean -purge
yosys check -assert
yosys tee -o $out/sequencer.stat stat -liberty $liberty

yosys write_verilog -noattr $out/sequencer.v
yosys write_json $out/sequencer.json
