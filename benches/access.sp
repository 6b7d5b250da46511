* read access and bitline split (typed out by benches/generate.py)
.include cells/column.spice
.subckt load_column wla wlb pre_n hold_n we_en d sae q vdd vddp vss
xa bl blb wla vdd vss bitcell
xb bl blb wlb vdd vss bitcell
xpre bl blb pre_n vdd precharge
xhold bl blb hold_n vdd bitline_hold
xwrite bl blb we_en d vddp vdd vss write_driver
xsense bl blb sae q vddp vdd vss sense_amp
.ends load_column

.subckt read_path clk ce we a0 a1 a2 a3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 sleep rst_n ready vdd vss
* active levels of the sequencer's outputs
xgate clk vdd vss vss vdd vdd pclk sky130_fd_sc_hd__dlclkp_4
xheader vss vss vdd vddp header
xcontrol pclk ce we a0 a1 a2 a3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 rtrip rwl vss al0 al1 al2 al3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 wl_en pre_n we_en sae cut ld ld_n vddp vdd vss control
xdecoder al0 al1 al2 al3 wl_en cut vss wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddp vdd vss row_decoder
xreplica wl_en pre_n vss rtrip rwl vdd vddp vss replica
xclamps we_en vss vss clamps
xbit0 q0 ld ld_n vss vss dout0 vddp vdd vss output_bit
xbit1 q1 ld ld_n vss vss dout1 vddp vdd vss output_bit
xbit2 q2 ld ld_n vss vss dout2 vddp vdd vss output_bit
xbit3 q3 ld ld_n vss vss dout3 vddp vdd vss output_bit
xbit4 q4 ld ld_n vss vss dout4 vddp vdd vss output_bit
xbit5 q5 ld ld_n vss vss dout5 vddp vdd vss output_bit
xbit6 q6 ld ld_n vss vss dout6 vddp vdd vss output_bit
xbit7 q7 ld ld_n vss vss dout7 vddp vdd vss output_bit
xbit8 q8 ld ld_n vss vss dout8 vddp vdd vss output_bit
xbit9 q9 ld ld_n vss vss dout9 vddp vdd vss output_bit
xbit10 q10 ld ld_n vss vss dout10 vddp vdd vss output_bit
xbit11 q11 ld ld_n vss vss dout11 vddp vdd vss output_bit
xbit12 q12 ld ld_n vss vss dout12 vddp vdd vss output_bit
xbit13 q13 ld ld_n vss vss dout13 vddp vdd vss output_bit
xbit14 q14 ld ld_n vss vss dout14 vddp vdd vss output_bit
xbit15 q15 ld ld_n vss vss dout15 vddp vdd vss output_bit
xcol0 wl1 wl2 pre_n vdd we_en d0 sae q0 vdd vddp vss load_column
xcol1 wl1 wl2 pre_n vdd we_en d1 sae q1 vdd vddp vss load_column
xcol2 wl1 wl2 pre_n vdd we_en d2 sae q2 vdd vddp vss load_column
xcol3 wl1 wl2 pre_n vdd we_en d3 sae q3 vdd vddp vss load_column
xcol4 wl1 wl2 pre_n vdd we_en d4 sae q4 vdd vddp vss load_column
xcol5 wl1 wl2 pre_n vdd we_en d5 sae q5 vdd vddp vss load_column
xcol6 wl1 wl2 pre_n vdd we_en d6 sae q6 vdd vddp vss load_column
xcol7 wl1 wl2 pre_n vdd we_en d7 sae q7 vdd vddp vss load_column
xcol8 wl1 wl2 pre_n vdd we_en d8 sae q8 vdd vddp vss load_column
xcol9 wl1 wl2 pre_n vdd we_en d9 sae q9 vdd vddp vss load_column
xcol10 wl1 wl2 pre_n vdd we_en d10 sae q10 vdd vddp vss load_column
xcol11 wl1 wl2 pre_n vdd we_en d11 sae q11 vdd vddp vss load_column
xcol12 wl1 wl2 pre_n vdd we_en d12 sae q12 vdd vddp vss load_column
xcol13 wl1 wl2 pre_n vdd we_en d13 sae q13 vdd vddp vss load_column
xcol14 wl1 wl2 pre_n vdd we_en d14 sae q14 vdd vddp vss load_column
xcol15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n vdd we_en d15 sae q15 vdd vddp vss column
.ends read_path
.include build/sequencer/sky130_fd_sc_hd_cells.spice

* supplies
vsup vdd 0 {vdd}

* clock, 50 MHz, 100 ps edges through 50 ohm
vclk clk_src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclk clk_src clk 50

* reset, released mid-cycle
vrst rst_src 0 pwl(0 0 15n 0 15.1n {vdd})
rrst rst_src rst_n 1k

* inputs through 50 ohm, 100 ps edges, settled half a cycle before their edge
vd_ce d_ce 0 pwl(0n {0*vdd} 20n {0*vdd} 20.1n {1*vdd})
rd_ce d_ce ce 50
vd_we d_we 0 pwl(0n {0*vdd} 20n {0*vdd} 20.1n {1*vdd} 60n {1*vdd} 60.1n {0*vdd})
rd_we d_we we 50
vd_a0 d_a0 0 pwl(0n {0*vdd} 20n {0*vdd} 20.1n {1*vdd} 40n {1*vdd} 40.1n {0*vdd} 60n {0*vdd} 60.1n {1*vdd} 80n {1*vdd} 80.1n {0*vdd} 100n {0*vdd} 100.1n {1*vdd})
rd_a0 d_a0 a0 50
vd_a1 d_a1 0 pwl(0n {0*vdd} 40n {0*vdd} 40.1n {1*vdd} 60n {1*vdd} 60.1n {0*vdd} 80n {0*vdd} 80.1n {1*vdd} 100n {1*vdd} 100.1n {0*vdd})
rd_a1 d_a1 a1 50
vd_a2 d_a2 0 pwl(0n {0*vdd})
rd_a2 d_a2 a2 50
vd_a3 d_a3 0 pwl(0n {0*vdd})
rd_a3 d_a3 a3 50
vd_din0 d_din0 0 pwl(0n {0*vdd} 20n {0*vdd} 20.1n {1*vdd} 40n {1*vdd} 40.1n {0*vdd})
rd_din0 d_din0 din0 50
vd_din1 d_din1 0 pwl(0n {0*vdd} 40n {0*vdd} 40.1n {1*vdd} 60n {1*vdd} 60.1n {0*vdd})
rd_din1 d_din1 din1 50
vd_din2 d_din2 0 pwl(0n {0*vdd} 20n {0*vdd} 20.1n {1*vdd} 40n {1*vdd} 40.1n {0*vdd})
rd_din2 d_din2 din2 50
vd_din3 d_din3 0 pwl(0n {0*vdd} 40n {0*vdd} 40.1n {1*vdd} 60n {1*vdd} 60.1n {0*vdd})
rd_din3 d_din3 din3 50
vd_din4 d_din4 0 pwl(0n {0*vdd} 20n {0*vdd} 20.1n {1*vdd} 40n {1*vdd} 40.1n {0*vdd})
rd_din4 d_din4 din4 50
vd_din5 d_din5 0 pwl(0n {0*vdd} 40n {0*vdd} 40.1n {1*vdd} 60n {1*vdd} 60.1n {0*vdd})
rd_din5 d_din5 din5 50
vd_din6 d_din6 0 pwl(0n {0*vdd} 20n {0*vdd} 20.1n {1*vdd} 40n {1*vdd} 40.1n {0*vdd})
rd_din6 d_din6 din6 50
vd_din7 d_din7 0 pwl(0n {0*vdd} 40n {0*vdd} 40.1n {1*vdd} 60n {1*vdd} 60.1n {0*vdd})
rd_din7 d_din7 din7 50
vd_din8 d_din8 0 pwl(0n {0*vdd} 20n {0*vdd} 20.1n {1*vdd} 40n {1*vdd} 40.1n {0*vdd})
rd_din8 d_din8 din8 50
vd_din9 d_din9 0 pwl(0n {0*vdd} 40n {0*vdd} 40.1n {1*vdd} 60n {1*vdd} 60.1n {0*vdd})
rd_din9 d_din9 din9 50
vd_din10 d_din10 0 pwl(0n {0*vdd} 20n {0*vdd} 20.1n {1*vdd} 40n {1*vdd} 40.1n {0*vdd})
rd_din10 d_din10 din10 50
vd_din11 d_din11 0 pwl(0n {0*vdd} 40n {0*vdd} 40.1n {1*vdd} 60n {1*vdd} 60.1n {0*vdd})
rd_din11 d_din11 din11 50
vd_din12 d_din12 0 pwl(0n {0*vdd} 20n {0*vdd} 20.1n {1*vdd} 40n {1*vdd} 40.1n {0*vdd})
rd_din12 d_din12 din12 50
vd_din13 d_din13 0 pwl(0n {0*vdd} 40n {0*vdd} 40.1n {1*vdd} 60n {1*vdd} 60.1n {0*vdd})
rd_din13 d_din13 din13 50
vd_din14 d_din14 0 pwl(0n {0*vdd} 20n {0*vdd} 20.1n {1*vdd} 40n {1*vdd} 40.1n {0*vdd})
rd_din14 d_din14 din14 50
vd_din15 d_din15 0 pwl(0n {0*vdd} 40n {0*vdd} 40.1n {1*vdd} 60n {1*vdd} 60.1n {0*vdd})
rd_din15 d_din15 din15 50
vd_sleep d_sleep 0 pwl(0n {0*vdd})
rd_sleep d_sleep sleep 50

* dout loads: 10 fF of wire and the reader's flip-flop, through a 0 V meter
* the reader is its D pin, 1.68 fF in the kit's typical Liberty, to keep the run short
vm_dout0 dout0 load0 0
cw_dout0 load0 0 10f
c_reader0 load0 0 1.68f
vm_dout1 dout1 load1 0
cw_dout1 load1 0 10f
c_reader1 load1 0 1.68f
vm_dout2 dout2 load2 0
cw_dout2 load2 0 10f
c_reader2 load2 0 1.68f
vm_dout3 dout3 load3 0
cw_dout3 load3 0 10f
c_reader3 load3 0 1.68f
vm_dout4 dout4 load4 0
cw_dout4 load4 0 10f
c_reader4 load4 0 1.68f
vm_dout5 dout5 load5 0
cw_dout5 load5 0 10f
c_reader5 load5 0 1.68f
vm_dout6 dout6 load6 0
cw_dout6 load6 0 10f
c_reader6 load6 0 1.68f
vm_dout7 dout7 load7 0
cw_dout7 load7 0 10f
c_reader7 load7 0 1.68f
vm_dout8 dout8 load8 0
cw_dout8 load8 0 10f
c_reader8 load8 0 1.68f
vm_dout9 dout9 load9 0
cw_dout9 load9 0 10f
c_reader9 load9 0 1.68f
vm_dout10 dout10 load10 0
cw_dout10 load10 0 10f
c_reader10 load10 0 1.68f
vm_dout11 dout11 load11 0
cw_dout11 load11 0 10f
c_reader11 load11 0 1.68f
vm_dout12 dout12 load12 0
cw_dout12 load12 0 10f
c_reader12 load12 0 1.68f
vm_dout13 dout13 load13 0
cw_dout13 load13 0 10f
c_reader13 load13 0 1.68f
vm_dout14 dout14 load14 0
cw_dout14 load14 0 10f
c_reader14 load14 0 1.68f
vm_dout15 dout15 load15 0
cw_dout15 load15 0 10f
c_reader15 load15 0 1.68f

xdut clk ce we a0 a1 a2 a3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 sleep rst_n ready vdd 0 read_path

.option klu bypass=1

.control
set num_threads=1
optran 0 0 0 100p 2n 0
save clk vdd sleep dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 xdut.sae xdut.wl1 xdut.xcol0.bl xdut.xcol0.blb xdut.xcol1.bl xdut.xcol1.blb xdut.xcol2.bl xdut.xcol2.blb xdut.xcol3.bl xdut.xcol3.blb xdut.xcol4.bl xdut.xcol4.blb xdut.xcol5.bl xdut.xcol5.blb xdut.xcol6.bl xdut.xcol6.blb xdut.xcol7.bl xdut.xcol7.blb xdut.xcol8.bl xdut.xcol8.blb xdut.xcol9.bl xdut.xcol9.blb xdut.xcol10.bl xdut.xcol10.blb xdut.xcol11.bl xdut.xcol11.blb xdut.xcol12.bl xdut.xcol12.blb xdut.xcol13.bl xdut.xcol13.blb xdut.xcol14.bl xdut.xcol14.blb xdut.xcol15.bl xdut.xcol15.blb
tran 0.2n 131n
let half = v(vdd)[0]/2
set halfv = $&half
let matched = 0
meas tran r3b0 find v(dout0) at=89.5n
let matched = matched + (r3b0 gt half)
meas tran r3b1 find v(dout1) at=89.5n
let matched = matched + (r3b1 lt half)
meas tran r3b2 find v(dout2) at=89.5n
let matched = matched + (r3b2 gt half)
meas tran r3b3 find v(dout3) at=89.5n
let matched = matched + (r3b3 lt half)
meas tran r3b4 find v(dout4) at=89.5n
let matched = matched + (r3b4 gt half)
meas tran r3b5 find v(dout5) at=89.5n
let matched = matched + (r3b5 lt half)
meas tran r3b6 find v(dout6) at=89.5n
let matched = matched + (r3b6 gt half)
meas tran r3b7 find v(dout7) at=89.5n
let matched = matched + (r3b7 lt half)
meas tran r3b8 find v(dout8) at=89.5n
let matched = matched + (r3b8 gt half)
meas tran r3b9 find v(dout9) at=89.5n
let matched = matched + (r3b9 lt half)
meas tran r3b10 find v(dout10) at=89.5n
let matched = matched + (r3b10 gt half)
meas tran r3b11 find v(dout11) at=89.5n
let matched = matched + (r3b11 lt half)
meas tran r3b12 find v(dout12) at=89.5n
let matched = matched + (r3b12 gt half)
meas tran r3b13 find v(dout13) at=89.5n
let matched = matched + (r3b13 lt half)
meas tran r3b14 find v(dout14) at=89.5n
let matched = matched + (r3b14 gt half)
meas tran r3b15 find v(dout15) at=89.5n
let matched = matched + (r3b15 lt half)
meas tran r4b0 find v(dout0) at=109.5n
let matched = matched + (r4b0 lt half)
meas tran r4b1 find v(dout1) at=109.5n
let matched = matched + (r4b1 gt half)
meas tran r4b2 find v(dout2) at=109.5n
let matched = matched + (r4b2 lt half)
meas tran r4b3 find v(dout3) at=109.5n
let matched = matched + (r4b3 gt half)
meas tran r4b4 find v(dout4) at=109.5n
let matched = matched + (r4b4 lt half)
meas tran r4b5 find v(dout5) at=109.5n
let matched = matched + (r4b5 gt half)
meas tran r4b6 find v(dout6) at=109.5n
let matched = matched + (r4b6 lt half)
meas tran r4b7 find v(dout7) at=109.5n
let matched = matched + (r4b7 gt half)
meas tran r4b8 find v(dout8) at=109.5n
let matched = matched + (r4b8 lt half)
meas tran r4b9 find v(dout9) at=109.5n
let matched = matched + (r4b9 gt half)
meas tran r4b10 find v(dout10) at=109.5n
let matched = matched + (r4b10 lt half)
meas tran r4b11 find v(dout11) at=109.5n
let matched = matched + (r4b11 gt half)
meas tran r4b12 find v(dout12) at=109.5n
let matched = matched + (r4b12 lt half)
meas tran r4b13 find v(dout13) at=109.5n
let matched = matched + (r4b13 gt half)
meas tran r4b14 find v(dout14) at=109.5n
let matched = matched + (r4b14 lt half)
meas tran r4b15 find v(dout15) at=109.5n
let matched = matched + (r4b15 gt half)
meas tran r5b0 find v(dout0) at=129.5n
let matched = matched + (r5b0 gt half)
meas tran r5b1 find v(dout1) at=129.5n
let matched = matched + (r5b1 lt half)
meas tran r5b2 find v(dout2) at=129.5n
let matched = matched + (r5b2 gt half)
meas tran r5b3 find v(dout3) at=129.5n
let matched = matched + (r5b3 lt half)
meas tran r5b4 find v(dout4) at=129.5n
let matched = matched + (r5b4 gt half)
meas tran r5b5 find v(dout5) at=129.5n
let matched = matched + (r5b5 lt half)
meas tran r5b6 find v(dout6) at=129.5n
let matched = matched + (r5b6 gt half)
meas tran r5b7 find v(dout7) at=129.5n
let matched = matched + (r5b7 lt half)
meas tran r5b8 find v(dout8) at=129.5n
let matched = matched + (r5b8 gt half)
meas tran r5b9 find v(dout9) at=129.5n
let matched = matched + (r5b9 lt half)
meas tran r5b10 find v(dout10) at=129.5n
let matched = matched + (r5b10 gt half)
meas tran r5b11 find v(dout11) at=129.5n
let matched = matched + (r5b11 lt half)
meas tran r5b12 find v(dout12) at=129.5n
let matched = matched + (r5b12 gt half)
meas tran r5b13 find v(dout13) at=129.5n
let matched = matched + (r5b13 lt half)
meas tran r5b14 find v(dout14) at=129.5n
let matched = matched + (r5b14 gt half)
meas tran r5b15 find v(dout15) at=129.5n
let matched = matched + (r5b15 lt half)
let bit_errors = 48 - matched
print bit_errors
let lowv = v(vdd)[0]*0.1
set lowvv = $&lowv
let highv = v(vdd)[0]*0.9
set highvv = $&highv
let split0 = abs(v(xdut.xcol0.bl) - v(xdut.xcol0.blb))
let split1 = abs(v(xdut.xcol1.bl) - v(xdut.xcol1.blb))
let split2 = abs(v(xdut.xcol2.bl) - v(xdut.xcol2.blb))
let split3 = abs(v(xdut.xcol3.bl) - v(xdut.xcol3.blb))
let split4 = abs(v(xdut.xcol4.bl) - v(xdut.xcol4.blb))
let split5 = abs(v(xdut.xcol5.bl) - v(xdut.xcol5.blb))
let split6 = abs(v(xdut.xcol6.bl) - v(xdut.xcol6.blb))
let split7 = abs(v(xdut.xcol7.bl) - v(xdut.xcol7.blb))
let split8 = abs(v(xdut.xcol8.bl) - v(xdut.xcol8.blb))
let split9 = abs(v(xdut.xcol9.bl) - v(xdut.xcol9.blb))
let split10 = abs(v(xdut.xcol10.bl) - v(xdut.xcol10.blb))
let split11 = abs(v(xdut.xcol11.bl) - v(xdut.xcol11.blb))
let split12 = abs(v(xdut.xcol12.bl) - v(xdut.xcol12.blb))
let split13 = abs(v(xdut.xcol13.bl) - v(xdut.xcol13.blb))
let split14 = abs(v(xdut.xcol14.bl) - v(xdut.xcol14.blb))
let split15 = abs(v(xdut.xcol15.bl) - v(xdut.xcol15.blb))
meas tran clk4 when v(clk)=$halfv rise=1 td=89n
meas tran t4b0 when v(dout0)=$lowvv fall=1 td=89n
let latest4b0 = (t4b0 - clk4)
meas tran s4b0 find split0 when v(xdut.sae)=$halfv rise=1 td=89n to=110n
let least4b0 = s4b0
meas tran t4b1 when v(dout1)=$highvv rise=1 td=89n
let latest4b1 = (latest4b0 + (t4b1 - clk4) + abs(latest4b0 - (t4b1 - clk4)))/2
meas tran s4b1 find split1 when v(xdut.sae)=$halfv rise=1 td=89n to=110n
let least4b1 = (least4b0 + s4b1 - abs(least4b0 - s4b1))/2
meas tran t4b2 when v(dout2)=$lowvv fall=1 td=89n
let latest4b2 = (latest4b1 + (t4b2 - clk4) + abs(latest4b1 - (t4b2 - clk4)))/2
meas tran s4b2 find split2 when v(xdut.sae)=$halfv rise=1 td=89n to=110n
let least4b2 = (least4b1 + s4b2 - abs(least4b1 - s4b2))/2
meas tran t4b3 when v(dout3)=$highvv rise=1 td=89n
let latest4b3 = (latest4b2 + (t4b3 - clk4) + abs(latest4b2 - (t4b3 - clk4)))/2
meas tran s4b3 find split3 when v(xdut.sae)=$halfv rise=1 td=89n to=110n
let least4b3 = (least4b2 + s4b3 - abs(least4b2 - s4b3))/2
meas tran t4b4 when v(dout4)=$lowvv fall=1 td=89n
let latest4b4 = (latest4b3 + (t4b4 - clk4) + abs(latest4b3 - (t4b4 - clk4)))/2
meas tran s4b4 find split4 when v(xdut.sae)=$halfv rise=1 td=89n to=110n
let least4b4 = (least4b3 + s4b4 - abs(least4b3 - s4b4))/2
meas tran t4b5 when v(dout5)=$highvv rise=1 td=89n
let latest4b5 = (latest4b4 + (t4b5 - clk4) + abs(latest4b4 - (t4b5 - clk4)))/2
meas tran s4b5 find split5 when v(xdut.sae)=$halfv rise=1 td=89n to=110n
let least4b5 = (least4b4 + s4b5 - abs(least4b4 - s4b5))/2
meas tran t4b6 when v(dout6)=$lowvv fall=1 td=89n
let latest4b6 = (latest4b5 + (t4b6 - clk4) + abs(latest4b5 - (t4b6 - clk4)))/2
meas tran s4b6 find split6 when v(xdut.sae)=$halfv rise=1 td=89n to=110n
let least4b6 = (least4b5 + s4b6 - abs(least4b5 - s4b6))/2
meas tran t4b7 when v(dout7)=$highvv rise=1 td=89n
let latest4b7 = (latest4b6 + (t4b7 - clk4) + abs(latest4b6 - (t4b7 - clk4)))/2
meas tran s4b7 find split7 when v(xdut.sae)=$halfv rise=1 td=89n to=110n
let least4b7 = (least4b6 + s4b7 - abs(least4b6 - s4b7))/2
meas tran t4b8 when v(dout8)=$lowvv fall=1 td=89n
let latest4b8 = (latest4b7 + (t4b8 - clk4) + abs(latest4b7 - (t4b8 - clk4)))/2
meas tran s4b8 find split8 when v(xdut.sae)=$halfv rise=1 td=89n to=110n
let least4b8 = (least4b7 + s4b8 - abs(least4b7 - s4b8))/2
meas tran t4b9 when v(dout9)=$highvv rise=1 td=89n
let latest4b9 = (latest4b8 + (t4b9 - clk4) + abs(latest4b8 - (t4b9 - clk4)))/2
meas tran s4b9 find split9 when v(xdut.sae)=$halfv rise=1 td=89n to=110n
let least4b9 = (least4b8 + s4b9 - abs(least4b8 - s4b9))/2
meas tran t4b10 when v(dout10)=$lowvv fall=1 td=89n
let latest4b10 = (latest4b9 + (t4b10 - clk4) + abs(latest4b9 - (t4b10 - clk4)))/2
meas tran s4b10 find split10 when v(xdut.sae)=$halfv rise=1 td=89n to=110n
let least4b10 = (least4b9 + s4b10 - abs(least4b9 - s4b10))/2
meas tran t4b11 when v(dout11)=$highvv rise=1 td=89n
let latest4b11 = (latest4b10 + (t4b11 - clk4) + abs(latest4b10 - (t4b11 - clk4)))/2
meas tran s4b11 find split11 when v(xdut.sae)=$halfv rise=1 td=89n to=110n
let least4b11 = (least4b10 + s4b11 - abs(least4b10 - s4b11))/2
meas tran t4b12 when v(dout12)=$lowvv fall=1 td=89n
let latest4b12 = (latest4b11 + (t4b12 - clk4) + abs(latest4b11 - (t4b12 - clk4)))/2
meas tran s4b12 find split12 when v(xdut.sae)=$halfv rise=1 td=89n to=110n
let least4b12 = (least4b11 + s4b12 - abs(least4b11 - s4b12))/2
meas tran t4b13 when v(dout13)=$highvv rise=1 td=89n
let latest4b13 = (latest4b12 + (t4b13 - clk4) + abs(latest4b12 - (t4b13 - clk4)))/2
meas tran s4b13 find split13 when v(xdut.sae)=$halfv rise=1 td=89n to=110n
let least4b13 = (least4b12 + s4b13 - abs(least4b12 - s4b13))/2
meas tran t4b14 when v(dout14)=$lowvv fall=1 td=89n
let latest4b14 = (latest4b13 + (t4b14 - clk4) + abs(latest4b13 - (t4b14 - clk4)))/2
meas tran s4b14 find split14 when v(xdut.sae)=$halfv rise=1 td=89n to=110n
let least4b14 = (least4b13 + s4b14 - abs(least4b13 - s4b14))/2
meas tran t4b15 when v(dout15)=$highvv rise=1 td=89n
let latest4b15 = (latest4b14 + (t4b15 - clk4) + abs(latest4b14 - (t4b15 - clk4)))/2
meas tran s4b15 find split15 when v(xdut.sae)=$halfv rise=1 td=89n to=110n
let least4b15 = (least4b14 + s4b15 - abs(least4b14 - s4b15))/2
meas tran clk5 when v(clk)=$halfv rise=1 td=109n
meas tran t5b0 when v(dout0)=$highvv rise=1 td=109n
let latest5b0 = (latest4b15 + (t5b0 - clk5) + abs(latest4b15 - (t5b0 - clk5)))/2
meas tran s5b0 find split0 when v(xdut.sae)=$halfv rise=1 td=109n to=130n
let least5b0 = (least4b15 + s5b0 - abs(least4b15 - s5b0))/2
meas tran t5b1 when v(dout1)=$lowvv fall=1 td=109n
let latest5b1 = (latest5b0 + (t5b1 - clk5) + abs(latest5b0 - (t5b1 - clk5)))/2
meas tran s5b1 find split1 when v(xdut.sae)=$halfv rise=1 td=109n to=130n
let least5b1 = (least5b0 + s5b1 - abs(least5b0 - s5b1))/2
meas tran t5b2 when v(dout2)=$highvv rise=1 td=109n
let latest5b2 = (latest5b1 + (t5b2 - clk5) + abs(latest5b1 - (t5b2 - clk5)))/2
meas tran s5b2 find split2 when v(xdut.sae)=$halfv rise=1 td=109n to=130n
let least5b2 = (least5b1 + s5b2 - abs(least5b1 - s5b2))/2
meas tran t5b3 when v(dout3)=$lowvv fall=1 td=109n
let latest5b3 = (latest5b2 + (t5b3 - clk5) + abs(latest5b2 - (t5b3 - clk5)))/2
meas tran s5b3 find split3 when v(xdut.sae)=$halfv rise=1 td=109n to=130n
let least5b3 = (least5b2 + s5b3 - abs(least5b2 - s5b3))/2
meas tran t5b4 when v(dout4)=$highvv rise=1 td=109n
let latest5b4 = (latest5b3 + (t5b4 - clk5) + abs(latest5b3 - (t5b4 - clk5)))/2
meas tran s5b4 find split4 when v(xdut.sae)=$halfv rise=1 td=109n to=130n
let least5b4 = (least5b3 + s5b4 - abs(least5b3 - s5b4))/2
meas tran t5b5 when v(dout5)=$lowvv fall=1 td=109n
let latest5b5 = (latest5b4 + (t5b5 - clk5) + abs(latest5b4 - (t5b5 - clk5)))/2
meas tran s5b5 find split5 when v(xdut.sae)=$halfv rise=1 td=109n to=130n
let least5b5 = (least5b4 + s5b5 - abs(least5b4 - s5b5))/2
meas tran t5b6 when v(dout6)=$highvv rise=1 td=109n
let latest5b6 = (latest5b5 + (t5b6 - clk5) + abs(latest5b5 - (t5b6 - clk5)))/2
meas tran s5b6 find split6 when v(xdut.sae)=$halfv rise=1 td=109n to=130n
let least5b6 = (least5b5 + s5b6 - abs(least5b5 - s5b6))/2
meas tran t5b7 when v(dout7)=$lowvv fall=1 td=109n
let latest5b7 = (latest5b6 + (t5b7 - clk5) + abs(latest5b6 - (t5b7 - clk5)))/2
meas tran s5b7 find split7 when v(xdut.sae)=$halfv rise=1 td=109n to=130n
let least5b7 = (least5b6 + s5b7 - abs(least5b6 - s5b7))/2
meas tran t5b8 when v(dout8)=$highvv rise=1 td=109n
let latest5b8 = (latest5b7 + (t5b8 - clk5) + abs(latest5b7 - (t5b8 - clk5)))/2
meas tran s5b8 find split8 when v(xdut.sae)=$halfv rise=1 td=109n to=130n
let least5b8 = (least5b7 + s5b8 - abs(least5b7 - s5b8))/2
meas tran t5b9 when v(dout9)=$lowvv fall=1 td=109n
let latest5b9 = (latest5b8 + (t5b9 - clk5) + abs(latest5b8 - (t5b9 - clk5)))/2
meas tran s5b9 find split9 when v(xdut.sae)=$halfv rise=1 td=109n to=130n
let least5b9 = (least5b8 + s5b9 - abs(least5b8 - s5b9))/2
meas tran t5b10 when v(dout10)=$highvv rise=1 td=109n
let latest5b10 = (latest5b9 + (t5b10 - clk5) + abs(latest5b9 - (t5b10 - clk5)))/2
meas tran s5b10 find split10 when v(xdut.sae)=$halfv rise=1 td=109n to=130n
let least5b10 = (least5b9 + s5b10 - abs(least5b9 - s5b10))/2
meas tran t5b11 when v(dout11)=$lowvv fall=1 td=109n
let latest5b11 = (latest5b10 + (t5b11 - clk5) + abs(latest5b10 - (t5b11 - clk5)))/2
meas tran s5b11 find split11 when v(xdut.sae)=$halfv rise=1 td=109n to=130n
let least5b11 = (least5b10 + s5b11 - abs(least5b10 - s5b11))/2
meas tran t5b12 when v(dout12)=$highvv rise=1 td=109n
let latest5b12 = (latest5b11 + (t5b12 - clk5) + abs(latest5b11 - (t5b12 - clk5)))/2
meas tran s5b12 find split12 when v(xdut.sae)=$halfv rise=1 td=109n to=130n
let least5b12 = (least5b11 + s5b12 - abs(least5b11 - s5b12))/2
meas tran t5b13 when v(dout13)=$lowvv fall=1 td=109n
let latest5b13 = (latest5b12 + (t5b13 - clk5) + abs(latest5b12 - (t5b13 - clk5)))/2
meas tran s5b13 find split13 when v(xdut.sae)=$halfv rise=1 td=109n to=130n
let least5b13 = (least5b12 + s5b13 - abs(least5b12 - s5b13))/2
meas tran t5b14 when v(dout14)=$highvv rise=1 td=109n
let latest5b14 = (latest5b13 + (t5b14 - clk5) + abs(latest5b13 - (t5b14 - clk5)))/2
meas tran s5b14 find split14 when v(xdut.sae)=$halfv rise=1 td=109n to=130n
let least5b14 = (least5b13 + s5b14 - abs(least5b13 - s5b14))/2
meas tran t5b15 when v(dout15)=$lowvv fall=1 td=109n
let latest5b15 = (latest5b14 + (t5b15 - clk5) + abs(latest5b14 - (t5b15 - clk5)))/2
meas tran s5b15 find split15 when v(xdut.sae)=$halfv rise=1 td=109n to=130n
let least5b15 = (least5b14 + s5b15 - abs(least5b14 - s5b15))/2
let access_ns = latest5b15*1e9
let bitline_split_mv = least5b15*1e3
print access_ns bitline_split_mv
meas tran wl_up when v(xdut.wl1)=$halfv rise=1 td=109n
meas tran sae_up when v(xdut.sae)=$halfv rise=1 td=109n
let wl_sae_ns = (sae_up - wl_up)*1e9
print wl_sae_ns
meas tran bl_low min v(xdut.xcol15.bl) from=70n to=130n
meas tran blb_low min v(xdut.xcol15.blb) from=70n to=130n
let bitline_swing_mv = (v(vdd)[0] - (bl_low + blb_low - abs(bl_low - blb_low))/2)*1e3
print bitline_swing_mv
.endc
.end
