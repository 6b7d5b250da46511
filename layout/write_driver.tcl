# Write driver, one column slice
set inv_n_w 0.42; set inv_n_l 0.15
set inv_p_w 0.84; set inv_p_l 0.15
set en_w 1.5;     set en_l 0.15
set dat_w 1.5;    set dat_l 0.15
set cross_w 0.42; set cross_l 0.5

# generator geometry
set cont_offset 0.145
set diff_ext 0.29
set poly_ext 0.13
set pad_n 0.275
set pad_p 0.32
set well_ext 0.31   ;# device well past a padless end
set pad_reach 0.185 ;# nitride cut past a gate contact
set margin 0.35
set implant 0.125
set space 0.28
set tap 0.41
set well_gap 0.34

source [file join [file dirname [info script]] slice.tcl]
open_cell write_driver

# devices
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
device write_driver_en $nfet w $en_w l $en_l botc 0
device write_driver_dat $nfet w $dat_w l $dat_l botc 0
device write_driver_inv_n $nfet w $inv_n_w l $inv_n_l botc 0
device write_driver_inv_p $pfet w $inv_p_w l $inv_p_l botc 0 topc 0
device write_driver_cross $pfet w $cross_w l $cross_l botc 0
load write_driver

# pull-down stacks: bitline contact at the bottom, vss at the top, gates facing the centre
set pad_x 2.5
set en_x [expr {$pad_x - $en_w / 2 - $pad_n}]
set dat_x [expr {$pad_x - $dat_w / 2 - $pad_n}]
set en_y [expr {$margin + $implant + $diff_ext + $en_l / 2}]
set dat_y [expr {$en_y + $en_l / 2 + 2 * $diff_ext + $space + $dat_l / 2}]
set en_dy [expr {$en_l / 2 + $cont_offset}]
set dat_dy [expr {$dat_l / 2 + $cont_offset}]
set tap_y [expr {$dat_y + $dat_l / 2 + $diff_ext + $space + $tap / 2}]

# inverter at the centre, above the tap rail
set inv_n_y [expr {$tap_y + $tap / 2 + $space + $inv_n_w / 2}]
set inv_n_top [expr {$inv_n_y + $inv_n_w / 2}]
set d_y [expr {$inv_n_top + $pad_n}]
set well_y [expr {$inv_n_top + $well_gap}]
set inv_p_y [expr {$well_y + $well_ext + $inv_p_w / 2}]
set inv_dx [expr {$inv_n_l / 2 + $cont_offset}]
set inv_p_dx [expr {$inv_p_l / 2 + $cont_offset}]

# cross-coupled pair between two crossing gate straps
set cross_dx [expr {$cross_l / 2 + $cont_offset}]
set cross_x [expr {1.25 + $cross_dx}]
set low_y [expr {$inv_p_y + $inv_p_w / 2 + 0.14 + 0.115}]
set cross_y [expr {$low_y + $pad_p + $cross_w / 2}]
set high_y [expr {$cross_y + $cross_w / 2 + $pad_p}]
set height [expr {ceil(($high_y + $pad_reach + $margin) * 20) / 20}]

foreach side {-1 1} orient {90 90h} {
    place write_driver_en [expr {3.0 + $side * (3.0 - $en_x)}] $en_y $orient
    place write_driver_dat [expr {3.0 + $side * (3.0 - $dat_x)}] $dat_y $orient
}
place write_driver_inv_n 3.0 $inv_n_y
place write_driver_inv_p 3.0 $inv_p_y
place write_driver_cross $cross_x $cross_y
# The second pair device is turned, not mirrored, so that its gate contact sits
# below the row and the two gate straps can cross on metal1 at different heights.
place write_driver_cross [expr {6.0 - $cross_x}] $cross_y 180

# wells and taps
rect nwell 0 $well_y 6.0 $height
rect psubdiff [expr {0.2 + $implant}] [expr {$tap_y - $tap / 2}] [expr {5.8 - $implant}] [expr {$tap_y + $tap / 2}]
rect locali [expr {0.2 + $implant}] [expr {$tap_y - 0.085}] [expr {5.8 - $implant}] [expr {$tap_y + 0.085}]
rect metal1 0.2 [expr {$tap_y - $tap / 2}] 5.8 [expr {$tap_y + $tap / 2}]
for {set x 0.5} {$x < 5.6} {set x [expr {$x + 0.5}]} {
    square psubdiffcont $x $tap_y 0.17
    square viali $x $tap_y 0.17
}
square nsubdiff 3.0 $cross_y $tap
square nsubdiffcont 3.0 $cross_y 0.17
rect locali 2.915 [expr {$cross_y - 0.165}] 3.085 [expr {$cross_y + 0.165}]
square viali 3.0 $cross_y 0.17
via1 3.0 $cross_y

# through-lines
foreach x {0.35 1.25 3.0 4.75 5.65} {
    rect metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $height
}
via1 0.35 $tap_y 0.13
via1 5.65 $tap_y 0.13

# stacks: bitline, mid and vss straps, enable gates
foreach side {-1 1} {
    set bitline [expr {3.0 + $side * 1.75}]
    set en_left [expr {3.0 + $side * (3.0 - $en_x) - $en_w / 2}]
    set dat_left [expr {3.0 + $side * (3.0 - $dat_x) - $dat_w / 2}]
    via1 $bitline [expr {$en_y - $en_dy}]
    rect metal1 [expr {min($en_left, $dat_left)}] [expr {$en_y + $en_dy - 0.115}] \
        [expr {max($en_left + $en_w, $dat_left + $dat_w)}] [expr {$dat_y - $dat_dy + 0.115}]
    rect metal1 $dat_left [expr {$dat_y + $dat_dy - 0.115}] [expr {$dat_left + $dat_w}] $tap_y
    via1 [expr {3.0 + $side * 0.5}] $en_y 0.13
    via2 [expr {3.0 + $side * 0.5}] $en_y
}
rect metal1 [expr {$pad_x - 0.115}] [expr {$en_y - 0.145}] [expr {6.0 - $pad_x + 0.115}] [expr {$en_y + 0.145}]
rect metal3 0 [expr {$en_y - 0.165}] 6.0 [expr {$en_y + 0.165}]

# inverter: vss source, gates joined in poly, d_n drains
rect metal1 [expr {3.0 + $inv_dx - 0.115}] $tap_y [expr {3.0 + $inv_dx + 0.115}] $inv_n_y
rect poly [expr {3.0 - $inv_p_l / 2}] $d_y [expr {3.0 + $inv_p_l / 2}] [expr {$inv_p_y - $inv_p_w / 2}]
rect metal1 [expr {$pad_x - 0.16}] [expr {$inv_n_y - 0.13}] [expr {3.0 - $inv_dx + 0.115}] [expr {$inv_n_y + 0.13}]
rect metal1 [expr {$pad_x - 0.16}] [expr {$inv_n_y - 0.13}] $pad_x [expr {$inv_p_y + 0.13}]
rect metal1 [expr {$pad_x - 0.16}] [expr {$inv_p_y - 0.13}] [expr {3.0 - $inv_p_dx + 0.115}] [expr {$inv_p_y + 0.13}]

# d_n and d jumpers up from the data gates
rect metal2 [expr {$pad_x - 0.13}] $dat_y [expr {$pad_x + 0.13}] $inv_n_y
via1 $pad_x $dat_y 0.13
via1 $pad_x $inv_n_y
rect metal2 [expr {6.0 - $pad_x - 0.13}] $dat_y [expr {6.0 - $pad_x + 0.13}] $d_y
via1 [expr {6.0 - $pad_x}] $dat_y 0.13
via2 [expr {6.0 - $pad_x}] $dat_y
rect metal1 [expr {3.0 - 0.115}] [expr {$d_y - 0.115}] [expr {6.0 - $pad_x}] [expr {$d_y + 0.115}]
via1 [expr {6.0 - $pad_x}] $d_y

# d down to the bottom edge on metal4
rect metal3 3.0 [expr {$dat_y - 0.165}] [expr {6.0 - $pad_x}] [expr {$dat_y + 0.165}]
via3 3.0 $dat_y
rect metal4 2.85 0 3.15 $dat_y

# vddp: pair sources and inverter source
foreach x [list [expr {$cross_x + $cross_dx}] [expr {6.0 - $cross_x - $cross_dx}]] {
    via1 $x $cross_y
    via2 $x $cross_y
}
rect metal1 [expr {3.0 + $inv_p_dx - 0.115}] [expr {$inv_p_y - 0.13}] [expr {6.0 - $pad_x}] [expr {$inv_p_y + 0.13}]
via1 [expr {6.0 - $pad_x}] $inv_p_y
rect metal2 [expr {6.0 - $pad_x - 0.13}] $inv_p_y [expr {6.0 - $pad_x + 0.13}] $cross_y
rect metal2 [expr {6.0 - $pad_x - 0.13}] [expr {$cross_y - 0.14}] [expr {6.0 - $cross_x - $cross_dx}] [expr {$cross_y + 0.14}]
rect metal3 0 [expr {$cross_y - 0.165}] 6.0 [expr {$cross_y + 0.165}]

# crossing gate straps and bitline contacts of the pair
rect metal1 [expr {1.25 - 0.115}] [expr {$low_y - 0.115}] [expr {6.0 - $cross_x + 0.115}] [expr {$low_y + 0.115}]
rect metal1 [expr {1.25 - 0.115}] [expr {$low_y - 0.115}] [expr {1.25 + 0.115}] $cross_y
rect metal1 [expr {$cross_x - 0.115}] [expr {$high_y - 0.115}] [expr {4.75 + 0.115}] [expr {$high_y + 0.115}]
rect metal1 [expr {4.75 - 0.115}] $cross_y [expr {4.75 + 0.115}] [expr {$high_y + 0.115}]
via1 1.25 $cross_y 0.13
via1 4.75 $cross_y 0.13

# ports
pin vss metal2 0.2 0 0.5 $height
pin vss metal2 5.5 0 5.8 $height
pin bl metal2 1.1 0 1.4 $height
pin blb metal2 4.6 0 4.9 $height
pin vdd metal2 2.85 0 3.15 $height
pin we_en metal3 0 [expr {$en_y - 0.165}] 6.0 [expr {$en_y + 0.165}]
pin vddp metal3 0 [expr {$cross_y - 0.165}] 6.0 [expr {$cross_y + 0.165}]
pin d metal4 2.85 0 3.15 $dat_y

box values 0 0 [u 6.0] [u $height]
writeall force
gds write write_driver
puts "write_driver height $height"
quit -noprompt
