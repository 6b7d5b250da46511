# One bitline column, sense amplifier at the bottom and 16 bitcells on top

set words 16
set periphery {sense_amp write_driver precharge bitline_hold}

# vddp straps on metal4, over the two vss lines
set strap_x {0.45 5.55}

source [file join [file dirname [info script]] slice.tcl]

# Blocks are read from their GDS, because the kit's search path holds unrelated
# cells of the same names that a load by name could open instead.
drc off
cellname create column
foreach block [concat $periphery bitcell] {gds read $block.gds}
units internal

# label box of a block, in um of the block
proc pin_box {cell name} {
    load $cell
    units microns
    box values 0 0 0 0
    findlabel $name
    set found [box values]
    load column
    units internal
    if {$found eq {0 0 0 0}} {error "$cell has no label $name"}
    return $found
}

# place a cell at y, return its top
proc stack {cell y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent 0 [u $y]
    return [expr {[lindex [box values] 3] / 200.0}]
}
# stack, bottom to top
load column
set y 0.0
foreach block $periphery {
    set base($block) $y
    set y [stack $block $y]
}
for {set word 0} {$word < $words} {incr word} {
    set base(cell$word) $y
    set y [stack bitcell $y]
}
set height $y

# vddp strap, write driver to sense amplifier
proc middle {cell name base} {
    lassign [pin_box $cell $name] - y1 - y2
    expr {$base + ($y1 + $y2) / 2}
}
set low [middle sense_amp vddp $base(sense_amp)]
set high [middle write_driver vddp $base(write_driver)]
foreach x $strap_x {
    foreach y [list $low $high] {
        rect metal3 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
        rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    }
    rect metal4 [expr {$x - 0.165}] [expr {$low - 0.165}] [expr {$x + 0.165}] [expr {$high + 0.165}]
}

# ports, each on a short piece of the block's own metal
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 [expr {min($x2, $x1 + 0.3)}] [expr {min($y2, $y1 + 0.3)}]
    label $name c $layer
    port make
}
proc block_pin {name layer cell base {block_name ""}} {
    if {$block_name eq ""} {set block_name $name}
    lassign [pin_box $cell $block_name] x1 y1 x2 y2
    pin $name $layer $x1 [expr {$base + $y1}] $x2 [expr {$base + $y2}]
}
for {set word 0} {$word < $words} {incr word} {
    block_pin wl$word metal3 bitcell $base(cell$word) wl
}
block_pin pre_n metal3 precharge $base(precharge)
block_pin hold_n metal3 bitline_hold $base(bitline_hold)
block_pin we_en metal3 write_driver $base(write_driver)
# d enters at the bottom, on the line the sense amplifier carries unlabelled
pin d metal4 2.85 0 3.15 0.3
block_pin sae metal3 sense_amp $base(sense_amp)
block_pin q metal3 sense_amp $base(sense_amp)
block_pin vdd metal2 sense_amp $base(sense_amp)
block_pin vddp metal3 write_driver $base(write_driver)
block_pin vss metal2 sense_amp $base(sense_amp)

box values 0 0 [u 6.0] [u $height]
puts "column: 6.0 x [format %.3f $height] um"
save column
gds write column
quit -noprompt
