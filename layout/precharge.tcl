# Bitline precharge and equalize, one column slice
set pre_w 1.0; set pre_l 0.15
set eq_w 0.5;  set eq_l 0.15

# generator geometry
set cont_offset 0.145
set diff_ext 0.29
set poly_ext 0.13
set pad_offset 0.32
set margin 0.35
set tap 0.41
set space 0.3

source [file join [file dirname [info script]] slice.tcl]
open_cell precharge

# devices
device precharge_pre sky130_fd_pr__pfet_01v8 w $pre_w l $pre_l botc 0
device precharge_eq sky130_fd_pr__pfet_01v8 w $eq_w l $eq_l topc 0
load precharge

# rows: precharge pair with the well tap between, equalizer above
set pre_x [expr {$tap / 2 + $space + $pre_l / 2 + $diff_ext}]
set pre_dx [expr {$pre_l / 2 + $cont_offset}]
set eq_dx [expr {$eq_l / 2 + $cont_offset}]
set row_y [expr {$margin + $poly_ext + $pre_w / 2}]
set gate_y [expr {$row_y + $pre_w / 2 + $pad_offset}]
set eq_y [expr {$gate_y + $pad_offset + $eq_w / 2}]
set height [expr {ceil(($eq_y + $eq_w / 2 + $poly_ext + $margin) * 20) / 20}]

place precharge_pre [expr {3.0 - $pre_x}] $row_y
place precharge_pre [expr {3.0 + $pre_x}] $row_y
place precharge_eq 3.0 $eq_y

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
rect metal1 [expr {3.0 - $pre_x + $pre_dx - 0.115}] [expr {$row_y - 0.13}] \
    [expr {3.0 + $pre_x - $pre_dx + 0.115}] [expr {$row_y + 0.13}]
via1 3.0 $row_y

# bitline straps
foreach side {-1 1} {
    set bitline [expr {3.0 + $side * 1.75}]
    foreach drain [list [expr {3.0 + $side * ($pre_x + $pre_dx)}] [expr {3.0 + $side * $eq_dx}]] \
        y [list $row_y $eq_y] {
        rect metal1 [expr {min($bitline - 0.16, $drain - 0.115)}] [expr {$y - 0.13}] \
            [expr {max($bitline + 0.16, $drain + 0.115)}] [expr {$y + 0.13}]
        via1 $bitline $y
    }
}

# pre_n gate strap up to metal3
rect metal1 [expr {3.0 - $pre_x}] [expr {$gate_y - 0.115}] [expr {3.0 + $pre_x}] [expr {$gate_y + 0.115}]
foreach x {2.45 3.55} {
    via1 $x $gate_y
    via2 $x $gate_y
}
rect metal3 0 [expr {$gate_y - 0.165}] 6.0 [expr {$gate_y + 0.165}]

# ports
pin bl metal2 1.1 0 1.4 $height
pin blb metal2 4.6 0 4.9 $height
pin vdd metal2 2.85 0 3.15 $height
pin pre_n metal3 0 [expr {$gate_y - 0.165}] 6.0 [expr {$gate_y + 0.165}]

box values 0 0 [u 6.0] [u $height]
writeall force
gds write precharge
puts "precharge height $height"
quit -noprompt
