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

source [file join [file dirname [info script]] slice.tcl]
open_cell bitline_hold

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
