# Array core: row decoder, replica column and 16 columns by abutment, an output bit under each column

set bits 16
set pitch 6.0
# y of the array band, the output row beneath it
set band_y 9.55
set column_height 78.54

source [file join [file dirname [info script]] slice.tcl]

# Blocks are read from their GDS, because the kit's search path holds unrelated
# cells of the same names that a load by name could open instead.
drc off
cellname create core
foreach block {row_decoder replica column output_bit} {gds read $block.gds}
load core
units internal
cellname delete (UNNAMED)

proc put {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [u $x] [u $y]
}

# centre x of a block's label, in um of the core, for a block placed at x0
proc pin_x {cell name x0} {
    load $cell
    box values 0 0 0 0
    findlabel $name
    lassign [box values] x1 y1 x2 y2
    load core
    if {$x1 == 0 && $x2 == 0 && $y1 == 0 && $y2 == 0} {error "$cell has no label $name"}
    return [expr {$x0 + ($x1 + $x2) / 400.0}]
}

# The row decoder's right edge is its x = 0, so its width sets where the
# replica column and column 0 start.
load row_decoder
select top cell
set replica_x [expr {-[lindex [box values] 0] / 200.0}]
set array_x [expr {$replica_x + $pitch}]
load core

# tiles
put row_decoder $replica_x $band_y
put replica $replica_x $band_y
for {set bit 0} {$bit < $bits} {incr bit} {
    set x [expr {$array_x + $bit * $pitch}]
    put column $x $band_y
    put output_bit $x 0
}
set right [expr {$array_x + $bits * $pitch}]
set top [expr {$band_y + $column_height}]

# The predecoder's wells end 0.1 um short of its right edge and the replica's
# start 0.9 um into its tile, closer than two wells may stand apart, so the
# core fills the gap and joins them (both are on vdd).
foreach {y1 y2} {0.755 1.95 10.65 13.1} {
    rect nwell [expr {$replica_x - 0.15}] [expr {$band_y + $y1}] [expr {$replica_x + 0.95}] [expr {$band_y + $y2}]
}

# wl_en and clamp of the decoder and the replica, joined under them
set decoder_wl_en [pin_x row_decoder wl_en $replica_x]
set replica_wl_en [pin_x replica wl_en $replica_x]
foreach x [list $decoder_wl_en $replica_wl_en] {
    rect metal2 [expr {$x - 0.13}] 7.2 [expr {$x + 0.13}] $band_y
    via2 $x 7.5
}
rect metal3 [expr {$decoder_wl_en - 0.185}] 7.335 [expr {$replica_wl_en + 0.185}] 7.665
set decoder_clamp [pin_x row_decoder clamp $replica_x]
set replica_clamp [pin_x replica clamp $replica_x]
rect metal4 [expr {$decoder_clamp - 0.2}] 6.0 [expr {$decoder_clamp + 0.2}] $band_y
via3 $decoder_clamp 6.3
rect metal2 [expr {$replica_clamp - 0.14}] 6.0 [expr {$replica_clamp + 0.14}] $band_y
via2 $replica_clamp 6.3
rect metal3 [expr {$decoder_clamp - 0.19}] 6.135 [expr {$replica_clamp + 0.185}] 6.465

# rwl down to the band's edge beside rtrip, on metal4 over the replica's
# periphery; the vias sit between its vddp and sae lines, where metal3 is free
set replica_rwl [pin_x replica rwl $replica_x]
set rwl_y [expr {$band_y + 14.45}]
via2 $replica_rwl $rwl_y
via3 $replica_rwl $rwl_y
rect metal3 [expr {$replica_rwl - 0.19}] [expr {$rwl_y - 0.33}] [expr {$replica_rwl + 0.19}] [expr {$rwl_y + 0.33}]
rect metal4 [expr {$replica_rwl - 0.2}] $band_y [expr {$replica_rwl + 0.2}] [expr {$rwl_y + 0.2}]

# vddp: the output row's line to each column's metal4 straps, and the
# predecoder's vddp, which rises on metal4 at x 4.55 from its bottom edge, to
# the band's lower vddp line
foreach offset {0.45 5.55} {
    for {set bit 0} {$bit < $bits} {incr bit} {
        set x [expr {$array_x + $bit * $pitch + $offset}]
        rect metal4 [expr {$x - 0.165}] 8.16 [expr {$x + 0.165}] [expr {$band_y + 6.0}]
        via3 $x 8.325
    }
}
via3 4.55 [expr {$band_y + 5.995}]

# vss and vdd rails over the top, on every metal2 line that carries them
set vss_rail [expr {$top + 0.5}]
set vdd_rail [expr {$top + 1.3}]
set vss_lines [list [pin_x row_decoder vss $replica_x]]
set vdd_lines [list [pin_x row_decoder vdd $replica_x]]
for {set tile -1} {$tile < $bits} {incr tile} {
    set x0 [expr {$array_x + $tile * $pitch}]
    lappend vss_lines [expr {$x0 + 0.35}] [expr {$x0 + 5.65}]
    lappend vdd_lines [expr {$x0 + 3.0}]
}
foreach {lines rail} [list $vss_lines $vss_rail $vdd_lines $vdd_rail] {
    foreach x $lines {
        rect metal2 [expr {$x - 0.15}] $top [expr {$x + 0.15}] [expr {$rail + 0.14}]
        via2 $x $rail
    }
    rect metal3 0 [expr {$rail - 0.2}] $right [expr {$rail + 0.2}]
}
set height [expr {$vdd_rail + 0.35}]

# ports, each labelled on a short piece of its own metal
proc port_at {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
foreach name {al0 al1 al2 al3} {
    set x [pin_x row_decoder $name $replica_x]
    port_at $name metal2 [expr {$x - 0.13}] $band_y [expr {$x + 0.13}] [expr {$band_y + 0.3}]
}
port_at wl_en metal3 [expr {$decoder_wl_en - 0.185}] 7.335 [expr {$decoder_wl_en + 0.115}] 7.665
set x [pin_x row_decoder cut $replica_x]
port_at cut metal4 [expr {$x - 0.2}] $band_y [expr {$x + 0.2}] [expr {$band_y + 0.3}]
port_at clamp metal3 [expr {$decoder_clamp - 0.19}] 6.135 [expr {$decoder_clamp + 0.11}] 6.465
foreach {name y1 y2} {pre_n 26.475 26.805 hold_n 28.995 29.325 we_en 18.565 18.895 sae 16.535 16.935} {
    port_at $name metal3 0 [expr {$band_y + $y1}] 0.3 [expr {$band_y + $y2}]
}
set x [pin_x replica rtrip $replica_x]
port_at rtrip metal2 [expr {$x - 0.14}] $band_y [expr {$x + 0.14}] [expr {$band_y + 0.3}]
port_at rwl metal4 [expr {$replica_rwl - 0.2}] $band_y [expr {$replica_rwl + 0.2}] [expr {$band_y + 0.3}]
for {set bit 0} {$bit < $bits} {incr bit} {
    set x0 [expr {$array_x + $bit * $pitch}]
    port_at d$bit metal4 [expr {$x0 + 2.835}] 0 [expr {$x0 + 3.165}] 0.3
}
foreach {name y1 y2} {ld 7.51 7.84 ld_n 6.86 7.19 periph_rst 4.03 4.36 iso 0.365 0.695} {
    port_at $name metal3 $array_x $y1 [expr {$array_x + 0.3}] $y2
}
for {set bit 0} {$bit < $bits} {incr bit} {
    set x0 [expr {$array_x + $bit * $pitch}]
    port_at dout$bit metal2 [expr {$x0 + 3.55}] 0 [expr {$x0 + 3.85}] 0.3
}
port_at vdd metal3 0 [expr {$vdd_rail - 0.2}] 0.3 [expr {$vdd_rail + 0.2}]
port_at vddp metal3 $array_x 8.16 [expr {$array_x + 0.3}] 8.49
port_at vss metal3 0 [expr {$vss_rail - 0.2}] 0.3 [expr {$vss_rail + 0.2}]

box values 0 0 [u $right] [u $height]
puts "core: [format %.2f $right] x [format %.2f $height] um"
save core
gds write core
quit -noprompt
