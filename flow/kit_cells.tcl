# Kit cells that the RTL instantiates by name, and their dont_touch

proc kit_cells {} {
  set source [open $::env(SEQUENCER_RTL)]
  set text [read $source]
  close $source
  regsub -all {//[^\n]*} $text {} text
  regsub -all {/\*.*?\*/} $text {} text

  set cells {}
  foreach {match master name} [regexp -all -inline {\m(sky130_fd_sc_hd__\w+)\s+(\w+)\s*\(} $text] {
    lappend cells $name $master
  }
  if { ![llength $cells] } {
    error "no kit cells instantiated by name in $::env(SEQUENCER_RTL)"
  }
  return $cells
}

proc keep_kit_cells { keep } {
  foreach {name master} [kit_cells] {
    set inst [[ord::get_db_block] findInst $name]
    if { $inst == "NULL" } {
      error "instance $name ($master) of the RTL is not in the netlist"
    }
    if { [[$inst getMaster] getName] != $master } {
      error "instance $name is a [[$inst getMaster] getName], not a $master"
    }
    if { $keep } {
      set_dont_touch [get_cells $name]
    } else {
      unset_dont_touch [get_cells $name]
    }
  }
}
