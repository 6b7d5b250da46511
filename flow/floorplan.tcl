# Fixed kit cells and the nets they drive out of the block

source $::env(SEQUENCER_KIT_CELLS)

# global_connect skips dont_touch instances, so their supplies are connected first.
add_global_connection -net VDD -inst_pattern .* -pin_pattern {^(VPWR|VPB)$} -power
add_global_connection -net VSS -inst_pattern .* -pin_pattern {^(VGND|VNB)$} -ground
global_connect

keep_kit_cells 1
foreach port [all_outputs] {
  set_dont_touch [get_nets [get_full_name $port]]
}
