# Weak bitline hold for power-down, one column slice
set hold_w 0.42; set hold_l 1.0

# generator geometry
set cont_offset 0.145
set diff_ext 0.29
set poly_ext 0.13
set pad_offset 0.32
set pad_reach 0.185
set margin 0.35
set tap 0.41
set space 0.3

proc u {v} {expr {int(round($v * 200.0))}}
proc rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}
proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square via1 $x $y 0.26
}
proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    square metal3 $x $y 0.33
    square via2 $x $y 0.28
}
proc device {name type args} {
    set params [sky130::${type}_defaults]
    dict set params guard 0
    foreach {key value} $args { dict set params $key $value }
    cellname rename [magic::gencell_makecell sky130::$type {*}$params] $name
    load $name
    select top cell
    select area [expr {[string match *pfet* $type] ? "pfet" : "nfet"}]
    lassign [select bbox] x1 y1 x2 y2
    set ::channel($name) [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
}

# places a device by its channel centre, since the generator shifts one-sided cells
proc place {cell x y {orient 0}} {
    getcell $cell $orient child {*}$::channel($cell) parent [u $x] [u $y]
}
proc pin {name layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $name c $layer
}

# Create the cell in memory before loading it, because the kit's search path holds
# unrelated cells of our block names and a plain load would edit (and save over) those.
cellname create bitline_hold
load bitline_hold
units internal
cellname delete (UNNAMED)

# devices
device bitline_hold_pull sky130_fd_pr__pfet_01v8 w $hold_w l $hold_l botc 0
load bitline_hold

# one row: pull-up pair with the well tap between, gate strap above
set hold_x [expr {$tap / 2 + $space + $hold_l / 2 + $diff_ext}]
set hold_dx [expr {$hold_l / 2 + $cont_offset}]
set row_y [expr {$margin + $poly_ext + $hold_w / 2}]
set gate_y [expr {$row_y + $hold_w / 2 + $pad_offset}]
set height [expr {ceil(($gate_y + $pad_reach + $margin) * 20) / 20}]

place bitline_hold_pull [expr {3.0 - $hold_x}] $row_y
place bitline_hold_pull [expr {3.0 + $hold_x}] $row_y

# well and tap
rect nwell 0 0 6.0 $height
square nsubdiff 3.0 $row_y $tap
square nsubdiffcont 3.0 $row_y 0.17
rect locali 2.915 [expr {$row_y - 0.165}] 3.085 [expr {$row_y + 0.165}]
square viali 3.0 $row_y 0.17

# through-lines
foreach x {0.35 1.25 3.0 4.75 5.65} {
    rect metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $height
}

# vdd strap
rect metal1 [expr {3.0 - $hold_x + $hold_dx - 0.115}] [expr {$row_y - 0.13}] \
    [expr {3.0 + $hold_x - $hold_dx + 0.115}] [expr {$row_y + 0.13}]
via1 3.0 $row_y

# bitline straps
foreach side {-1 1} {
    set bitline [expr {3.0 + $side * 1.75}]
    set drain [expr {3.0 + $side * ($hold_x + $hold_dx)}]
    rect metal1 [expr {min($bitline - 0.16, $drain - 0.115)}] [expr {$row_y - 0.13}] \
        [expr {max($bitline + 0.16, $drain + 0.115)}] [expr {$row_y + 0.13}]
    via1 $bitline $row_y
}

# hold_n gate strap up to metal3
rect metal1 [expr {3.0 - $hold_x}] [expr {$gate_y - 0.115}] [expr {3.0 + $hold_x}] [expr {$gate_y + 0.115}]
foreach x {2.45 3.55} {
    via1 $x $gate_y
    via2 $x $gate_y
}
rect metal3 0 [expr {$gate_y - 0.165}] 6.0 [expr {$gate_y + 0.165}]

# ports
pin bl metal2 1.1 0 1.4 $height
pin blb metal2 4.6 0 4.9 $height
pin vdd metal2 2.85 0 3.15 $height
pin hold_n metal3 0 [expr {$gate_y - 0.165}] 6.0 [expr {$gate_y + 0.165}]

box values 0 0 [u 6.0] [u $height]
writeall force
gds write bitline_hold
puts "bitline_hold height $height"
quit -noprompt
