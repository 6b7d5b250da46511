# Drawing helpers shared by the column's periphery slices (precharge, bitline
# hold, write driver) and the column itself; all coordinates in um.

proc u {v} {expr {int(round($v * 200.0))}}
proc rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}
proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
proc via1 {x y {wide 0.16}} {
    set narrow [expr {0.29 - $wide}]
    rect metal1 [expr {$x - $wide}] [expr {$y - $narrow}] [expr {$x + $wide}] [expr {$y + $narrow}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square via1 $x $y 0.26
}
proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    square metal3 $x $y 0.33
    square via2 $x $y 0.28
}
proc via3 {x y} {
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
    square metal4 $x $y 0.33
    square via3 $x $y 0.32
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

# Creates the cell in memory before loading it, because the kit's search path
# holds unrelated cells of our block names and a plain load would edit (and save
# over) those.
proc open_cell {name} {
    cellname create $name
    load $name
    units internal
    cellname delete (UNNAMED)
}
