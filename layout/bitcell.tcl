# 6T bitcell on the 6.0 um column pitch

# device sizes (w l, um)
set pd {0.45 0.28}
set pg {0.42 0.42}
set pu {0.45 0.72}

lassign $pd pd_w pd_l
lassign $pg pg_w pg_l
lassign $pu pu_w pu_l

# load would otherwise pick up the last run's bitcell.mag and paint over it
drc off
foreach old [glob -nocomplain bitcell.mag bitcell_*.mag] {file delete $old}
cellname create bitcell
load bitcell
box values 0 0 0 0

proc grid {v} {format %.3fum [expr {round($v * 200) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

# same shape on both halves, mirrored about x = 3.0
proc twin {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {6.0 - $x2}] $y1 [expr {6.0 - $x1}] $y2
}

proc spot {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# li to metal2 through-line, metal1 widened along y
proc drop {x y} {
    twin metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    twin mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    twin via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# poly contact, poly widened along y
proc gate_pad {x y} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    spot pc $x $y 0.085
}

# generated device, contacts left to the wiring
proc device {name type w l} {
    set p [sky130::sky130_fd_pr__${type}_01v8_defaults]
    foreach {key value} [list w $w l $l nf 1 guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0] {
        dict set p $key $value
    }
    cellname rename [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8 {*}$p] bitcell_$name
}

# rotated so the gate runs along x, one copy a half
proc place {name x y} {
    box values 0 0 0 0
    getcell bitcell_$name 90 child 0 0 parent [grid $x] [grid $y]
    getcell bitcell_$name 90 child 0 0 parent [grid [expr {6.0 - $x}]] [grid $y]
}

# diffusion reach and contact row offset from a gate centre
proc reach {l} {expr {$l / 2 + 0.29}}
proc row {l} {expr {$l / 2 + 0.145}}

# columns
set pu_edge 2.55
set pu_x [expr {$pu_edge - $pu_w / 2}]
# the generator's own n-well reaches 0.31 past the pull-up's diffusion
set well_x [expr {$pu_x - $pu_w / 2 - 0.31}]
set pd_x [expr {$well_x - 0.34 - $pd_w / 2}]
set pg_x [expr {min(1.25, $well_x - 0.34 - $pg_w / 2)}]
set wl_x 1.9
# qb contact 0.235 clear of the pull-up (licon.9), q stub just right of it
set qb_x [expr {$pu_edge + 0.32}]
set q_x [expr {6.0 - $qb_x}]
set stub_x [expr {6.0 - $pu_edge - 0.15}]

# rows
set pd_row [row $pd_l]
set pu_row [row $pu_l]
set y_inv [expr {0.35 + max([reach $pu_l], [reach $pd_l], $pu_row + 0.13, $pd_row + 0.16)}]
set y_q [expr {$y_inv + max($pd_row, $pu_row) + 0.34}]
set y_pg [expr {max($y_inv + [reach $pd_l] + 0.27 + [reach $pg_l], $y_q + 0.35)}]
set y_tap [expr {$y_q + 0.48}]
set y_vdd [expr {$y_inv - $pu_row}]
set height [expr {max($y_pg + [reach $pg_l], $y_tap + 0.205) + 0.35}]

# devices
device pd nfet $pd_w $pd_l
device pg nfet $pg_w $pg_l
device pu pfet $pu_w $pu_l
place pd $pd_x $y_inv
place pu $pu_x $y_inv
place pg $pg_x $y_pg
rect nwell $well_x 0 [expr {6.0 - $well_x}] $height

# through-lines and wordline
foreach x {0.35 1.25 3.0 4.75 5.65} {
    rect metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $height
}
rect metal3 0 [expr {$y_pg - 0.2}] 6.0 [expr {$y_pg + 0.2}]

# inverter gates
set gate_h [expr {min($pd_l, $pu_l) / 2}]
twin poly [expr {$pd_x + $pd_w / 2 + 0.05}] [expr {$y_inv - $gate_h}] [expr {$pu_x - $pu_w / 2 - 0.05}] [expr {$y_inv + $gate_h}]
twin poly [expr {$pu_edge + 0.05}] [expr {$y_inv - $gate_h}] [expr {$pu_edge + 0.225}] [expr {$y_inv + $gate_h}]

# storage nodes
set q_left [expr {max($pd_x - $pd_w / 2, $pg_x - $pg_w / 2)}]
twin locali $pd_x [expr {$y_inv + min($pd_row, $pu_row) - 0.085}] $pu_x [expr {$y_inv + max($pd_row, $pu_row) + 0.085}]
twin locali $q_left [expr {$y_inv + $pd_row}] [expr {min($pd_x + $pd_w / 2, $pg_x + $pg_w / 2) + 0.02}] [expr {$y_pg - [row $pg_l]}]

# cross-coupling, qb low beside the left gate and q above it
gate_pad $qb_x $y_inv
# fill the notch between the pull-up end cap and the contact (poly.2)
set fill_h [expr {max($pu_l / 2, 0.165)}]
rect poly [expr {$pu_edge + 0.075}] [expr {$y_inv - $fill_h}] $qb_x [expr {$y_inv + $fill_h}]
rect locali [expr {$qb_x - 0.085}] [expr {$y_inv - 0.165}] [expr {$qb_x + 0.085}] [expr {$y_inv + $pu_row + 0.085}]
rect locali [expr {$qb_x - 0.085}] [expr {$y_inv + $pu_row - 0.085}] [expr {6.0 - $pu_x}] [expr {$y_inv + $pu_row + 0.085}]
rect poly [expr {$stub_x - 0.075}] $y_inv [expr {$stub_x + 0.075}] $y_q
gate_pad $q_x $y_q
rect locali $q_left [expr {$y_q - 0.085}] [expr {$q_x + 0.165}] [expr {$y_q + 0.085}]

# ground
twin locali 0.265 [expr {$y_inv - $pd_row - 0.085}] $pd_x [expr {$y_inv - $pd_row + 0.085}]
drop 0.35 [expr {$y_inv - $pd_row}]

# substrate taps
twin psd 0.225 [expr {$y_pg - 0.205}] 0.475 [expr {$y_pg + 0.205}]
twin locali 0.265 [expr {$y_pg - 0.17}] 0.435 [expr {$y_pg + 0.17}]
twin psc 0.265 [expr {$y_pg - 0.085}] 0.435 [expr {$y_pg + 0.085}]
drop 0.35 $y_pg

# supply
rect metal1 [expr {$pu_x - 0.145}] [expr {$y_vdd - 0.13}] [expr {6.0 - $pu_x + 0.145}] [expr {$y_vdd + 0.13}]
twin mcon [expr {$pu_x - 0.085}] [expr {$y_vdd - 0.085}] [expr {$pu_x + 0.085}] [expr {$y_vdd + 0.085}]
spot via1 3.0 $y_vdd 0.13

# well tap
rect nsd 2.875 [expr {$y_tap - 0.205}] 3.125 [expr {$y_tap + 0.205}]
rect locali 2.915 [expr {$y_tap - 0.17}] 3.085 [expr {$y_tap + 0.17}]
rect metal1 2.84 [expr {$y_tap - 0.13}] 3.16 [expr {$y_tap + 0.13}]
spot nsc 3.0 $y_tap 0.085
spot mcon 3.0 $y_tap 0.085
spot via1 3.0 $y_tap 0.13

# bitlines
drop 1.25 [expr {$y_pg + [row $pg_l]}]

# wordline
twin poly [expr {$pg_x + $pg_w / 2 + 0.05}] [expr {$y_pg - $pg_l / 2}] $wl_x [expr {$y_pg + $pg_l / 2}]
foreach x [list $wl_x [expr {6.0 - $wl_x}]] {
    gate_pad $x $y_pg
    rect locali [expr {$x - 0.165}] [expr {$y_pg - 0.085}] [expr {$x + 0.165}] [expr {$y_pg + 0.085}]
    rect metal1 [expr {$x - 0.16}] [expr {$y_pg - 0.13}] [expr {$x + 0.16}] [expr {$y_pg + 0.13}]
    rect metal2 [expr {$x - 0.185}] [expr {$y_pg - 0.14}] [expr {$x + 0.185}] [expr {$y_pg + 0.14}]
    spot mcon $x $y_pg 0.085
    spot via1 $x $y_pg 0.13
    spot via2 $x $y_pg 0.14
}

# pins
set pin_y [expr {$height / 2}]
foreach {name x} {vss 0.35 bl 1.25 vdd 3.0 blb 4.75 vss 5.65} {
    box values [grid [expr {$x - 0.15}]] [grid [expr {$pin_y - 0.15}]] [grid [expr {$x + 0.15}]] [grid [expr {$pin_y + 0.15}]]
    label $name c metal2
    port make
}
box values 0 [grid [expr {$y_pg - 0.2}]] [grid 0.3] [grid [expr {$y_pg + 0.2}]]
label wl c metal3
port make

box values 0 0 [grid 6.0] [grid $height]
property FIXED_BBOX [box values]
puts "bitcell: 6.0 x [format %.3f $height] um"
save bitcell
writeall force bitcell_pd bitcell_pg bitcell_pu
gds write bitcell
quit -noprompt
