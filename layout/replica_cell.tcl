# Replica cell: the bitcell's left half holding 0 on rbl, and its far access device as gate load

# device sizes (w l, um), as the bitcell
set pd {0.45 0.28}
set pg {0.42 0.42}
set pu {0.45 0.72}

lassign $pd pd_w pd_l
lassign $pg pg_w pg_l
lassign $pu pu_w pu_l

drc off
foreach old [glob -nocomplain replica_cell.mag replica_cell_*.mag] {file delete $old}
cellname create replica_cell
load replica_cell
box values 0 0 0 0

proc grid {v} {format %.3fum [expr {round($v * 200) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc spot {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# li to metal2, metal1 widened along y
proc drop {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    spot mcon $x $y 0.085
    spot via1 $x $y 0.13
}

# poly contact, poly widened along y
proc gate_pad {x y} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    spot pc $x $y 0.085
}

proc device {name type w l} {
    set p [sky130::sky130_fd_pr__${type}_01v8_defaults]
    foreach {key value} [list w $w l $l nf 1 guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0] {
        dict set p $key $value
    }
    cellname rename [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8 {*}$p] replica_cell_$name
}

# rotated so the gate runs along x
proc place {name x y} {
    box values 0 0 0 0
    getcell replica_cell_$name 90 child 0 0 parent [grid $x] [grid $y]
}

proc reach {l} {expr {$l / 2 + 0.29}}
proc row {l} {expr {$l / 2 + 0.145}}

# columns and rows, as in the bitcell
set pu_edge 2.55
set pu_x [expr {$pu_edge - $pu_w / 2}]
set well_x [expr {$pu_x - $pu_w / 2 - 0.31}]
set pd_x [expr {$well_x - 0.34 - $pd_w / 2}]
set pg_x [expr {min(1.25, $well_x - 0.34 - $pg_w / 2)}]
set wl_x 1.9
set gate_x [expr {$pu_edge + 0.32}]

set pd_row [row $pd_l]
set pu_row [row $pu_l]
set y_inv [expr {0.35 + max([reach $pu_l], [reach $pd_l], $pu_row + 0.13, $pd_row + 0.16)}]
set y_q [expr {$y_inv + max($pd_row, $pu_row) + 0.34}]
set y_pg [expr {max($y_inv + [reach $pd_l] + 0.27 + [reach $pg_l], $y_q + 0.35)}]
set y_tap [expr {$y_q + 0.48}]
set y_vdd [expr {$y_inv - $pu_row}]
set height [expr {max($y_pg + [reach $pg_l], $y_tap + 0.205) + 0.35}]

# replica lines: the on line right of vdd, the far gate's strap on metal3 at the top
set on_x 3.6
set far_x [expr {6.0 - $pg_x}]
set far_wl_x [expr {6.0 - $wl_x}]
set strap_y [expr {$y_pg + 0.2 + 0.3 + 0.165 + 0.005}]
set tie_y [expr {$y_pg - [row $pg_l] - 0.395}]

# devices
device pd nfet $pd_w $pd_l
device pg nfet $pg_w $pg_l
device pu pfet $pu_w $pu_l
place pd $pd_x $y_inv
place pu $pu_x $y_inv
place pg $pg_x $y_pg
place pg $far_x $y_pg
rect nwell $well_x 0 [expr {6.0 - $well_x}] $height

# through-lines, and the row wordline passing over unconnected
foreach x [list 0.35 1.25 $wl_x 3.0 $on_x 5.65] {
    rect metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $height
}
rect metal3 0 [expr {$y_pg - 0.2}] 6.0 [expr {$y_pg + 0.2}]

# inverter gates
set gate_h [expr {min($pd_l, $pu_l) / 2}]
rect poly [expr {$pd_x + $pd_w / 2 + 0.05}] [expr {$y_inv - $gate_h}] [expr {$pu_x - $pu_w / 2 - 0.05}] [expr {$y_inv + $gate_h}]
rect poly [expr {$pu_edge + 0.05}] [expr {$y_inv - $gate_h}] [expr {$pu_edge + 0.225}] [expr {$y_inv + $gate_h}]
gate_pad $gate_x $y_inv
set fill_h [expr {max($pu_l / 2, 0.165)}]
rect poly [expr {$pu_edge + 0.075}] [expr {$y_inv - $fill_h}] $gate_x [expr {$y_inv + $fill_h}]

# inverter input out to the on line
rect locali [expr {$gate_x - 0.085}] [expr {$y_inv - 0.165}] [expr {$gate_x + 0.085}] [expr {$y_inv + 0.165}]
rect locali [expr {$gate_x - 0.085}] [expr {$y_inv - 0.085}] [expr {$on_x + 0.085}] [expr {$y_inv + 0.085}]
spot mcon $on_x $y_inv 0.085
rect metal1 [expr {$on_x - 0.145}] [expr {$y_inv - 0.16}] [expr {$on_x + 0.145}] [expr {$y_inv + 0.16}]
spot via1 $on_x $y_inv 0.13

# storage node
set q_left [expr {max($pd_x - $pd_w / 2, $pg_x - $pg_w / 2)}]
rect locali $pd_x [expr {$y_inv + min($pd_row, $pu_row) - 0.085}] $pu_x [expr {$y_inv + max($pd_row, $pu_row) + 0.085}]
rect locali $q_left [expr {$y_inv + $pd_row}] [expr {min($pd_x + $pd_w / 2, $pg_x + $pg_w / 2) + 0.02}] [expr {$y_pg - [row $pg_l]}]

# ground
rect locali 0.265 [expr {$y_inv - $pd_row - 0.085}] $pd_x [expr {$y_inv - $pd_row + 0.085}]
drop 0.35 [expr {$y_inv - $pd_row}]

# substrate taps
foreach x {0.35 5.65} {
    rect psd [expr {$x - 0.125}] [expr {$y_pg - 0.205}] [expr {$x + 0.125}] [expr {$y_pg + 0.205}]
    rect locali [expr {$x - 0.085}] [expr {$y_pg - 0.17}] [expr {$x + 0.085}] [expr {$y_pg + 0.17}]
    spot psc $x $y_pg 0.085
    drop $x $y_pg
}

# supply
rect metal1 [expr {$pu_x - 0.145}] [expr {$y_vdd - 0.13}] 3.16 [expr {$y_vdd + 0.13}]
spot mcon $pu_x $y_vdd 0.085
spot via1 3.0 $y_vdd 0.13

# well tap
rect nsd 2.875 [expr {$y_tap - 0.205}] 3.125 [expr {$y_tap + 0.205}]
rect locali 2.915 [expr {$y_tap - 0.17}] 3.085 [expr {$y_tap + 0.17}]
rect metal1 2.84 [expr {$y_tap - 0.13}] 3.16 [expr {$y_tap + 0.13}]
spot nsc 3.0 $y_tap 0.085
spot mcon 3.0 $y_tap 0.085
spot via1 3.0 $y_tap 0.13

# replica bitline
drop 1.25 [expr {$y_pg + [row $pg_l]}]

# far access device: both sides on vdd, joined in li across its gate
rect locali [expr {$far_x - 0.085}] [expr {$tie_y - 0.085}] [expr {$far_x + 0.085}] [expr {$y_pg + [row $pg_l] + 0.085}]
spot mcon $far_x $tie_y 0.085
rect metal1 2.84 [expr {$tie_y - 0.13}] [expr {$far_x + 0.145}] [expr {$tie_y + 0.13}]
spot via1 3.0 $tie_y 0.13

# replica wordline: both access gates up to metal2, never to the row wordline
rect poly [expr {$pg_x + $pg_w / 2 + 0.05}] [expr {$y_pg - $pg_l / 2}] $wl_x [expr {$y_pg + $pg_l / 2}]
rect poly $far_wl_x [expr {$y_pg - $pg_l / 2}] [expr {$far_x - $pg_w / 2 - 0.05}] [expr {$y_pg + $pg_l / 2}]
foreach x [list $wl_x $far_wl_x] {
    gate_pad $x $y_pg
    rect locali [expr {$x - 0.165}] [expr {$y_pg - 0.085}] [expr {$x + 0.165}] [expr {$y_pg + 0.085}]
    rect metal1 [expr {$x - 0.16}] [expr {$y_pg - 0.13}] [expr {$x + 0.16}] [expr {$y_pg + 0.13}]
    rect metal2 [expr {$x - 0.185}] [expr {$y_pg - 0.14}] [expr {$x + 0.185}] [expr {$y_pg + 0.14}]
    spot mcon $x $y_pg 0.085
    spot via1 $x $y_pg 0.13
    rect metal2 [expr {$x - 0.185}] [expr {$strap_y - 0.14}] [expr {$x + 0.185}] [expr {$strap_y + 0.14}]
    spot via2 $x $strap_y 0.14
}
rect metal2 [expr {$far_wl_x - 0.14}] $y_pg [expr {$far_wl_x + 0.14}] $strap_y
rect metal3 [expr {$wl_x - 0.165}] [expr {$strap_y - 0.165}] [expr {$far_wl_x + 0.165}] [expr {$strap_y + 0.165}]

# pins
set pin_y [expr {$height / 2}]
foreach {name x} [list vss 0.35 rbl 1.25 rwl $wl_x vdd 3.0 on $on_x vss 5.65] {
    box values [grid [expr {$x - 0.15}]] [grid [expr {$pin_y - 0.15}]] [grid [expr {$x + 0.15}]] [grid [expr {$pin_y + 0.15}]]
    label $name c metal2
    port make
}

box values 0 0 [grid 6.0] [grid $height]
property FIXED_BBOX [box values]
puts "replica_cell: 6.0 x [format %.3f $height] um"
save replica_cell
writeall force replica_cell_pd replica_cell_pg replica_cell_pu
gds write replica_cell
quit -noprompt
