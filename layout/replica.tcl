# Replica column tile: replica cells over their wordline driver, precharge and trip inverter

# device sizes (w, um; l 0.15 throughout)
set nand_n_w 1.8
set nand_p_w 0.84
set load_p_w 1.26
set load_n_w 0.42
set row_p_w 1.26
set row_n_w 0.42
set inv_n_w 0.84
set inv_p_w 0.84
set drive_n_w 1.0
set drive_p_w 3.0
set cut_w 3.0
set clamp_w 0.42
set pre_w 1.0
set trip_n_w 0.42
set trip_p_w 3.1
set l 0.15

# floorplan (um)
set words 16
set cell_height 3.05
set array_y 29.74
set height [expr {$array_y + $words * $cell_height}]
set p_edge 3.125   ;# right edge of every PMOS diffusion
set n_edge 3.775   ;# left edge of every NMOS diffusion
set middle 3.5        ;# gate pads and crossings between the two
set well_right [expr {$p_edge + 0.31}]
set contact [expr {$l / 2 + 0.145}]   ;# gate centre to contact row

# vertical metal2: supplies over the whole tile, signals where they run
set vss_x {0.35 5.65}
set vdd_x 3.0
set vddp_x 2.55
set rbl_x 1.25
set rwl_x 1.9
set on_x 3.6
set wl_en_x 1.965
set rp_n_x $middle
set clamp_x 4.47
set rtrip_x 4.95

# gate rows, bottom to top
set y_nand 1.3
set y_tap1 3.02
set y_loads {3.86 5.30 6.74}
set y_nor 8.18
set y_inv 9.62
set y_drive 10.92
set y_tap2 12.02
set y_cut 12.45
set y_clamp 13.8
set y_tap3 18.0
set y_trip 25.0
set y_pre 26.64
set y_tap4 27.6

# horizontal metal3 of the column band, passed through edge to edge
set band {
    vddp 5.745 6.245
    sae 16.535 16.935
    we_en 18.565 18.895
    vddp 23.605 23.935
    pre_n 26.475 26.805
    hold_n 28.995 29.325
}

# the two-finger devices must leave room for their gate joins
if {$cut_w / 2 > 1.52 || $trip_p_w / 2 > 1.55 || $drive_p_w / 2 > 1.6} {
    error "a two-finger device no longer fits the tile"
}

source [file join [file dirname [info script]] slice.tcl]

if {![file exists replica_cell.gds]} {error "build replica_cell.gds first"}
drc off
gds read replica_cell.gds
cellname create replica
units internal

# One finger, li contacts only and no gate contact. The generator contacts the
# gates of its own multi-finger devices whatever topc and botc say, so the two
# finger devices below are built from one-finger devices sharing a drain.
proc mos {name type w nf} {
    device $name sky130_fd_pr__${type}_01v8 w [expr {$w / $nf}] l $::l nf 1 \
        topc 0 botc 0 viasrc 0 viadrn 0 viagate 0
}
mos replica_nand_n nfet $nand_n_w 1
mos replica_nand_p pfet $nand_p_w 1
mos replica_load_p pfet $load_p_w 1
mos replica_load_n nfet $load_n_w 1
mos replica_row_p pfet $row_p_w 1
mos replica_row_n nfet $row_n_w 1
mos replica_inv_n nfet $inv_n_w 1
mos replica_inv_p pfet $inv_p_w 1
mos replica_drive_n nfet $drive_n_w 2
mos replica_drive_p pfet $drive_p_w 2
mos replica_cut nfet $cut_w 2
mos replica_clamp nfet $clamp_w 1
mos replica_pre pfet $pre_w 1
mos replica_trip_n nfet $trip_n_w 1
mos replica_trip_p pfet $trip_p_w 2
load replica

# placed with the gate along x, PMOS flush right, NMOS flush left; fingers
# share their contact rows, centred on y
proc fingers {cell x nf y} {
    for {set k 0} {$k < $nf} {incr k} {
        place $cell $x [expr {$y + (2 * $k - $nf + 1) * $::contact}] 90
    }
}
proc pmos {cell w nf y} {fingers $cell [expr {$::p_edge - $w / $nf / 2}] $nf $y}
proc nmos {cell w nf y} {fingers $cell [expr {$::n_edge + $w / $nf / 2}] $nf $y}
proc p_left {w nf} {expr {$::p_edge - $w / $nf}}
proc n_right {w nf} {expr {$::n_edge + $w / $nf}}

proc li {x1 y1 x2 y2} {rect locali $x1 $y1 $x2 $y2}
proc m1 {x1 y1 x2 y2} {rect metal1 $x1 $y1 $x2 $y2}
proc m2 {x1 y1 x2 y2} {rect metal2 $x1 $y1 $x2 $y2}
# li strip along x at y
proc li_x {x1 x2 y} {li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]}
# metal1 wire along x, along y
proc m1_x {x1 x2 y} {m1 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]}
proc m1_y {x y1 y2} {m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2}
proc m2_y {x y1 y2} {m2 [expr {$x - 0.14}] $y1 [expr {$x + 0.14}] $y2}
proc mcon {x y} {
    square mcon $x $y 0.17
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}
# li up to metal2
proc drop {x y} {
    mcon $x $y
    via1 $x $y
}
# metal2 to metal3, long along y to sit inside a 0.28 line
proc via2_y {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    square via2 $x $y 0.28
    square metal3 $x $y 0.33
}
# poly contact on a gate line, li long along y
proc gate_pad {x y} {
    rect poly [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
    square pc $x $y 0.17
    li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}
proc gate_line {x1 x2 y} {rect poly $x1 [expr {$y - $::l / 2}] $x2 [expr {$y + $::l / 2}]}
# poly across the middle, joining a PMOS and an NMOS gate
proc bridge {y} {gate_line [expr {$::p_edge + 0.1}] [expr {$::n_edge - 0.1}] $y}
# pad in the middle, li run down to a contact clear of the rows above
proc middle_pad {y contact_y} {
    gate_pad $::middle $y
    li [expr {$::middle - 0.085}] [expr {$contact_y - 0.085}] [expr {$::middle + 0.085}] $y
    mcon $::middle $contact_y
}
# li strip out to the right-hand vss line
proc to_vss {x y} {
    li_x $x 5.735 $y
    drop [lindex $::vss_x 1] $y
}
proc ntap {x y} {
    rect nsd [expr {$x - 0.125}] [expr {$y - 0.205}] [expr {$x + 0.125}] [expr {$y + 0.205}]
    square nsc $x $y 0.17
    li [expr {$x - 0.085}] [expr {$y - 0.17}] [expr {$x + 0.085}] [expr {$y + 0.17}]
    drop $x $y
}
# substrate tap on a vss li strip
proc ptap {x y} {
    rect psd [expr {$x - 0.15}] [expr {$y - 0.205}] [expr {$x + 0.15}] [expr {$y + 0.205}]
    square psc $x $y 0.17
    li [expr {$x - 0.085}] [expr {$y - 0.17}] [expr {$x + 0.085}] [expr {$y + 0.17}]
}

# wells
rect nwell 0.9 [expr {$y_nand - $contact - 0.145 - 0.18}] $well_right $array_y

# supplies and the metal3 band
foreach x $vss_x {m2_y $x 0 $array_y}
m2_y $vdd_x 0 $array_y
foreach {name y1 y2} $band {rect metal3 0 $y1 6.0 $y2}

# predecoder NAND3 copy: vss, n0 and n1 (gates on vddp), ne (wl_en), rp_n
set y $y_nand
for {set k 0} {$k < 3} {incr k} {
    set gate [expr {$y + $k * 2 * $contact}]
    pmos replica_nand_p $nand_p_w 1 $gate
    nmos replica_nand_n $nand_n_w 1 $gate
}
set row0 [expr {$y - $contact}]
set row1 [expr {$y + $contact}]
set row2 [expr {$y + 3 * $contact}]
set row3 [expr {$y + 5 * $contact}]
# tied-on gates share one contact in the middle, tied to the PMOS sources in li
foreach k {0 1} {bridge [expr {$y + $k * 2 * $contact}]}
rect poly [expr {$middle - 0.165}] [expr {$y - $l / 2}] [expr {$middle + 0.165}] [expr {$y + 2 * $contact + $l / 2}]
square pc $middle $row1 0.17
li [expr {$middle - 0.085}] [expr {$row0 - 0.085}] [expr {$middle + 0.085}] [expr {$row2 + 0.085}]
li_x $p_edge $middle $row0
li_x $p_edge $middle $row2
drop $vddp_x $row0
to_vss [n_right $nand_n_w 1] $row0
# wl_en gate from the left
set gate [expr {$y + 4 * $contact}]
set pad_x [expr {[p_left $nand_p_w 1] - 0.32}]
bridge $gate
gate_line $pad_x [p_left $nand_p_w 1] $gate
gate_pad $pad_x $gate
drop $pad_x $gate
m2_y $wl_en_x 0 $gate
# rp_n: both PMOS drains joined in metal1, across to the NMOS in li
li_x $p_edge $n_edge $row3
mcon 3.05 $row1
mcon 3.05 $row3
m1_y 3.05 [expr {$row1 - 0.13}] [expr {$row3 + 0.13}]
drop $middle $row3

# taps above the NAND
ntap $vdd_x $y_tap1
ptap [lindex $vss_x 1] $y_tap1
drop [lindex $vss_x 1] $y_tap1

# row input loads on rp_n: ph (vddp) below, pl and nl (rp_n) above
proc load_unit {y p_cell p_w n_cell n_w} {
    global contact vddp_x p_edge middle rp_n_x
    set top [expr {$y + 2 * $contact}]
    pmos $p_cell $p_w 1 $y
    pmos $p_cell $p_w 1 $top
    nmos $n_cell $n_w 1 $top
    bridge $top
    middle_pad $top [expr {$y + 0.1}]
    via1 $rp_n_x [expr {$y + 0.1}]
    drop $vddp_x [expr {$y - $contact}]
}
foreach y $y_loads {
    load_unit $y replica_load_p $load_p_w replica_load_n $load_n_w
    set pad_x [expr {[p_left $load_p_w 1] - 0.32}]
    gate_line $pad_x [p_left $load_p_w 1] $y
    gate_pad $pad_x $y
    li [expr {$pad_x - 0.085}] [expr {$y - $contact - 0.085}] [expr {$pad_x + 0.085}] $y
    li_x $pad_x [p_left $load_p_w 1] [expr {$y - $contact}]
    # its output only joins the two drains
    set out [expr {$y + 3 * $contact}]
    mcon 3.0 $out
    mcon 3.9 $out
    m1_x 3.0 3.9 $out
    to_vss [n_right $load_n_w 1] [expr {$y + $contact}]
    ptap 5.2 [expr {$y + $contact}]
}

# row select NOR: ph and nh (gates on vss) below, pl and nl (rp_n) above
set y $y_nor
load_unit $y replica_row_p $row_p_w replica_row_n $row_n_w
nmos replica_row_n $row_n_w 1 $y
bridge $y
set pad_x [expr {[n_right $row_n_w 1] + 0.275}]
gate_line [n_right $row_n_w 1] $pad_x $y
gate_pad $pad_x $y
li [n_right $row_n_w 1] [expr {$y + $contact - 0.085}] $pad_x [expr {$y + $contact + 0.085}]
to_vss $pad_x [expr {$y + $contact}]
ptap 5.2 [expr {$y + $contact}]
# row: both NMOS drains and the PMOS drain, then up the middle to the inverter
set out [expr {$y + 3 * $contact}]
mcon 4.0 [expr {$y - $contact}]
mcon 4.0 $out
m1_y 4.0 [expr {$y - $contact - 0.13}] [expr {$out + 0.13}]
mcon 3.0 $out
m1_x 3.0 4.0 $out

# inverter: row to row_b
set y $y_inv
pmos replica_inv_p $inv_p_w 1 $y
nmos replica_inv_n $inv_n_w 1 $y
bridge $y
middle_pad $y [expr {$y - 0.3}]
m1_y $middle $out [expr {$y - 0.3}]
drop $vddp_x [expr {$y - $contact}]
to_vss [n_right $inv_n_w 1] [expr {$y - $contact}]
ptap 5.2 [expr {$y - $contact}]
set row_b [expr {$y + $contact}]
set row_b_x [expr {[p_left $drive_p_w 2] - 0.32}]
square mcon 2.45 $row_b 0.17
square mcon 3.9 $row_b 0.17
m1 [expr {$row_b_x - 0.115}] [expr {$row_b - 0.13}] 4.05 [expr {$row_b + 0.13}]

# wordline driver, two fingers each side, gates joined at the PMOS's left end
set y $y_drive
pmos replica_drive_p $drive_p_w 2 $y
nmos replica_drive_n $drive_n_w 2 $y
foreach side {-1 1} {bridge [expr {$y + $side * $contact}]}
set join_x [expr {[p_left $drive_p_w 2] - 0.13}]
rect poly [expr {$row_b_x - 0.165}] [expr {$y - $contact - $l / 2}] $join_x [expr {$y + $contact + $l / 2}]
square pc $row_b_x $y 0.17
li [expr {$row_b_x - 0.085}] [expr {$y - 0.165}] [expr {$row_b_x + 0.085}] [expr {$y + 0.165}]
mcon $row_b_x $y
m1_y $row_b_x $row_b $y
li_x $p_edge $n_edge $y
drop $rwl_x $y
foreach side {-1 1} {
    set source [expr {$y + $side * 2 * $contact}]
    drop $vddp_x $source
    to_vss [n_right $drive_n_w 2] $source
}
ptap 5.2 [expr {$y - 2 * $contact}]

# read cut, gates on vss, joined at the right end
ntap $vdd_x $y_tap2
set y $y_cut
nmos replica_cut $cut_w 2 $y
set cut_right [n_right $cut_w 2]
set join_x [expr {$cut_right + 0.295}]
rect poly [expr {$cut_right + 0.1}] [expr {$y - $contact - $l / 2}] [expr {$join_x + 0.165}] [expr {$y + $contact + $l / 2}]
square pc $join_x $y 0.17
li [expr {$join_x - 0.085}] [expr {$y - 2 * $contact - 0.085}] [expr {$join_x + 0.085}] [expr {$y + 2 * $contact + 0.085}]
foreach side {-1 1} {to_vss $cut_right [expr {$y + $side * 2 * $contact}]}
mcon 3.9 $y
via1 $rwl_x $y
m1_x $rwl_x 3.9 $y

# wordline clamp
set y $y_clamp
nmos replica_clamp $clamp_w 1 $y
gate_line $middle [expr {$n_edge - 0.1}] $y
middle_pad $y [expr {$y - 0.35}]
m1_x $middle $clamp_x [expr {$y - 0.35}]
via1 $clamp_x [expr {$y - 0.35}]
m2_y $clamp_x 0 [expr {$y - 0.35}]
to_vss [n_right $clamp_w 1] [expr {$y - $contact}]
ptap 5.2 [expr {$y - $contact}]
mcon 3.9 [expr {$y + $contact}]
via1 $rwl_x [expr {$y + $contact}]
m1_x $rwl_x 3.9 [expr {$y + $contact}]
m2_y $rwl_x $y_drive $array_y

# rp_n and vddp lines, vddp taken from both metal3 lines
m2_y $rp_n_x [expr {$y_nand + 5 * $contact}] [expr {$y_nor + 0.1}]
m2_y $vddp_x [expr {$y_nand - $contact}] [expr {$y_trip + 2 * $contact}]
foreach {name y1 y2} $band {
    if {$name eq "vddp"} {via2_y $vddp_x [expr {($y1 + $y2) / 2}]}
}
ntap $vdd_x $y_tap3

# trip inverter: rbl to rtrip, NMOS on the lower PMOS finger
set y $y_trip
pmos replica_trip_p $trip_p_w 2 $y
set low [expr {$y - $contact}]
nmos replica_trip_n $trip_n_w 1 $low
bridge $low
set join_x [expr {[p_left $trip_p_w 2] - 0.13}]
set pad_x [expr {$join_x - 0.19}]
rect poly [expr {$pad_x - 0.165}] [expr {$y - $contact - $l / 2}] $join_x [expr {$y + $contact + $l / 2}]
square pc $pad_x $y 0.17
li [expr {$pad_x - 0.085}] [expr {$y - 0.165}] [expr {$pad_x + 0.085}] [expr {$y + 0.165}]
mcon $pad_x $y
m1_x $rbl_x $pad_x $y
via1 $rbl_x $y
foreach side {-1 1} {drop $vddp_x [expr {$y + $side * 2 * $contact}]}
li $p_edge [expr {$low + $contact - 0.085}] $n_edge [expr {$y + 0.085}]
li_x [n_right $trip_n_w 1] [expr {$rtrip_x + 0.085}] [expr {$low + $contact}]
drop $rtrip_x [expr {$low + $contact}]
m2_y $rtrip_x 0 [expr {$low + $contact}]
to_vss [n_right $trip_n_w 1] [expr {$low - $contact}]
ptap 5.2 [expr {$low - $contact}]

# replica bitline precharge, gate up to pre_n
set y $y_pre
pmos replica_pre $pre_w 1 $y
gate_line [expr {$p_edge + 0.1}] $middle $y
gate_pad $middle $y
drop $middle $y
via2_y $middle $y
drop $vdd_x [expr {$y - $contact}]
mcon 2.25 [expr {$y + $contact}]
m1_x $rbl_x 2.25 [expr {$y + $contact}]
via1 $rbl_x [expr {$y + $contact}]
m2_y $rbl_x $y_trip $array_y
ntap $vdd_x $y_tap4

# the cells' inverter inputs held on vdd
m2 [expr {$vdd_x - 0.15}] [expr {$array_y - 0.29}] [expr {$on_x + 0.15}] $array_y

# replica cells
for {set word 0} {$word < $words} {incr word} {
    box values 0 0 0 0
    getcell replica_cell child 0 0 parent 0 [u [expr {$array_y + $word * $cell_height}]]
}

# ports
proc terminal {name layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $name c $layer
    port make
}
terminal wl_en metal2 [expr {$wl_en_x - 0.14}] 0 [expr {$wl_en_x + 0.14}] 0.3
terminal clamp metal2 [expr {$clamp_x - 0.14}] 0 [expr {$clamp_x + 0.14}] 0.3
terminal rtrip metal2 [expr {$rtrip_x - 0.14}] 0 [expr {$rtrip_x + 0.14}] 0.3
terminal vdd metal2 2.86 0 3.14 0.3
terminal vss metal2 0.21 0 0.49 0.3
terminal vss metal2 5.51 0 5.79 0.3
terminal rwl metal2 [expr {$rwl_x - 0.14}] 28.0 [expr {$rwl_x + 0.14}] 28.3
terminal pre_n metal3 0 26.475 0.3 26.805
terminal vddp metal3 0 5.745 0.3 6.245

box values 0 0 [u 6.0] [u $height]
property FIXED_BBOX [box values]
puts "replica: 6.0 x [format %.2f $height] um"
writeall force
gds write replica
quit -noprompt
