# Timing of the routed sequencer at one Liberty corner, run by flow/run.py in OpenSTA

source $::env(SEQUENCER_KIT_CELLS)
set results $::env(SEQUENCER_RESULTS)

read_liberty $::env(SEQUENCER_LIBERTY)
read_verilog $results/6_final.v
link_design sequencer

# The loads of the SDC are only timed right once the parasitics are read after them.
read_spef $results/6_final.spef
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
read_spef $results/6_final.spef

# Named kit cells as the RTL has them
foreach {name master} [kit_cells] {
  set cell [get_cells -quiet $name]
  if { [llength $cell] != 1 } {
    error "instance $name ($master) of the RTL is not in the routed netlist"
  }
  if { [get_property $cell ref_name] != $master } {
    error "instance $name is a [get_property $cell ref_name], not a $master"
  }
}

puts "corner $::env(SEQUENCER_CORNER) from [file tail $::env(SEQUENCER_LIBERTY)]"
check_setup -verbose
report_clock_latency
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
