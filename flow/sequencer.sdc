# Power-down sequencer, 50 MHz

create_clock -name clk -period 20 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# pclk leaves through the periphery clock gate as the periphery's clock, so it is
# declared a forwarded clock on its port. No data of ours is timed against it.
create_generated_clock -name pclk -source [get_ports clk] -divide_by 1 [get_ports pclk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__dfxtp_1 -from_pin CLK -pin Q [get_ports sleep]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports rst_n]

# Loads
# The large header's gate is about 1.5 pF and the small header's 20 um gate about 30 fF.
set_load 0.020 [get_ports ready]
set_load 0.050 [get_ports iso]
set_load 0.050 [get_ports clamp]
set_load 0.030 [get_ports hold_n]
set_load 0.030 [get_ports periph_rst]
set_load 0.050 [get_ports pclk]
set_load 0.050 [get_ports hdr_small_n]
set_load 1.500 [get_ports hdr_large_n]

# Port delays
# Before the tree they count from the clk port. Once the tree is built they count from the
# register nearest the mean clock arrival, as the pipeline's own flip-flops see clk.
source /opt/signoff/sdc.tcl
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [all_clocks]
}
set outside [at_mean_arrival clk]

# sleep comes from a pipeline dfxtp_1, whose clock-to-Q is 0.67 ns at the slow corner and
# 0.19 ns at the fast one. The driving cell adds only the part that depends on the load.
set_input_delay {*}$outside -max 0.8 [get_ports {sleep rst_n}]
set_input_delay {*}$outside -min 0.15 [get_ports {sleep rst_n}]

# Outputs go to flip-flops and gates on clk, and 1 ns covers a setup time and the wire.
set outputs [get_ports {ready iso clamp hold_n periph_rst hdr_small_n hdr_large_n}]
set_output_delay {*}$outside -max 1.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# The large header's gate is driven by a buf_1 on purpose, and at the slow corner it takes
# longer than a cycle. It is given two, since the first access comes two edges after the
# edge that turns the large header on.
set_multicycle_path -setup 2 -to [get_ports hdr_large_n]
set_multicycle_path -hold 1 -to [get_ports hdr_large_n]

# rst_n is asserted asynchronously and released through the two-flop synchroniser,
# so no path from it is timed.
set_false_path -from [get_ports rst_n]
