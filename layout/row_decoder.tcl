# Row decoder: the predecoder with 16 decoder rows stacked on it, right edge at x = 0

set words 16
set row_base 29.74
set row_pitch 3.05

source [file join [file dirname [info script]] slice.tcl]

# Tiles are read from their GDS, because the kit's search path holds unrelated
# cells of the same names that a load by name could open instead.
drc off
cellname create row_decoder
foreach tile {predecoder decoder_row} {gds read $tile.gds}
units internal

# label box of a tile, in um of the tile
proc pin_box {cell name} {
    load $cell
    units microns
    box values 0 0 0 0
    findlabel $name
    set found [box values]
    load row_decoder
    units internal
    if {$found eq {0 0 0 0}} {error "$cell has no label $name"}
    return $found
}
proc centre {cell name} {
    lassign [pin_box $cell $name] x1 - x2 -
    expr {($x1 + $x2) / 2}
}
proc middle {cell name} {
    lassign [pin_box $cell $name] - y1 - y2
    expr {($y1 + $y2) / 2}
}

# The row's wordline stub ends at its right edge, and the rows' long lines
# must land on the predecoder's.
lassign [pin_box decoder_row wl] - wl_y1 width wl_y2
set ph_stub [middle decoder_row ph_n]
set pl_stub [middle decoder_row pl_n]
foreach name {vss vddp vdd vwl cut clamp} {
    if {abs([centre predecoder $name] - [centre decoder_row $name]) > 0.001} {
        error "line $name of the predecoder misses the rows' line"
    }
}
foreach name {ph0_n ph1_n ph2_n ph3_n pl0_n pl1_n pl2_n pl3_n} {
    set line($name) [expr {[centre predecoder $name] - $width}]
}

# stack
load row_decoder
box values 0 0 0 0
getcell predecoder child 0 0 parent [u [expr {-$width}]] 0
for {set row 0} {$row < $words} {incr row} {
    box values 0 0 0 0
    getcell decoder_row child 0 0 parent [u [expr {-$width}]] [u [expr {$row_base + $row * $row_pitch}]]
}

# each row onto its high and low predecode lines
for {set row 0} {$row < $words} {incr row} {
    set y [expr {$row_base + $row * $row_pitch}]
    via1 $line(ph[expr {$row / 4}]_n) [expr {$y + $ph_stub}]
    via1 $line(pl[expr {$row % 4}]_n) [expr {$y + $pl_stub}]
}

# ports, each on a short piece of the tile's own metal
proc port_at {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
proc tile_port {name layer cell} {
    lassign [pin_box $cell $name] x1 y1 x2 y2
    set x1 [expr {$x1 - $::width}]
    set x2 [expr {$x2 - $::width}]
    port_at $name $layer $x1 $y1 [expr {min($x2, $x1 + 0.3)}] [expr {min($y2, $y1 + 0.3)}]
}
foreach name {al0 al1 al2 al3 wl_en} { tile_port $name metal2 predecoder }
tile_port cut metal4 predecoder
tile_port clamp metal4 predecoder
for {set row 0} {$row < $words} {incr row} {
    set y [expr {$row_base + $row * $row_pitch}]
    port_at wl$row metal3 -0.3 [expr {$y + $wl_y1}] 0 [expr {$y + $wl_y2}]
}
foreach name {vddp vdd vss} { tile_port $name metal2 predecoder }

set height [expr {$row_base + $words * $row_pitch}]
box values [u [expr {-$width}]] 0 0 [u $height]
property FIXED_BBOX [box values]
puts "row_decoder: [format %.2f $width] x [format %.2f $height] um"
save row_decoder
gds write row_decoder
quit -noprompt
