# Output bit, one tile under each column: latch on vddp, isolation gate and
# dout driver on vdd

# device sizes (um), as in cells/output_bit.spice
set iso_w 5.0;  set iso_l 0.5; set iso_nf 2
set pu_w 5.0;   set pu_l 0.15
set nd_w 1.2;   set ni_w 0.42; set rst_w 0.42
set pass_n_w 0.84; set pass_p_w 0.84
set keep_w 0.42
set inv_n_w 1.2; set inv_p_w 2.4
set l 0.15

# generator geometry
set cont 0.145      ;# contact row centre from a gate edge
set reach 0.29      ;# diffusion past a gate
set pad_n 0.275     ;# gate contact centre past an NMOS diffusion
set pad_p 0.32      ;# and past a PMOS one
set end_pad 0.28    ;# gate contacted at its end, NMOS
set end_pad_p 0.32  ;# and PMOS
set space 0.27
set well 0.18
set gen_well 0.31   ;# generator's n-well past the diffusion, along the gate
set well_gap 0.34
set margin 0.35

# x plan: through-lines, dout, and the latch slots (gate centres)
set width 6.0
set vdd_x 3.0
set dout_x 3.7
set slot {1.16 2.16 3.88}
set inv_x 5.1       ;# shared drain column of the two inverter fingers, under x_n's metal2
set pass_q [expr {[lindex $slot 0] - $l / 2 - $cont}]
set pass_x [expr {[lindex $slot 0] + $l / 2 + $cont}]

source [file join [file dirname [info script]] slice.tcl]
open_cell output_bit

# devices
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set bare {topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 full_metal 0}
device output_bit_iso $pfet w $iso_w l $iso_l nf $iso_nf {*}$bare
device output_bit_pu $pfet w $pu_w l $pu_l {*}$bare
device output_bit_nd $nfet w $nd_w l $l {*}$bare
device output_bit_nmin $nfet w $ni_w l $l {*}$bare
device output_bit_pass_n $nfet w $pass_n_w l $l {*}$bare
device output_bit_pass_p $pfet w $pass_p_w l $l {*}$bare
device output_bit_keep_p $pfet w $keep_w l $l {*}$bare
device output_bit_inv_n $nfet w [expr {$inv_n_w / 2}] l $l {*}$bare
device output_bit_inv_p $pfet w [expr {$inv_p_w / 2}] l $l {*}$bare
load output_bit

# small contacts; a gate contacted at its end gets a shorter pad, to clear the next finger
proc pcon {x y {li_dir h}} {
    if {$li_dir eq "h"} {
        square poly $x $y 0.33
        rect locali [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    } else {
        rect poly [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
        rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    }
    square pc $x $y 0.17
}
proc mcon {x y} {
    square viali $x $y 0.17
    square metal1 $x $y 0.29
}
proc vli {x y1 y2} { rect locali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2 }
proc hli {y x1 x2} { rect locali $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}] }
proc vm1 {x y1 y2} { rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2 }
proc hm1 {y x1 x2} { rect metal1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}] }
proc vm2 {x y1 y2} { rect metal2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2 }
proc line3 {y} { rect metal3 0 [expr {$y - 0.165}] $::width [expr {$y + 0.165}] }
# stack from li up to a metal3 line
proc up3 {x y} {
    mcon $x $y
    via1 $x $y
    via2 $x $y
}

# y plan, bottom to top: well tap, pull-up strip, dout pull-downs, substrate
# tap, latch NMOS, gate contacts, latch PMOS
set tap_y [expr {$margin + 0.18}]
set strip_y [expr {$tap_y + 0.18 + $space + 0.02}]
set iso_pitch [expr {$iso_l + 2 * $cont}]
set row0 [expr {$strip_y + $cont}]
set row1 [expr {$row0 + $iso_pitch}]
set row2 [expr {$row1 + $iso_pitch}]
set row3 [expr {$row2 + $pu_l + 2 * $cont}]
set gate1 [expr {($row0 + $row1) / 2}]
set gate2 [expr {($row1 + $row2) / 2}]
set gate3 [expr {($row2 + $row3) / 2}]
set strip_top [expr {$row3 + $cont}]
set low_well_top [expr {$strip_top + $well}]

set pd_y [expr {$low_well_top + $well_gap}]
set pd_drain [expr {$pd_y + $cont}]
set pd_gate [expr {$pd_y + $reach + $l / 2}]
set pd_source [expr {$pd_gate + $l / 2 + $cont}]
set sub_y [expr {$pd_y + 2 * $reach + $l + $space + 0.18}]

set latch_n_top [expr {$sub_y + 0.18 + $space + $pass_n_w}]
set e1 [expr {$latch_n_top + $pad_n}]
set e2 [expr {$e1 + 0.45}]
set e3 [expr {$e2 + 0.65}]
set latch_p_y [expr {$e3 + $pad_p}]
set high_well_top [expr {$latch_p_y + $inv_p_w / 2 + $gen_well}]
set nwell_tap_y [expr {$latch_p_y + 0.9}]
# metal3 lines from here up: vddp, then q's turn toward the column's pad
set vddp_y [expr {$e3 + 0.65}]
set q_y [expr {$vddp_y + 0.65}]
# the q via must stay clear of the column's bitlines above the top edge
set height [expr {ceil(max($latch_p_y + $inv_p_w / 2 + $margin, $q_y + 0.3) * 20) / 20}]

# pull-up strip: the isolation fingers and the dout pull-up share the h row
set strip_left 0.35
set strip_x [expr {$strip_left + $iso_w / 2}]
set strip_right [expr {$strip_left + $iso_w}]
set end_x [expr {$strip_right + $end_pad_p}]
place output_bit_iso $strip_x $row1 90
place output_bit_pu $strip_x $gate3 90

# dout pull-downs and the reset device, gates along x
set rst_left 1.17
set ni_left 2.575
set nd_left [expr {$strip_right - $nd_w}]
place output_bit_nmin [expr {$rst_left + $rst_w / 2}] $pd_gate 90
place output_bit_nmin [expr {$ni_left + $ni_w / 2}] $pd_gate 90
place output_bit_nd [expr {$nd_left + $nd_w / 2}] $pd_gate 90

# latch: pass gate, clocked keeper, keeper's x_n half, inverter as two fingers
set fin [expr {$l / 2 + $cont}]
lassign $slot s1 s2 s3
place output_bit_pass_n $s1 [expr {$latch_n_top - $pass_n_w / 2}]
place output_bit_nmin $s2 [expr {$latch_n_top - $keep_w / 2}]
place output_bit_nmin $s3 [expr {$latch_n_top - $keep_w / 2}]
place output_bit_inv_n [expr {$inv_x - $fin}] [expr {$latch_n_top - $inv_n_w / 4}]
place output_bit_inv_n [expr {$inv_x + $fin}] [expr {$latch_n_top - $inv_n_w / 4}]
place output_bit_pass_p $s1 [expr {$latch_p_y + $pass_p_w / 2}]
place output_bit_keep_p $s2 [expr {$latch_p_y + $keep_w / 2}]
place output_bit_keep_p $s3 [expr {$latch_p_y + $keep_w / 2}]
place output_bit_inv_p [expr {$inv_x - $fin}] [expr {$latch_p_y + $inv_p_w / 4}]
place output_bit_inv_p [expr {$inv_x + $fin}] [expr {$latch_p_y + $inv_p_w / 4}]

# wells and taps
rect nwell 0 0 $width $low_well_top
rect nwell 0 [expr {$latch_p_y - $gen_well}] $width $high_well_top
rect nsubdiff 0.3 [expr {$tap_y - 0.18}] 4.3 [expr {$tap_y + 0.18}]
rect nsubdiffcont 0.42 [expr {$tap_y - 0.085}] 4.18 [expr {$tap_y + 0.085}]
hli $tap_y 0.34 4.26
rect viali 0.42 [expr {$tap_y - 0.085}] 4.18 [expr {$tap_y + 0.085}]
hm1 $tap_y 0.3 4.3
via1 $vdd_x $tap_y
rect psubdiff 0.3 [expr {$sub_y - 0.18}] 5.7 [expr {$sub_y + 0.18}]
rect psubdiffcont 0.42 [expr {$sub_y - 0.085}] 5.58 [expr {$sub_y + 0.085}]
hli $sub_y 0.34 5.66
rect viali 0.42 [expr {$sub_y - 0.085}] 5.58 [expr {$sub_y + 0.085}]
rect metal1 0.2 [expr {$sub_y - 0.145}] 5.8 [expr {$sub_y + 0.145}]
via1 0.35 $sub_y 0.13
via1 5.65 $sub_y 0.13
square nsubdiff $vdd_x $nwell_tap_y 0.41
square nsubdiffcont $vdd_x $nwell_tap_y 0.17
vli $vdd_x [expr {$nwell_tap_y - 0.165}] [expr {$nwell_tap_y + 0.165}]
mcon $vdd_x $nwell_tap_y
via1 $vdd_x $nwell_tap_y

# through-lines and d
foreach x {0.35 3.0 5.65} {
    rect metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $height
}
rect metal4 2.835 0 3.165 $height

# strip rows on metal1: h joined at the left end, vdd and dout up to metal2
set row_x1 [expr {$strip_left + 0.06}]
set row_x2 [expr {$strip_right - 0.06}]
foreach y [list $row0 $row2 $row3] {
    rect viali $row_x1 [expr {$y - 0.085}] $row_x2 [expr {$y + 0.085}]
    hm1 $y [expr {$row_x1 - 0.06}] [expr {$row_x2 + 0.06}]
}
rect viali 0.81 [expr {$row1 - 0.085}] $row_x2 [expr {$row1 + 0.085}]
hm1 $row1 0.75 [expr {$row_x2 + 0.06}]
vm1 0.475 [expr {$row0 - 0.115}] [expr {$row2 + 0.115}]
via1 $vdd_x $row1
via1 $dout_x $row3
rect metal2 [expr {$dout_x - 0.15}] 0 [expr {$dout_x + 0.15}] [expr {$row3 + 0.16}]

# strip gates: both isolation fingers on one bar, contacted at the right end
rect poly [expr {$strip_right + 0.09}] [expr {$gate1 - $iso_l / 2 + 0.11}] \
    [expr {$end_x + 0.165}] [expr {$gate2 + $iso_l / 2 - 0.11}]
pcon $end_x $row1 v
pcon $end_x $gate3 v
rect poly [expr {$strip_right + 0.09}] [expr {$gate3 - $l / 2}] $end_x [expr {$gate3 + $l / 2}]

# iso down the right end to its line, and across to the pull-down's gate
vli $end_x $tap_y $row1
mcon $end_x $tap_y
hm1 $tap_y 4.75 $end_x
via1 4.75 $tap_y
via2 4.75 $tap_y
line3 $tap_y
set ni_end [expr {$ni_left - $end_pad}]
pcon $ni_end $pd_gate v
rect poly $ni_end [expr {$pd_gate - $l / 2}] $ni_left [expr {$pd_gate + $l / 2}]
mcon $ni_end $pd_gate
via1 $ni_end $pd_gate
vm2 $ni_end $tap_y $pd_gate
via2 $ni_end $tap_y

# x_n from the strip up to the dout pull-down and on to the latch on metal2
pcon $end_x $pd_gate v
rect poly $strip_right [expr {$pd_gate - $l / 2}] $end_x [expr {$pd_gate + $l / 2}]
vli $end_x $gate3 $pd_gate
mcon $end_x $pd_gate
hm1 $pd_gate $inv_x $end_x
via1 $inv_x $pd_gate
set inv_n_mid [expr {$latch_n_top - $inv_n_w / 4}]
set inv_p_via [expr {$latch_p_y + 0.85}]
vm2 $inv_x $pd_gate $inv_p_via

# dout pull-downs: drains down to the strip's dout row, sources up to the tap
foreach x [list [expr {$ni_left + $ni_w / 2}] [expr {$nd_left + 0.3}] [expr {$nd_left + $nd_w - 0.3}]] {
    vli $x $row3 $pd_drain
}
foreach x [list [expr {$rst_left + $rst_w / 2}] [expr {$ni_left + $ni_w / 2}] [expr {$nd_left + $nd_w / 2}]] {
    vli $x $pd_source $sub_y
}

# periph_rst: gate at the left end, drain to x on metal2
set rst_end [expr {$rst_left - $end_pad}]
pcon $rst_end $pd_gate v
rect poly $rst_end [expr {$pd_gate - $l / 2}] $rst_left [expr {$pd_gate + $l / 2}]
up3 $rst_end $pd_gate
line3 $pd_gate
mcon $pass_x $pd_drain
via1 $pass_x $pd_drain

# latch NMOS row: x and g bridges, sources down to the tap
set n_mid [expr {$latch_n_top - $keep_w / 2}]
hli $n_mid $pass_x [expr {$s2 - $fin}]
hli $n_mid [expr {$s2 + $fin}] [expr {$s3 - $fin}]
foreach x [list [expr {$s3 + $fin}] [expr {$inv_x - 2 * $fin}] [expr {$inv_x + 2 * $fin}]] {
    vli $x $sub_y [expr {$latch_n_top - 0.1}]
}
mcon $inv_x $inv_n_mid
via1 $inv_x $inv_n_mid

# latch PMOS row: x, f and vddp bridges, x_n up to metal2
set p_mid [expr {$latch_p_y + $keep_w / 2}]
hli $p_mid $pass_x [expr {$s2 - $fin}]
foreach x [list [expr {$s2 + $fin}] [expr {$s3 - $fin}]] { mcon $x $p_mid }
hm1 $p_mid [expr {$s2 + $fin}] [expr {$s3 - $fin}]
foreach x [list [expr {$s3 + $fin}] [expr {$inv_x - 2 * $fin}] [expr {$inv_x + 2 * $fin}]] { mcon $x $p_mid }
hm1 $p_mid [expr {$s3 + $fin}] [expr {$inv_x + 2 * $fin}]
set vddp_x 4.38
via1 $vddp_x $p_mid
vm2 $vddp_x $p_mid $vddp_y
via2 $vddp_x $vddp_y
line3 $vddp_y
mcon $inv_x $inv_p_via
via1 $inv_x $inv_p_via

# q in from the column's pad, q and x through the gate band on metal1
mcon $pass_q [expr {$latch_n_top - 0.3}]
mcon $pass_q [expr {$latch_p_y + 0.6}]
vm1 $pass_q [expr {$latch_n_top - 0.3}] [expr {$q_y + 0.145}]
rect metal1 [expr {$pass_q - 0.145}] [expr {$latch_p_y + 0.455}] [expr {$pass_q + 0.145}] $q_y
via1 $pass_q $q_y
via2 $pass_q $q_y
rect metal3 [expr {$pass_q - 0.165}] [expr {$q_y - 0.165}] 3.15 [expr {$q_y + 0.165}]
rect metal3 2.85 [expr {$q_y - 0.165}] 3.15 $height
set x_low [expr {$latch_n_top - $pass_n_w + 0.14}]
mcon $pass_x [expr {$x_low + 0.2}]
mcon $pass_x [expr {$latch_p_y + 0.5}]
vm1 $pass_x [expr {$x_low - 0.13}] [expr {$latch_p_y + 0.6}]
via1 $pass_x $x_low
vm2 $pass_x $pd_drain $x_low

# gate band. ld_n runs in poly from the PMOS pass gate to the NMOS keeper; ld
# runs in li around it, from the NMOS pass gate to the PMOS keeper.
set top_of_n [expr {$latch_n_top + 0.13}]
set bottom_of_p [expr {$latch_p_y - 0.13}]
pcon $s1 $e1
rect poly [expr {$s1 - $l / 2}] $top_of_n [expr {$s1 + $l / 2}] $e1
rect poly [expr {$s1 - $l / 2}] [expr {$e2 - $l / 2}] [expr {$s1 + $l / 2}] $bottom_of_p
rect poly [expr {$s1 - $l / 2}] [expr {$e2 - $l / 2}] [expr {$s2 + $l / 2}] [expr {$e2 + $l / 2}]
rect poly [expr {$s2 - $l / 2}] $top_of_n [expr {$s2 + $l / 2}] $e2
set ld_n_x 1.8
pcon $ld_n_x $e2
rect poly $ld_n_x [expr {$e2 - 0.165}] [expr {$s2 + $l / 2}] [expr {$e2 + $l / 2}]
up3 $ld_n_x $e2
line3 $e2
pcon $s2 $e3
rect poly [expr {$s2 - $l / 2}] $e3 [expr {$s2 + $l / 2}] $bottom_of_p
set ld_turn 0.7
hli $e1 [expr {$ld_turn - 0.085}] $s1
vli $ld_turn $e1 $e3
hli $e3 [expr {$ld_turn - 0.085}] $s2
up3 $s2 $e3
line3 $e3

# x_n to the keeper gates, x to the inverter gates
rect poly [expr {$s3 - $l / 2}] $top_of_n [expr {$s3 + $l / 2}] $bottom_of_p
pcon $s3 $e3
mcon $s3 $e3
hm1 $e3 $s3 $inv_x
via1 $inv_x $e3
foreach x [list [expr {$inv_x - $fin}] [expr {$inv_x + $fin}]] {
    rect poly [expr {$x - $l / 2}] $top_of_n [expr {$x + $l / 2}] $bottom_of_p
}
rect poly [expr {$inv_x - $fin - $l / 2}] [expr {$e1 - $l / 2}] [expr {$inv_x + $fin + $l / 2}] [expr {$e1 + $l / 2}]
pcon $inv_x $e1
mcon $inv_x $e1
hm1 $e1 $pass_x $inv_x

# ports
proc port_pin {name layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $name c $layer
    port make
}
port_pin q metal3 2.85 [expr {$height - 0.3}] 3.15 $height
port_pin ld metal3 0 [expr {$e3 - 0.165}] $width [expr {$e3 + 0.165}]
port_pin ld_n metal3 0 [expr {$e2 - 0.165}] $width [expr {$e2 + 0.165}]
port_pin periph_rst metal3 0 [expr {$pd_gate - 0.165}] $width [expr {$pd_gate + 0.165}]
port_pin iso metal3 0 [expr {$tap_y - 0.165}] $width [expr {$tap_y + 0.165}]
port_pin dout metal2 [expr {$dout_x - 0.15}] 0 [expr {$dout_x + 0.15}] 0.3
port_pin vddp metal3 0 [expr {$vddp_y - 0.165}] $width [expr {$vddp_y + 0.165}]
port_pin vdd metal2 2.85 0 3.15 $height
port_pin vss metal2 0.2 0 0.5 $height
port_pin vss metal2 5.5 0 5.8 $height

box values 0 0 [u $width] [u $height]
puts "output_bit height $height"
writeall force
gds write output_bit
quit -noprompt
