# Port delays move to the built tree before setup and hold repair
source $::env(SEQUENCER_KIT_CELLS)
keep_kit_cells 1

set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
estimate_parasitics -placement
repair_timing_helper

detailed_placement
check_placement -verbose
estimate_parasitics -placement
