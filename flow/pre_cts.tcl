# The tree builder reconnects the clock gates' inputs, so they are released until it is done.
source $::env(SEQUENCER_KIT_CELLS)
source $::env(SEQUENCER_PADDING)
keep_kit_cells 0
