# Decoder row, one 3.05 um cell row: NOR2, wordline driver, read cut and clamp

# device sizes (w, um), as in cells/decoder_row.spice
set l 0.15
set nor_n_w 0.42
set nor_p_w 1.26
set a_n_w 0.42;  set a_fingers 2
set a_p_w 0.42
set d_n_w 0.5;   set d_n_fingers 2
set d_p_w 1.0;   set d_p_fingers 3
set cut_w 1.5;   set cut_fingers 2
set clamp_w 0.42

set height 3.05
# wordline stub on metal3, as the bitcell carries it
set wl_stub {2.0 2.4}

# Predecode lines on metal2, pl0_n..pl3_n then ph0_n..ph3_n, so that the
# ph_n stub of a row only spans the four high lines next to the NOR.
set line_x0 0.3
set line_pitch 0.8
set line_w 0.26
set ph_x0 [expr {$line_x0 + 4 * $line_pitch}]

# rows: NMOS hang from n_top, PMOS stand on p_bot, gate pads between
set n_top 0.70
set p_bot 1.30
set pad_y 0.975
set well {1.10 2.88}
set vss_y 0.115
set top_y 2.75
set n_via 0.5
set p_track 1.8
set row_y 2.3

source [file join [file dirname [info script]] slice.tcl]
open_cell decoder_row

# devices, one finger a cell, placed so that fingers share their contacts
set pitch [expr {$l + 0.29}]
set half [expr {$pitch / 2}]
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set bare {topc 0 botc 0 viasrc 0 viadrn 0 viagate 0}
device decoder_row_xnor_n $nfet w $nor_n_w l $l {*}$bare
device decoder_row_xnor_p $pfet w $nor_p_w l $l {*}$bare
device decoder_row_xa_n $nfet w $a_n_w l $l {*}$bare
device decoder_row_xa_p $pfet w $a_p_w l $l {*}$bare
device decoder_row_xd_n $nfet w $d_n_w l $l {*}$bare
device decoder_row_xd_p $pfet w $d_p_w l $l {*}$bare
device decoder_row_xcut $nfet w $cut_w l $l {*}$bare
device decoder_row_xclamp $nfet w $clamp_w l $l {*}$bare

# The generator's well reaches 0.31 past the diffusion, so that two rows' wells
# would sit under the 1.27 well spacing. Each PMOS cell gets a well of the
# minimum 0.18 enclosure instead, inside the row's own well band.
foreach cell {decoder_row_xnor_p decoder_row_xa_p decoder_row_xd_p} {
    load $cell
    select top cell
    box values {*}[select bbox]
    erase nwell
    select area pdiffusion
    box values {*}[select bbox]
    box grow c [u 0.18]
    paint nwell
}
load decoder_row
box values 0 0 0 0

proc li {x1 y1 x2 y2} { rect locali $x1 $y1 $x2 $y2 }
proc m1 {x1 y1 x2 y2} { rect metal1 $x1 $y1 $x2 $y2 }
proc mcon {x y} {
    m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    square viali $x $y 0.17
}
proc rail {x1 x2 y} { m1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}] }
# vertical metal1 through an mcon
proc mcon_v {x y} {
    m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    square viali $x $y 0.17
}
proc pad {x y} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    square polycont $x $y 0.17
    li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
}
proc gate {x y1 y2} {
    global l
    rect poly [expr {$x - $l / 2}] $y1 [expr {$x + $l / 2}] $y2
}
# contact stripe of a device, stretched down to the vss rail or up to the top rail
proc to_vss {x top} {
    li [expr {$x - 0.085}] [expr {$::vss_y - 0.09}] [expr {$x + 0.085}] $top
    mcon $x $::vss_y
}
proc to_top {x bottom} {
    li [expr {$x - 0.085}] $bottom [expr {$x + 0.085}] [expr {$::top_y + 0.085}]
    mcon $x $::top_y
}

# fingers from contact column x, one a pitch, giving back the contact columns
proc fingers {cell x y count} {
    set columns [list $x]
    for {set i 0} {$i < $count} {incr i} {
        place $cell [expr {$x + $::half}] $y
        set x [expr {$x + $::pitch}]
        lappend columns $x
    }
    return $columns
}

# columns, left to right: predecode lines, substrate tap, NOR, inverter, driver,
# then past the well the read cut and the clamp
set tap_x [expr {$line_x0 + 7 * $line_pitch + $line_w / 2 + 0.53}]
set nor_x [expr {$tap_x + 0.205 + 0.3 + 0.145}]
set a_x [expr {$nor_x + 2 * $pitch + 0.56}]
set d_x [expr {$a_x + $a_fingers * $pitch + 0.56}]
set well_x1 [expr {$nor_x - 0.145 - 0.18}]
set well_x2 [expr {$d_x + $d_p_fingers * $pitch + 0.145 + 0.18}]
set cut_x [expr {$well_x2 + 0.34 + 0.145}]
set clamp_x [expr {$cut_x + $cut_fingers * $pitch + 0.56}]
set wl_x [expr {$clamp_x + $pitch + 0.145 + 0.3}]
set width [expr {ceil(($wl_x + 0.25) * 20) / 20}]

set n_mid [expr {$n_top - $nor_n_w / 2}]
set nor_n [fingers decoder_row_xnor_n $nor_x $n_mid 2]
set nor_p [fingers decoder_row_xnor_p $nor_x [expr {$p_bot + $nor_p_w / 2}] 2]
set a_n [fingers decoder_row_xa_n $a_x [expr {$n_top - $a_n_w / 2}] $a_fingers]
set a_p [fingers decoder_row_xa_p $a_x [expr {$p_bot + $a_p_w / 2}] $a_fingers]
set d_n [fingers decoder_row_xd_n $d_x [expr {$n_top - $d_n_w / 2}] $d_n_fingers]
set d_p [fingers decoder_row_xd_p $d_x [expr {$p_bot + $d_p_w / 2}] $d_p_fingers]
set cut_bot 0.45
set cut [fingers decoder_row_xcut $cut_x [expr {$cut_bot + $cut_w / 2}] $cut_fingers]
set clamp [fingers decoder_row_xclamp $clamp_x $p_track 1]
set nor_p_top [expr {$p_bot + $nor_p_w}]
set cut_top [expr {$cut_bot + $cut_w}]
set clamp_top [expr {$p_track + $clamp_w / 2}]

rect nwell $well_x1 [lindex $well 0] $well_x2 [lindex $well 1]

# Substrate tap, low enough that its p implant keeps 0.38 from the NOR PMOS's
# implant, which Magic would otherwise bridge with a sliver.
set ptap_y [expr {$n_top - 0.25}]
rect psubdiff [expr {$tap_x - 0.205}] [expr {$ptap_y - 0.21}] [expr {$tap_x + 0.205}] [expr {$ptap_y + 0.21}]
square psubdiffcont $tap_x $ptap_y 0.17
to_vss $tap_x [expr {$ptap_y + 0.165}]

# well tap above the inverter's PMOS
set ntap_x [lindex $a_p 1]
set ntap_y [expr {$p_bot + $a_p_w + 0.27 + 0.205}]
square nsubdiff $ntap_x $ntap_y 0.41
square nsubdiffcont $ntap_x $ntap_y 0.17
li [expr {$ntap_x - 0.085}] [expr {$ntap_y - 0.165}] [expr {$ntap_x + 0.085}] [expr {$ntap_y + 0.165}]
mcon $ntap_x $ntap_y

# rails: vss under the NMOS, vddp and vwl over the PMOS
rail 0.1 [expr {[lindex $clamp 1] + 0.2}] $vss_y
rail [expr {[lindex $nor_p 0] - 0.2}] [expr {[lindex $a_p end] + 0.2}] $top_y
rail [expr {[lindex $d_p 1] - 0.2}] [expr {[lindex $d_p end] + 0.2}] $top_y
foreach x [list [lindex $nor_n 0] [lindex $nor_n 2] [lindex $a_n 0] [lindex $a_n 2] [lindex $d_n 0] [lindex $d_n 2]] {
    to_vss $x $n_top
}
to_vss [lindex $cut 1] $cut_top
to_vss [lindex $clamp 1] $clamp_top
foreach x [list [lindex $nor_p 0] [lindex $a_p 0] [lindex $a_p 2] [lindex $d_p 1] [lindex $d_p 3]] {
    to_top $x $p_bot
}

# NOR: both input pads between the rows, pushed apart to clear each other
lassign $nor_n c0 c1 c2
set g0 [expr {$c0 + $half}]
set g1 [expr {$c1 + $half}]
gate $g0 $n_top $p_bot
gate $g1 $n_top $p_bot
set ph_pad [expr {$g0 - 0.03}]
set pl_pad [expr {$g1 + 0.03}]
pad $ph_pad $pad_y
pad $pl_pad $pad_y
mcon_v $ph_pad $pad_y
mcon_v $pl_pad $pad_y

# inputs, under the predecode lines: ph_n straight in, pl_n over the PMOS
m1 [expr {$ph_x0 - 0.16}] [expr {$pad_y - 0.145}] [expr {$ph_pad + 0.115}] [expr {$pad_y + 0.145}]
m1 [expr {$pl_pad - 0.115}] [expr {$pad_y - 0.145}] [expr {$pl_pad + 0.115}] [expr {$p_track + 0.13}]
m1 0.1 [expr {$p_track - 0.13}] [expr {$pl_pad + 0.115}] [expr {$p_track + 0.13}]

# row: NOR output around the NOR's right end, to the inverter's gate bar
set row_x [expr {$c2 + 0.28}]
mcon $c1 $n_via
mcon $c2 $row_y
m1 [expr {$c1 - 0.145}] [expr {$n_via - 0.115}] [expr {$row_x + 0.115}] [expr {$n_via + 0.115}]
m1 [expr {$row_x - 0.115}] [expr {$n_via - 0.115}] [expr {$row_x + 0.115}] [expr {$row_y + 0.115}]
m1 [expr {$c2 - 0.145}] [expr {$row_y - 0.115}] [expr {$row_x + 0.115}] [expr {$row_y + 0.115}]
m1 [expr {$row_x - 0.115}] [expr {$pad_y - 0.115}] [lindex $a_n 0] [expr {$pad_y + 0.115}]

# gate bars of the inverter and the driver, each with its pad at the first contact column
proc bar {columns fingers} {
    set x0 [lindex $columns 0]
    set last [expr {$x0 + ($fingers - 0.5) * $::pitch}]
    rect poly [expr {$x0 - 0.135}] [expr {$::pad_y - 0.165}] [expr {$last + $::l / 2}] [expr {$::pad_y + 0.165}]
    pad $x0 $::pad_y
    mcon $x0 $::pad_y
}
for {set i 0} {$i < $a_fingers} {incr i} {
    gate [expr {$a_x + ($i + 0.5) * $pitch}] $n_top $p_bot
}
bar $a_n $a_fingers
for {set i 0} {$i < $d_p_fingers} {incr i} {
    set g [expr {$d_x + ($i + 0.5) * $pitch}]
    gate $g [expr {$i < $d_n_fingers ? $n_top : $pad_y}] $p_bot
}
bar $d_p $d_p_fingers

# row_b: inverter output to the driver's gate bar
set rb [lindex $a_n 1]
mcon $rb $n_via
mcon_v $rb [expr {$p_bot + $a_p_w / 2}]
m1 [expr {$rb - 0.115}] [expr {$n_via - 0.115}] [expr {$rb + 0.115}] [expr {$p_bot + $a_p_w / 2 + 0.145}]
m1 [expr {$rb - 0.115}] [expr {$pad_y - 0.115}] [lindex $d_n 0] [expr {$pad_y + 0.115}]

# read cut: gate bar and pad above its fingers
set cut_pad [expr {$cut_top + 0.275}]
rect poly [expr {[lindex $cut 0] + $half - $l / 2}] [expr {$cut_pad - 0.165}] \
    [expr {[lindex $cut end] - $half + $l / 2}] [expr {$cut_pad + 0.165}]
pad [lindex $cut 1] $cut_pad
mcon [lindex $cut 1] $cut_pad
via1 [lindex $cut 1] $cut_pad

# clamp pad
set clamp_g [expr {$clamp_x + $half}]
set clamp_pad [expr {$clamp_top + 0.275}]
gate $clamp_g $clamp_top $clamp_pad
pad $clamp_g $clamp_pad
mcon $clamp_g $clamp_pad
via1 $clamp_g $clamp_pad

# wordline: driver, cut and clamp drains, up to the metal3 stub at the right edge
set wl [lindex $d_n 1]
mcon $wl $n_via
m1 [expr {$wl - 0.115}] [expr {$n_via - 0.115}] [expr {$wl + 0.115}] [expr {$p_track + 0.115}]
foreach x [list [lindex $d_p 0] [lindex $d_p 2] [lindex $cut 0] [lindex $cut 2] [lindex $clamp 0]] {
    mcon $x $p_track
}
m1 [expr {[lindex $d_p 0] - 0.145}] [expr {$p_track - 0.115}] [expr {$wl_x + 0.16}] [expr {$p_track + 0.115}]
via1 $wl_x $p_track
rect metal2 [expr {$wl_x - 0.13}] [expr {$p_track - 0.16}] [expr {$wl_x + 0.13}] [expr {[lindex $wl_stub 0] + 0.34}]
lassign $wl_stub wl_y1 wl_y2
via2 $wl_x [expr {($wl_y1 + $wl_y2) / 2}]
rect metal3 [expr {min($wl_x - 0.165, $width - 0.65)}] $wl_y1 $width $wl_y2

# long lines through the full height
set vss_x $tap_x
set vddp_x [lindex $nor_p 0]
set vdd_x $ntap_x
set vwl_x [lindex $d_p 2]
set cut_line [lindex $cut 1]
set clamp_line $clamp_g
foreach {name x w} [list vss $vss_x 0.4 vddp $vddp_x 0.4 vdd $vdd_x 0.3 vwl $vwl_x 0.4 \
                        cut $cut_line 0.3 clamp $clamp_line 0.3] {
    rect metal2 [expr {$x - $w / 2}] 0 [expr {$x + $w / 2}] $height
    set line($name) $x
}
# A deselected high predecode line is held by one 0.42 um PMOS only. Without a
# vss shield between every two lines, a neighbour switching beside it over the
# 16 rows pulls it low enough for a wrong row to rise.
for {set k 0} {$k < 8} {incr k} {
    set x [expr {$line_x0 + $k * $line_pitch}]
    rect metal2 [expr {$x - $line_w / 2}] 0 [expr {$x + $line_w / 2}] $height
    if {$k < 7} {
        set shield [expr {$x + $line_pitch / 2}]
        rect metal2 [expr {$shield - $line_w / 2}] 0 [expr {$shield + $line_w / 2}] $height
        via1 $shield [expr {$vss_y + 0.045}]
    }
}
via1 $vss_x [expr {$vss_y + 0.045}]
via1 $vddp_x $top_y
via1 $vdd_x $ntap_y
via1 $vwl_x $top_y

# ports
proc port_box {name layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $name c $layer
    port make
}
port_box ph_n metal1 [expr {$ph_x0 - 0.16}] [expr {$pad_y - 0.13}] [expr {$ph_x0 + 0.14}] [expr {$pad_y + 0.13}]
port_box pl_n metal1 0.1 [expr {$p_track - 0.13}] 0.4 [expr {$p_track + 0.13}]
foreach name {cut vwl clamp wl vddp vdd vss} {
    if {$name eq "wl"} {
        port_box wl metal3 [expr {$width - 0.3}] $wl_y1 $width $wl_y2
    } else {
        port_box $name metal2 [expr {$line($name) - 0.13}] 1.4 [expr {$line($name) + 0.13}] 1.7
    }
}

box values 0 0 [u $width] [u $height]
property FIXED_BBOX [box values]
puts "decoder_row: [format %.2f $width] x $height um"
foreach name {vss vddp vdd vwl cut clamp} { puts "line $name [format %.3f $line($name)]" }
puts "stubs ph_n $pad_y pl_n $p_track"
writeall force
gds write decoder_row
quit -noprompt
