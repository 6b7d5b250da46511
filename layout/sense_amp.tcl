# Sense amplifier, one 6.0 um column, mirror-symmetric about x = 3.0

# device sizes (um), as in cells/sense_amp.spice
set tail_w 1.22;  set tail_l 0.15
set in_w   1.96;  set in_l   0.52
set ln_w   1.7;   set ln_l   0.19
set lp_w   1.74;  set lp_l   0.19
set rst_w  0.44;  set rst_l  0.94
set bufn_w 0.42;  set bufp_w 0.84; set buf_l 0.15
set srn_w  0.84;  set srh_w  0.42; set srp_w 1.26; set sr_l 0.15

# finger counts
set tail_nf 2
set in_nf   2

set width 6.0
set mid 3.0

# helpers, all in um
proc on_grid {v} { expr {round($v * 200.0) / 200.0} }
proc pitch {l} { expr {$l + 0.29} }

proc rect {layer x1 y1 x2 y2} {
    box values [on_grid [expr {min($x1, $x2)}]] [on_grid [expr {min($y1, $y2)}]] [on_grid [expr {max($x1, $x2)}]] [on_grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc sym {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {6.0 - $x2}] $y1 [expr {6.0 - $x1}] $y2
}

# vertical and horizontal li wires of minimum width
proc vli {x y1 y2} { sym li [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2 }
proc hli {y x1 x2} { sym li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}] }

# contacts; poly pads are 0.33 x 0.27 so that they sit on 0.27 strips
proc pcon {x y} {
    sym poly [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
    sym li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    sym pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}
proc mcon {x y {paint sym}} {
    $paint m1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    $paint mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}
proc via1 {x y {paint sym}} {
    $paint m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    $paint m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    $paint via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y {paint sym}} {
    $paint m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    $paint m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    $paint via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# poly from a gate end to y, overlapping the device's own gate extension
proc gate {x l yend y} {
    if {$y > $yend} {set y1 [expr {$yend + 0.08}]} else {set y1 [expr {$yend - 0.08}]}
    sym poly [expr {$x - $l / 2.0}] [expr {min($y1, $y)}] [expr {$x + $l / 2.0}] [expr {max($y1, $y)}]
}

# device generator, no gate contacts; cells are named sense_amp_NAME
proc device {name type w l nf} {
    set w [expr {round($w / $nf * 100.0) / 100.0}]
    set p [dict merge [sky130::sky130_fd_pr__${type}_defaults] [list w $w l $l nf $nf \
        guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 full_metal 0 min_allc 0 min_effl 0]]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$p]
    cellname rename $cell sense_amp_$name
}
# place a device centred at (x, y), and its mirror image on the right unless x is the centre line
proc place {name x y} {
    box values 0 0 0 0
    getcell sense_amp_$name child 0 0 parent [on_grid $x] [on_grid $y]
    if {abs($x - 3.0) > 0.001} {
        box values 0 0 0 0
        getcell sense_amp_$name h child 0 0 parent [on_grid [expr {6.0 - $x}]] [on_grid $y]
    }
}

# the kit's search path holds an unrelated cell of this name, so create ours in memory before loading
cellname create sense_amp
load sense_amp

device tail  nfet_01v8 $tail_w $tail_l $tail_nf
device in    nfet_01v8 $in_w   $in_l   $in_nf
device ln    nfet_01v8 $ln_w   $ln_l   1
device lp    pfet_01v8 $lp_w   $lp_l   1
device rst   pfet_01v8 [expr {2 * $rst_w}] $rst_l 2
device bufn  nfet_01v8 $bufn_w $buf_l  1
device bufp  pfet_01v8 $bufp_w $buf_l  1
device srn   nfet_01v8 $srn_w  $sr_l   1
device srh   nfet_01v8 $srh_w  $sr_l   1
device srp   pfet_01v8 [expr {2 * $srp_w}] $sr_l 2
# the generators only work in internal units
load sense_amp
units microns

set in_f   [expr {round($in_w / $in_nf * 100.0) / 100.0}]
set tail_f [expr {round($tail_w / $tail_nf * 100.0) / 100.0}]
set ps [pitch $sr_l]

# x plan of the left half (contact columns); the reset PMOS are centred pairs sharing vddp,
# the x_l pair in its own well between the input pair and the latch
set edge  0.325
set rd_x  [expr {$mid - [pitch $rst_l]}]
set xl_x  [expr {min($rd_x, 2.365 - [pitch $ln_l])}]
set out_x [expr {$xl_x + [pitch $ln_l]}]

# the buffer sits at the edge unless its gap to the latch would leave an implant gap
# just under 0.38 um, which Magic neither merges nor clears; then it moves in to close it
set buf_x [expr {$edge + 0.145}]
foreach gap [list [expr {$xl_x - 0.145 - $buf_x - [pitch $buf_l] - 0.145}] \
                  [expr {$out_x - [pitch $lp_l] - 0.145 - $buf_x - [pitch $buf_l] - 0.145}]] {
    if {$gap >= 0.6 && $gap < 0.64} { set buf_x [expr {$buf_x + $gap - 0.59}] }
}
set bg_x  [expr {$buf_x + [pitch $buf_l] / 2}]
set set_x [expr {$buf_x + [pitch $buf_l]}]
set bc_x  [expr {$set_x - 0.34}]
set in_x  $xl_x
set ng_x  [expr {$out_x - [pitch $ln_l] / 2}]
set pg_x  [expr {$out_x - [pitch $lp_l] / 2}]
set cg_x  [expr {$out_x + 0.36}]
set sae_x [expr {min(2.2, $mid - [pitch $tail_l] - 0.34)}]
set rs_x  2.55
set vp_x  0.8
set bl_x  1.25
set ns_x  [expr {$edge + 0.145 + [pitch $buf_l] + 0.56}]
set sp_x  [expr {$ns_x + 0.075}]
set gq_x  [expr {$sp_x + 1.5 * $ps}]
set qc_x  2.725
set nq_x  [expr {$qc_x - 0.34 - $ps}]
set nq_g  [expr {$nq_x + $ps / 2}]
set qn_x  [expr {($ns_x + $ps + $nq_x) / 2}]
set sc_x  [expr {$sp_x - 0.39}]
set qv_x  3.9
if {$out_x - [pitch $lp_l] - 0.145 < $set_x + 0.415 || $cg_x > 2.725} {
    error "latch or reset PMOS too long for the column pitch"
}

# y plan, bottom to top: n2, n1 NOR NMOS rows, p3 NOR PMOS, p1 and u reset pairs,
# p0 latch PMOS, ln latch NMOS, in input pair, tl tail; y* are strip and wire levels
set ybt [expr {0.35 + 0.125 + 0.18}]
set n2b [expr {$ybt + 0.48}]
set n2t [expr {$n2b + $srh_w}]
set yqp [expr {$n2t + 0.275}]
set n1b [expr {$yqp + 0.365}]
set n1t [expr {$n1b + $srn_w}]
set ys  [expr {$n1t + 0.275}]
set p3b [expr {$n1t + 0.65}]
set p3t [expr {$p3b + $srp_w}]
set yg  [expr {$p3t + 0.475}]
set p1b [expr {$yg + 0.355}]
set p1t [expr {$p1b + $rst_w}]
set yj  [expr {$p1t + 0.1}]
set lpb [expr {$p1t + 0.47}]
set p0t [expr {$lpb + $lp_w}]
set d   0.22
set yb  [expr {$p0t + 0.275}]
set yp  [expr {$yb + $d}]
set ya  [expr {$yp + $d}]
set lnb [expr {$ya + 0.275}]
set lnt [expr {$lnb + $ln_w}]
set yu  [expr {$lnt + 0.475}]
set pub [expr {$yu + 0.355}]
set put [expr {$pub + $rst_w}]
set ywu [expr {$put + 0.55}]
set inb [expr {$ywu + 0.77}]
set int [expr {$inb + $in_f}]
set ybl [expr {$int + 0.355}]
set ytb [expr {$ybl + 0.445}]
set tlb [expr {$ytb + 0.34}]
set tlt [expr {$tlb + $tail_f}]
set yst [expr {$tlt + 0.3}]
set ytt [expr {$yst + 0.5}]
set height [on_grid [expr {$ytt + 0.18 + 0.125 + 0.35}]]

# devices
place tail $mid [expr {($tlb + $tlt) / 2}]
place in   $in_x [expr {($inb + $int) / 2}]
place rst  $mid [expr {($pub + $put) / 2}]
place ln   $ng_x [expr {$lnb + $ln_w / 2}]
place bufn $bg_x [expr {$lnb + $bufn_w / 2}]
place lp   $pg_x [expr {$p0t - $lp_w / 2}]
place bufp $bg_x [expr {$p0t - $bufp_w / 2}]
place rst  $mid [expr {($p1b + $p1t) / 2}]
place srp  [expr {$sp_x + $ps}] [expr {$p3b + $srp_w / 2}]
place srn  [expr {$ns_x + $ps / 2}] [expr {$n1b + $srn_w / 2}]
place srh  $nq_g [expr {$n2b + $srh_w / 2}]

# n-wells, edge to edge
rect nwell 0 [expr {$p3b - 0.31}] $width [expr {$p0t + 0.31}]
rect nwell 0 [expr {$pub - 0.31}] $width [expr {$ywu + 0.43}]

# through-lines
foreach x {0.35 1.25 3.0 4.75 5.65} {
    rect m2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $height
}

# write driver's d, carried through on metal4; the column labels it
rect m4 [expr {$mid - 0.15}] 0 [expr {$mid + 0.15}] $height

# substrate taps, top and bottom
foreach y [list $ybt $ytt] {
    rect psd $edge [expr {$y - 0.18}] [expr {$width - $edge}] [expr {$y + 0.18}]
    rect psc [expr {$edge + 0.12}] [expr {$y - 0.085}] [expr {$width - $edge - 0.12}] [expr {$y + 0.085}]
    rect li [expr {$edge + 0.04}] [expr {$y - 0.1}] [expr {$width - $edge - 0.04}] [expr {$y + 0.1}]
    rect mcon [expr {$edge + 0.12}] [expr {$y - 0.085}] [expr {$width - $edge - 0.12}] [expr {$y + 0.085}]
    rect m1 0.22 [expr {$y - 0.145}] [expr {$width - 0.22}] [expr {$y + 0.145}]
    via1 0.35 $y
}

# well tap on the vdd line, beside the NOR stacks
set ywt [expr {$p3b + $srp_w / 2}]
rect nsd [expr {$mid - 0.145}] [expr {$ywt - 0.325}] [expr {$mid + 0.145}] [expr {$ywt + 0.325}]
rect nsc [expr {$mid - 0.085}] [expr {$ywt - 0.205}] [expr {$mid + 0.085}] [expr {$ywt + 0.205}]
rect li [expr {$mid - 0.085}] [expr {$ywt - 0.285}] [expr {$mid + 0.085}] [expr {$ywt + 0.285}]
mcon $mid $ywt rect
via1 $mid $ywt rect

# tail: sae strip on top, drain down to the tail bus, sources up to the tap
set tp [pitch $tail_l]
foreach x [list [expr {$mid - $tp / 2}] [expr {$mid + $tp / 2}]] {
    rect poly [expr {$x - $tail_l / 2}] [expr {$tlt + 0.08}] [expr {$x + $tail_l / 2}] $yst
}
rect poly [expr {$sae_x - 0.135}] [expr {$yst - 0.135}] [expr {$width - $sae_x + 0.135}] [expr {$yst + 0.135}]
pcon $sae_x $yst
mcon $sae_x $yst
via1 $sae_x $yst
via2 $sae_x $yst
vli [expr {$mid - $tp}] $tlt [expr {$ytt + 0.1}]
rect li [expr {$mid - 0.085}] [expr {$ytb - 0.145}] [expr {$mid + 0.085}] $tlb
mcon $mid $ytb rect

# input pair: bl strip on top, sources up to the tail bus
set ip [pitch $in_l]
foreach x [list [expr {$in_x - $ip / 2}] [expr {$in_x + $ip / 2}]] {
    gate $x $in_l $int [expr {$ybl + 0.1}]
}
sym poly [expr {$in_x - $ip / 2 - $in_l / 2}] [expr {$int + 0.13}] [expr {$in_x + $ip / 2 + $in_l / 2}] [expr {$ybl + 0.135}]
pcon $in_x $ybl
mcon $in_x $ybl
sym m1 [expr {$bl_x - 0.13}] [expr {$ybl - 0.145}] [expr {$in_x + 0.145}] [expr {$ybl + 0.145}]
via1 $bl_x $ybl
foreach x [list [expr {$in_x - $ip}] [expr {$in_x + $ip}]] {
    vli $x $int [expr {$ytb + 0.145}]
    mcon $x $ytb
}
rect m1 [expr {$in_x - $ip}] [expr {$ytb - 0.145}] [expr {$width - $in_x + $ip}] [expr {$ytb + 0.145}]

# x_l: input drain and latch NMOS source in one column, the reset pair beside it
vli $xl_x $lnt $inb
sym li [expr {$xl_x - 0.085}] [expr {$pub - 0.02}] [expr {$rd_x + 0.085}] [expr {$put + 0.02}]

# out_l: latch drains down to the other reset pair
vli $out_x [expr {$yj - 0.085}] $lnt
hli $yj [expr {min($rd_x, $out_x) - 0.085}] [expr {max($rd_x, $out_x) + 0.085}]
vli $rd_x $yj $p1t

# latch gates: one stub per side, contact near the centre
gate $ng_x $ln_l $lnb $yp
gate $pg_x $lp_l $p0t $yp
sym poly [expr {min($ng_x - $ln_l / 2, $pg_x - $lp_l / 2)}] [expr {$yp - 0.135}] [expr {$cg_x + 0.165}] [expr {$yp + 0.135}]
pcon $cg_x $yp

# buffer: gate column across the band, drain on to the NOR
sym poly [expr {$bg_x - $buf_l / 2}] [expr {$p0t + 0.08}] [expr {$bg_x + $buf_l / 2}] [expr {$lnb - 0.08}]
pcon $bc_x $yp
vli $set_x [expr {$ys - 0.165}] [expr {$lnb + 0.1}]
mcon $buf_x [expr {$lnb + $bufn_w / 2}]
sym m1 0.22 [expr {$lnb + $bufn_w / 2 - 0.13}] $buf_x [expr {$lnb + $bufn_w / 2 + 0.13}]
via1 0.35 [expr {$lnb + $bufn_w / 2}]

# latch substrate tap
# The wells above and below the latch NMOS run edge to edge, so in an array they shut this
# strip off from every other tap. We tap it on the centre line and tie the tap to the
# buffer sources' vss contacts with a metal1 bar.
set ylt [expr {$lnb + $bufn_w / 2}]
rect psd [expr {$mid - 0.18}] $lnb [expr {$mid + 0.18}] $lnt
rect psc [expr {$mid - 0.085}] [expr {$lnb + 0.12}] [expr {$mid + 0.085}] [expr {$lnt - 0.12}]
rect li [expr {$mid - 0.1}] [expr {$lnb + 0.04}] [expr {$mid + 0.1}] [expr {$lnt - 0.04}]
mcon $mid $ylt rect
rect m1 $buf_x [expr {$ylt - 0.13}] [expr {$width - $buf_x}] [expr {$ylt + 0.13}]

# cross-coupling: out_l runs at ya to its own buffer gate and the right latch gates,
# out_r at yb to the left latch gates and its own buffer gate
proc cross {xs xo xg y d} {
    rect li [expr {$xg - 0.085}] [expr {$y - $d - 0.085}] [expr {$xg + 0.085}] $y
    rect li [expr {6.0 - $xg - 0.085}] $y [expr {6.0 - $xg + 0.085}] [expr {$y + $d + 0.085}]
    if {$xs != $xo} {
        rect li [expr {$xs - 0.085}] $y [expr {$xs + 0.085}] [expr {$y + $d + 0.085}]
        rect li [expr {6.0 - $xs - 0.085}] [expr {$y - $d - 0.085}] [expr {6.0 - $xs + 0.085}] $y
    }
    foreach {xa xb yw} [list $xs [expr {6.0 - $xg}] [expr {$y + $d}] $xg [expr {6.0 - $xs}] [expr {$y - $d}]] {
        foreach x [list $xa $xb] { mcon $x $yw rect }
        rect m1 $xa [expr {$yw - 0.085}] $xb [expr {$yw + 0.085}]
    }
    mcon $xo [expr {$y + $d}] rect
    mcon [expr {6.0 - $xo}] [expr {$y - $d}] rect
}
cross $bc_x $out_x $cg_x $yp $d

# reset gates: a strip under each pair, sae down from the tail on metal2
foreach {ye yc} [list $pub $yu $p1b $yg] {
    foreach x [list [expr {$mid - [pitch $rst_l] / 2}] [expr {$mid + [pitch $rst_l] / 2}]] {
        rect poly [expr {$x - $rst_l / 2}] $yc [expr {$x + $rst_l / 2}] [expr {$ye - 0.08}]
    }
    rect poly [expr {$rs_x - 0.135}] [expr {$yc - 0.135}] [expr {$width - $rs_x + 0.135}] [expr {$yc + 0.135}]
    pcon $rs_x $yc
    mcon $rs_x $yc
    via1 $rs_x $yc
}
sym m2 [expr {$rs_x - 0.14}] $yg [expr {$rs_x + 0.14}] [expr {$ytb + 0.14}]
sym m2 [expr {$sae_x - 0.14}] [expr {$ytb - 0.14}] [expr {$rs_x + 0.14}] [expr {$ytb + 0.14}]
sym m2 [expr {$sae_x - 0.14}] $ytb [expr {$sae_x + 0.14}] $yst

# vddp rails, one per PMOS row, joined on metal2 at vp_x
set r0 [expr {$p0t - min($lp_w, $bufp_w) / 2}]
set r1 [expr {($p1b + $p1t) / 2}]
set ru [expr {($pub + $put) / 2}]
set r3 [expr {$p3b + $srp_w / 2}]
foreach {y x2} [list $r0 [expr {$out_x - [pitch $lp_l]}] $r3 [expr {$sp_x + 2 * $ps}]] {
    sym m1 [expr {min($vp_x - 0.13, $buf_x - 0.145)}] [expr {$y - 0.145}] [expr {max($vp_x + 0.13, $x2 + 0.145)}] [expr {$y + 0.145}]
    mcon $x2 $y
    via1 $vp_x $y
}
mcon $buf_x $r0
foreach y [list $r1 $ru] {
    rect m1 [expr {$vp_x - 0.13}] [expr {$y - 0.145}] [expr {$width - $vp_x + 0.13}] [expr {$y + 0.145}]
    mcon $mid $y rect
    via1 $vp_x $y
}
sym m2 [expr {$vp_x - 0.14}] [expr {$r3 - 0.16}] [expr {$vp_x + 0.14}] [expr {$ru + 0.16}]
via2 $vp_x $r1

# well tap of the upper well, above the x_l pair
rect nsd [expr {$mid - 0.145}] [expr {$ywu - 0.25}] [expr {$mid + 0.145}] [expr {$ywu + 0.25}]
rect nsc [expr {$mid - 0.085}] [expr {$ywu - 0.085}] [expr {$mid + 0.085}] [expr {$ywu + 0.085}]
rect li [expr {$mid - 0.085}] [expr {$ywu - 0.165}] [expr {$mid + 0.085}] [expr {$ywu + 0.165}]
mcon $mid $ywu rect
via1 $mid $ywu rect

# set to the set gates of the NOR
sym li [expr {$set_x - 0.085}] [expr {$ys - 0.165}] [expr {$sc_x + 0.085}] [expr {$ys + 0.165}]
pcon $sc_x $ys
gate [expr {$ns_x + $ps / 2}] $sr_l $n1t $ys
gate [expr {$sp_x + $ps / 2}] $sr_l $p3b $ys
sym poly [expr {$sc_x - 0.1}] [expr {$ys - 0.135}] [expr {$sp_x + $ps / 2 + $sr_l / 2}] [expr {$ys + 0.135}]

# q_n on the left, q on the right: NOR stack to both NMOS drains
vli $sp_x $ys $p3b
hli $ys [expr {$sp_x - 0.085}] [expr {$ns_x + $ps + 0.085}]
vli [expr {$ns_x + $ps}] $n1t $ys
sym li [expr {$ns_x + $ps - 0.085}] $n2t [expr {$nq_x + 0.085}] $n1b

# q gates: stack to the holding NMOS, contact near the centre
gate $gq_x $sr_l $p3b $yqp
gate $nq_g $sr_l $n2t $yqp
sym poly [expr {min($gq_x, $nq_g) - $sr_l / 2}] [expr {$yqp - 0.135}] $qc_x [expr {$yqp + 0.135}]
pcon $qc_x $yqp
cross $qn_x $qn_x $qc_x $yqp 0.25

# q out on metal3 at the bottom edge
via1 $qv_x [expr {$yqp - 0.25}] rect
via2 $qv_x [expr {$yqp - 0.25}] rect
rect m3 [expr {$mid - 0.15}] [expr {$yqp - 0.25 - 0.165}] [expr {$qv_x + 0.165}] [expr {$yqp - 0.25 + 0.165}]
rect m3 [expr {$mid - 0.15}] 0 [expr {$mid + 0.15}] [expr {$yqp - 0.25 + 0.165}]

# NOR sources down to the bottom tap
vli $ns_x $ybt [expr {$n1b + 0.1}]
vli [expr {$nq_x + $ps}] $ybt [expr {$n2b + 0.1}]

# metal3 lines
rect m3 0 [expr {$yst - 0.2}] $width [expr {$yst + 0.2}]
rect m3 0 [expr {$r1 - 0.25}] $width [expr {$r1 + 0.25}]

# ports
proc pin {name layer x1 y1 x2 y2} {
    box values [on_grid $x1] [on_grid $y1] [on_grid $x2] [on_grid $y2]
    label $name c $layer
    port make
}
pin bl   m2 1.1 0 1.4 $height
pin blb  m2 4.6 0 4.9 $height
pin vdd  m2 2.85 0 3.15 $height
pin vss  m2 0.2 0 0.5 $height
pin vss  m2 5.5 0 5.8 $height
pin sae  m3 0 [expr {$yst - 0.2}] $width [expr {$yst + 0.2}]
pin vddp m3 0 [expr {$r1 - 0.25}] $width [expr {$r1 + 0.25}]
pin q    m3 [expr {$mid - 0.15}] 0 [expr {$mid + 0.15}] 0.3

# output
puts "sense_amp height $height"
writeall force
gds write sense_amp
quit -noprompt
