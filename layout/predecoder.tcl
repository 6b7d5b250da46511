# Predecoders and the wordline drivers' header, one tile under the 16 decoder rows

# device sizes (w, um), as in cells/predecoder.spice
set l 0.15
set inv_n_w 0.42
set inv_p_w 0.84
set nand3_n_w 1.8
set nand3_p_w 0.84
set nand2_n_w 0.84
set nand2_p_w 0.84
set header_w 2.0;  set header_fingers 6

# Tile and line positions, as the decoder row draws them. The assembly checks
# that the two agree.
set width 14.8
set height 29.74
set line_x {pl0_n 0.3 pl1_n 1.1 pl2_n 1.9 pl3_n 2.7 ph0_n 3.5 ph1_n 4.3 ph2_n 5.1 ph3_n 5.9}
set top_x {vss {6.56 0.4} vddp {7.21 0.4} vdd {9.09 0.3} vwl {10.97 0.4} cut {12.66 0.3} clamp {13.88 0.3}}
set line_w 0.26
proc at {name} { lindex [dict get $::top_x $name] 0 }

# column band lines on metal3, passed through unconnected
set band_lines {5.745 6.245 16.535 16.935 18.565 18.895 23.605 23.935 26.475 26.805 28.995 29.325}

# inverter band, PMOS at the bottom: vddp rail, PMOS, input tracks, NMOS
set inv_vddp_y 0.45
set inv_p_bot 0.8
set inv_tracks {al0 1.96 al1 2.42 al2 2.88 al3 3.34}
set inv_n_bot 3.62
set vss_y 4.45
# NAND band: NMOS on the shared vss rail, input tracks, PMOS, vddp rail
set nand_n_bot 4.9
set nand_tracks {wl_en 6.975 al0 7.435 al0_n 7.895 al1 8.355 al1_n 8.815 al2 9.275 al2_n 9.735 al3 10.195 al3_n 10.655}
set nand_p_bot 11.0
set nand_vddp_y 12.2
set nand_tap_y 12.65
# output jogs, lowest first so that no jumper meets another output's line
set jog_y0 13.4
set jog_pitch 0.5
set jog_order {pl1_n pl2_n pl3_n pl0_n ph0_n ph1_n ph2_n ph3_n}
# header band
set header_bot 24.6
set header_vwl_y 25.6
set header_vddp_y 27.0
set header_tap [list [at vdd] 25.5]

# metal2 buses: inverter outputs and the inputs from the bottom edge
set bus_x {al0_n 0.8 al1_n 1.68 al0 2.2 al2_n 4.0 al3_n 4.88 al1 5.3 al2 5.7 al3 6.7 wl_en 8.6}
# Metal4 straps, and where they come down to metal2, above the output jogs and
# clear of the metal3 band lines. vddp turns right below vss, so that no two cross.
set vss_strap 3.2;   set vss_drop 20.6
set vddp_strap 4.55; set vddp_drop 19.6
set vdd_strap [list 8.0 [at vdd]]
set cut_strap [at cut];     set cut_drop 21.5
set clamp_strap [at clamp]; set clamp_drop 22.4
set inv_tap {8.0 1.22}
set ptaps {3.2 6.4 11.7 13.8}

source [file join [file dirname [info script]] slice.tcl]
open_cell predecoder

set pitch [expr {$l + 0.29}]
set half [expr {$pitch / 2}]
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set bare {topc 0 botc 0 viasrc 0 viadrn 0 viagate 0}
device predecoder_xinv_n $nfet w $inv_n_w l $l {*}$bare
device predecoder_xinv_p $pfet w $inv_p_w l $l {*}$bare
device predecoder_xnand3_n $nfet w $nand3_n_w l $l {*}$bare
device predecoder_xnand3_p $pfet w $nand3_p_w l $l {*}$bare
device predecoder_xnand2_n $nfet w $nand2_n_w l $l {*}$bare
device predecoder_xnand2_p $pfet w $nand2_p_w l $l {*}$bare
device predecoder_xhdr $pfet w $header_w l $l {*}$bare
load predecoder
box values 0 0 0 0

proc li {x1 y1 x2 y2} { rect locali $x1 $y1 $x2 $y2 }
proc m1 {x1 y1 x2 y2} { rect metal1 $x1 $y1 $x2 $y2 }
proc m2 {x1 y1 x2 y2} { rect metal2 $x1 $y1 $x2 $y2 }
proc mcon {x y} {
    m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    square viali $x $y 0.17
}
proc pad {x y} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    square polycont $x $y 0.17
    li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    mcon $x $y
}
proc gate {x y1 y2} {
    rect poly [expr {$x - $::l / 2}] $y1 [expr {$x + $::l / 2}] $y2
}
proc track {y x1 x2} { m1 [expr {$x1 - 0.145}] [expr {$y - 0.115}] [expr {$x2 + 0.145}] [expr {$y + 0.115}] }
# contact stripe stretched to a rail
proc stripe {x y1 y2} {
    li [expr {$x - 0.085}] [expr {min($y1, $y2)}] [expr {$x + 0.085}] [expr {max($y1, $y2)}]
}
proc to_rail {x from rail} {
    stripe $x $from [expr {$rail + ($rail > $from ? 0.085 : -0.085)}]
    mcon $x $rail
}
# metal1 up to metal4, with a metal3 pad large enough on its own
proc stack {x y} {
    via1 $x $y
    via2 $x $y
    square metal3 $x $y 0.5
    via3 $x $y
}
proc m4 {x1 y1 x2 y2 {w 0.4}} {
    set h [expr {$w / 2}]
    rect metal4 [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}
# metal4 down to metal2
proc drop {x y} {
    via2 $x $y
    square metal3 $x $y 0.5
    via3 $x $y
}
proc fingers {cell x y count} {
    set columns [list $x]
    for {set i 0} {$i < $count} {incr i} {
        place $cell [expr {$x + $::half}] $y
        set x [expr {$x + $::pitch}]
        lappend columns $x
    }
    return $columns
}

# Gate groups: first contact column, gate signals left to right, output contacts.
# Each NAND3 pair and NAND2 pair shares its vss contact in the NMOS and its vddp
# contacts in the PMOS, mirrored about the middle.
#   nand3: N  out we m1 a1 m2 a0 vss a0 m2 a1 m1 we out
#          P  out we vddp a1 out a0 vddp a0 out a1 vddp we out
#   nand2: N  out a3 m a2 vss a2 m a3 out
#          P  vddp a3 out a2 vddp a2 out a3 vddp
set groups {
    nand3 0.35 {wl_en al1_n al0_n al0 al1_n wl_en} {pl0_n pl1_n}
    nand3 3.55 {wl_en al1 al0_n al0 al1 wl_en} {pl2_n pl3_n}
    nand2 6.85 {al3_n al2_n al2 al3_n} {ph0_n ph1_n}
    nand2 9.37 {al3 al2_n al2 al3} {ph2_n ph3_n}
}
set inverters {0.8 {al0 al1} {al0_n al1_n} 4.0 {al2 al3} {al2_n al3_n}}

# wells
rect nwell 0.1 0.25 [expr {$width - 0.1}] 1.95
rect nwell 0.1 [expr {$nand_p_bot - 0.35}] [expr {$width - 0.1}] [expr {$nand_tap_y + 0.45}]
set header_x [expr {[at vwl] - 2 * $pitch}]
rect nwell [expr {[lindex $header_tap 0] - 0.45}] [expr {$header_bot - 0.6}] [expr {$header_x + $header_fingers * $pitch + 0.45}] [expr {$header_vddp_y + 0.5}]

# inverters
set inv_p_y [expr {$inv_p_bot + $inv_p_w / 2}]
set inv_n_top [expr {$inv_n_bot + $inv_n_w}]
set inv_n_y [expr {$inv_n_bot + $inv_n_w / 2}]
foreach {x inputs outputs} $inverters {
    set p [fingers predecoder_xinv_p $x $inv_p_y 2]
    set n [fingers predecoder_xinv_n $x $inv_n_y 2]
    to_rail [lindex $p 1] $inv_p_bot $inv_vddp_y
    to_rail [lindex $n 1] $inv_n_top $vss_y
    foreach input $inputs output $outputs column [list [lindex $p 0] [lindex $p 2]] side {0 1} {
        set g [expr {$x + (0.5 + $side) * $pitch}]
        set y [dict get $inv_tracks $input]
        gate $g [expr {$inv_p_bot + $inv_p_w}] $inv_n_bot
        pad $g $y
        track $y $g [dict get $bus_x $input]
        mcon $column $inv_p_y
        mcon $column $inv_n_y
        via1 $column $inv_p_y
        via1 $column $inv_n_y
    }
}

# NAND gates
set nand_n_top(nand3) [expr {$nand_n_bot + $nand3_n_w}]
set nand_n_top(nand2) [expr {$nand_n_bot + $nand2_n_w}]
set nand_p_top(nand3) [expr {$nand_p_bot + $nand3_p_w}]
set nand_p_top(nand2) [expr {$nand_p_bot + $nand2_p_w}]
set out_n_y 5.3
set out_p_y 11.2
foreach {kind x signals outputs} $groups {
    set fingers [llength $signals]
    set cell_n predecoder_x${kind}_n
    set cell_p predecoder_x${kind}_p
    set n_top $nand_n_top($kind)
    set p_top $nand_p_top($kind)
    set n [fingers $cell_n $x [expr {($nand_n_bot + $n_top) / 2}] $fingers]
    set p [fingers $cell_p $x [expr {($nand_p_bot + $p_top) / 2}] $fingers]
    set middle [expr {$fingers / 2}]
    to_rail [lindex $n $middle] $nand_n_bot $vss_y
    for {set i 0} {$i < $fingers} {incr i} {
        set g [expr {$x + ($i + 0.5) * $pitch}]
        set signal [lindex $signals $i]
        set y [dict get $nand_tracks $signal]
        gate $g $n_top $nand_p_bot
        pad $g $y
    }
    if {$kind eq "nand3"} {
        foreach column {1 3 5} { to_rail [lindex $p $column] $p_top $nand_vddp_y }
        foreach output $outputs ends {{0 2} {6 4}} {
            lassign $ends out other
            set jumper($output) [lindex $n $out]
            mcon [lindex $n $out] $out_n_y
            via1 [lindex $n $out] $out_n_y
            mcon [lindex $p $out] $out_p_y
            mcon [lindex $p $other] $out_p_y
            via1 [lindex $p $out] $out_p_y
            track $out_p_y [lindex $p $out] [lindex $p $other]
        }
    } else {
        foreach column {0 2 4} { to_rail [lindex $p $column] $p_top $nand_vddp_y }
        foreach output $outputs ends {{0 1} {4 3}} {
            lassign $ends out column
            set jumper($output) [lindex $n $column]
            mcon [lindex $n $out] $out_n_y
            track $out_n_y [lindex $n $out] [lindex $n $column]
            via1 [lindex $n $column] $out_n_y
            mcon [lindex $p $column] $out_p_y
            via1 [lindex $p $column] $out_p_y
        }
    }
}

# input tracks across the NAND band, each from its leftmost to its rightmost user
foreach {signal y} $nand_tracks {
    set users [list [dict get $bus_x $signal]]
    foreach {kind x signals outputs} $groups {
        for {set i 0} {$i < [llength $signals]} {incr i} {
            if {[lindex $signals $i] eq $signal} { lappend users [expr {$x + ($i + 0.5) * $pitch}] }
        }
    }
    track $y [tcl::mathfunc::min {*}$users] [tcl::mathfunc::max {*}$users]
}

# buses: inputs from the bottom edge, inverter outputs from their PMOS contact
foreach {signal x} $bus_x {
    set top [dict get $nand_tracks $signal]
    set bottom [expr {[string match *_n $signal] ? $inv_p_y - 0.16 : 0}]
    m2 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] [expr {$top + 0.16}]
    via1 $x $top
    if {[dict exists $inv_tracks $signal]} { via1 $x [dict get $inv_tracks $signal] }
}

# output jumpers up to the jogs, then the predecode lines up to the top edge
set k 0
foreach output $jog_order {
    set y [expr {$jog_y0 + $k * $jog_pitch}]
    set from $jumper($output)
    set to [dict get $line_x $output]
    m2 [expr {$from - 0.13}] [expr {$out_n_y - 0.16}] [expr {$from + 0.13}] [expr {$y + 0.16}]
    if {abs($from - $to) < 0.5} {
        # too close for two vias, so the jog steps across on metal2
        m2 [expr {min($from, $to) - 0.13}] [expr {$y - 0.16}] [expr {max($from, $to) + 0.13}] [expr {$y + 0.16}]
    } else {
        via1 $from $y
        track $y [expr {min($from, $to)}] [expr {max($from, $to)}]
        via1 $to $y
    }
    m2 [expr {$to - $line_w / 2}] [expr {$y - 0.16}] [expr {$to + $line_w / 2}] $height
    incr k
}

# rails and substrate taps
m1 0.1 [expr {$inv_vddp_y - 0.115}] [expr {$width - 0.1}] [expr {$inv_vddp_y + 0.115}]
m1 0.1 [expr {$vss_y - 0.115}] [expr {$width - 0.1}] [expr {$vss_y + 0.115}]
m1 0.1 [expr {$nand_vddp_y - 0.115}] [expr {$width - 0.1}] [expr {$nand_vddp_y + 0.115}]
foreach x $ptaps {
    rect psubdiff [expr {$x - 0.205}] [expr {$vss_y - 0.135}] [expr {$x + 0.205}] [expr {$vss_y + 0.135}]
    square psubdiffcont $x $vss_y 0.17
    li [expr {$x - 0.165}] [expr {$vss_y - 0.085}] [expr {$x + 0.165}] [expr {$vss_y + 0.085}]
    mcon $x $vss_y
}
proc ntap {x y} {
    square nsubdiff $x $y 0.41
    square nsubdiffcont $x $y 0.17
    li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    mcon $x $y
}
ntap {*}$inv_tap
ntap [lindex $vdd_strap 1] $nand_tap_y
ntap {*}$header_tap

# header: fingers between vwl and vddp, gates on one bar under the row
set hdr [fingers predecoder_xhdr $header_x [expr {$header_bot + $header_w / 2}] $header_fingers]
set cut_x [at cut]
set bar_y [expr {$header_bot - 0.32}]
for {set i 0} {$i < $header_fingers} {incr i} {
    gate [expr {$header_x + ($i + 0.5) * $pitch}] $bar_y $header_bot
}
rect poly [expr {$header_x + $half - $l / 2}] [expr {$bar_y - 0.165}] [expr {$cut_x + 0.135}] [expr {$bar_y + 0.165}]
pad $cut_x $bar_y
via1 $cut_x $bar_y
for {set i 0} {$i <= $header_fingers} {incr i} {
    set x [lindex $hdr $i]
    if {$i % 2} {
        to_rail $x [expr {$header_bot + $header_w}] $header_vddp_y
    } else {
        mcon $x $header_vwl_y
    }
}
track $header_vwl_y [lindex $hdr 0] [lindex $hdr end]
m1 [expr {[at vddp] - 0.2}] [expr {$header_vddp_y - 0.115}] [expr {[lindex $hdr end] + 0.145}] [expr {$header_vddp_y + 0.115}]

# metal4 straps and their ends
stack $vss_strap $vss_y
m4 $vss_strap $vss_y $vss_strap $vss_drop
m4 $vss_strap $vss_drop [at vss] $vss_drop
drop [at vss] $vss_drop
stack $vddp_strap $inv_vddp_y
stack $vddp_strap $nand_vddp_y
m4 $vddp_strap $inv_vddp_y $vddp_strap $vddp_drop
m4 $vddp_strap $vddp_drop [at vddp] $vddp_drop
drop [at vddp] $vddp_drop
lassign $vdd_strap vdd_low vdd_high
stack {*}$inv_tap
stack $vdd_high $nand_tap_y
stack {*}$header_tap
m4 $vdd_low [lindex $inv_tap 1] $vdd_low $nand_tap_y
m4 $vdd_low $nand_tap_y $vdd_high $nand_tap_y
m4 $vdd_high $nand_tap_y $vdd_high [lindex $header_tap 1]
m4 $vdd_high [lindex $header_tap 1] [lindex $header_tap 0] [lindex $header_tap 1]
rect metal4 [expr {$cut_strap - 0.2}] 0 [expr {$cut_strap + 0.2}] [expr {$cut_drop + 0.2}]
drop $cut_strap $cut_drop
rect metal4 [expr {$clamp_strap - 0.2}] 0 [expr {$clamp_strap + 0.2}] [expr {$clamp_drop + 0.2}]
drop $clamp_strap $clamp_drop

# lines at the top edge, as the rows carry them
set from [dict create vss $vss_drop vddp $vddp_drop vdd [lindex $header_tap 1] \
    vwl $header_vwl_y cut $cut_drop clamp $clamp_drop]
foreach {name spec} $top_x {
    lassign $spec x w
    m2 [expr {$x - $w / 2}] [expr {[dict get $from $name] - 0.16}] [expr {$x + $w / 2}] $height
}
via1 [at vddp] $header_vddp_y
via1 [at vwl] $header_vwl_y

# column band lines
foreach {y1 y2} $band_lines { rect metal3 0 $y1 $width $y2 }

# ports: inputs at the bottom edge, outputs and supplies at the top
proc port_box {name layer x1 y1 x2 y2 {port 1}} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $name c $layer
    if {$port} { port make }
}
foreach name {al0 al1 al2 al3 wl_en} {
    set x [dict get $bus_x $name]
    port_box $name metal2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] 0.3
}
port_box cut metal4 [expr {$cut_strap - 0.2}] 0 [expr {$cut_strap + 0.2}] 0.3
foreach name {pl0_n pl1_n pl2_n pl3_n ph0_n ph1_n ph2_n ph3_n} {
    set x [dict get $line_x $name]
    port_box $name metal2 [expr {$x - 0.13}] [expr {$height - 0.3}] [expr {$x + 0.13}] $height
}
foreach name {vwl vddp vdd vss} {
    set x [at $name]
    port_box $name metal2 [expr {$x - 0.13}] [expr {$height - 0.3}] [expr {$x + 0.13}] $height
}
# clamp only passes through, so it is named but is no pin of this cell
port_box clamp metal4 [expr {$clamp_strap - 0.2}] 0 [expr {$clamp_strap + 0.2}] 0.3 0

box values 0 0 [u $width] [u $height]
property FIXED_BBOX [box values]
puts "predecoder: $width x $height um"
writeall force
gds write predecoder
quit -noprompt
