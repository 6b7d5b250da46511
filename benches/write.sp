* write under mismatch, both data values (typed out by benches/generate.py)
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
vd_we d_we 0 pwl(0n {0*vdd} 20n {0*vdd} 20.1n {1*vdd} 60n {1*vdd} 60.1n {0*vdd} 80n {0*vdd} 80.1n {1*vdd} 100n {1*vdd} 100.1n {0*vdd})
rd_we d_we we 50
vd_a0 d_a0 0 pwl(0n {0*vdd} 20n {0*vdd} 20.1n {1*vdd})
rd_a0 d_a0 a0 50
vd_a1 d_a1 0 pwl(0n {0*vdd})
rd_a1 d_a1 a1 50
vd_a2 d_a2 0 pwl(0n {0*vdd})
rd_a2 d_a2 a2 50
vd_a3 d_a3 0 pwl(0n {0*vdd})
rd_a3 d_a3 a3 50
vd_din0 d_din0 0 pwl(0n {0*vdd} 20n {0*vdd} 20.1n {1*vdd} 40n {1*vdd} 40.1n {0*vdd} 80n {0*vdd} 80.1n {1*vdd} 100n {1*vdd} 100.1n {0*vdd})
rd_din0 d_din0 din0 50
vd_din1 d_din1 0 pwl(0n {0*vdd} 40n {0*vdd} 40.1n {1*vdd} 60n {1*vdd} 60.1n {0*vdd})
rd_din1 d_din1 din1 50
vd_din2 d_din2 0 pwl(0n {0*vdd} 20n {0*vdd} 20.1n {1*vdd} 40n {1*vdd} 40.1n {0*vdd} 80n {0*vdd} 80.1n {1*vdd} 100n {1*vdd} 100.1n {0*vdd})
rd_din2 d_din2 din2 50
vd_din3 d_din3 0 pwl(0n {0*vdd} 40n {0*vdd} 40.1n {1*vdd} 60n {1*vdd} 60.1n {0*vdd})
rd_din3 d_din3 din3 50
vd_din4 d_din4 0 pwl(0n {0*vdd} 20n {0*vdd} 20.1n {1*vdd} 40n {1*vdd} 40.1n {0*vdd} 80n {0*vdd} 80.1n {1*vdd} 100n {1*vdd} 100.1n {0*vdd})
rd_din4 d_din4 din4 50
vd_din5 d_din5 0 pwl(0n {0*vdd} 40n {0*vdd} 40.1n {1*vdd} 60n {1*vdd} 60.1n {0*vdd})
rd_din5 d_din5 din5 50
vd_din6 d_din6 0 pwl(0n {0*vdd} 20n {0*vdd} 20.1n {1*vdd} 40n {1*vdd} 40.1n {0*vdd} 80n {0*vdd} 80.1n {1*vdd} 100n {1*vdd} 100.1n {0*vdd})
rd_din6 d_din6 din6 50
vd_din7 d_din7 0 pwl(0n {0*vdd} 40n {0*vdd} 40.1n {1*vdd} 60n {1*vdd} 60.1n {0*vdd})
rd_din7 d_din7 din7 50
vd_din8 d_din8 0 pwl(0n {0*vdd} 20n {0*vdd} 20.1n {1*vdd} 40n {1*vdd} 40.1n {0*vdd} 80n {0*vdd} 80.1n {1*vdd} 100n {1*vdd} 100.1n {0*vdd})
rd_din8 d_din8 din8 50
vd_din9 d_din9 0 pwl(0n {0*vdd} 40n {0*vdd} 40.1n {1*vdd} 60n {1*vdd} 60.1n {0*vdd})
rd_din9 d_din9 din9 50
vd_din10 d_din10 0 pwl(0n {0*vdd} 20n {0*vdd} 20.1n {1*vdd} 40n {1*vdd} 40.1n {0*vdd} 80n {0*vdd} 80.1n {1*vdd} 100n {1*vdd} 100.1n {0*vdd})
rd_din10 d_din10 din10 50
vd_din11 d_din11 0 pwl(0n {0*vdd} 40n {0*vdd} 40.1n {1*vdd} 60n {1*vdd} 60.1n {0*vdd})
rd_din11 d_din11 din11 50
vd_din12 d_din12 0 pwl(0n {0*vdd} 20n {0*vdd} 20.1n {1*vdd} 40n {1*vdd} 40.1n {0*vdd} 80n {0*vdd} 80.1n {1*vdd} 100n {1*vdd} 100.1n {0*vdd})
rd_din12 d_din12 din12 50
vd_din13 d_din13 0 pwl(0n {0*vdd} 40n {0*vdd} 40.1n {1*vdd} 60n {1*vdd} 60.1n {0*vdd})
rd_din13 d_din13 din13 50
vd_din14 d_din14 0 pwl(0n {0*vdd} 20n {0*vdd} 20.1n {1*vdd} 40n {1*vdd} 40.1n {0*vdd} 80n {0*vdd} 80.1n {1*vdd} 100n {1*vdd} 100.1n {0*vdd})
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
save clk vdd sleep dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 xdut.wl1 xdut.xcol0.xa.q xdut.xcol0.xa.qb xdut.xcol1.xa.q xdut.xcol1.xa.qb xdut.xcol2.xa.q xdut.xcol2.xa.qb xdut.xcol3.xa.q xdut.xcol3.xa.qb xdut.xcol4.xa.q xdut.xcol4.xa.qb xdut.xcol5.xa.q xdut.xcol5.xa.qb xdut.xcol6.xa.q xdut.xcol6.xa.qb xdut.xcol7.xa.q xdut.xcol7.xa.qb xdut.xcol8.xa.q xdut.xcol8.xa.qb xdut.xcol9.xa.q xdut.xcol9.xa.qb xdut.xcol10.xa.q xdut.xcol10.xa.qb xdut.xcol11.xa.q xdut.xcol11.xa.qb xdut.xcol12.xa.q xdut.xcol12.xa.qb xdut.xcol13.xa.q xdut.xcol13.xa.qb xdut.xcol14.xa.q xdut.xcol14.xa.qb xdut.xcol15.xcell1_q xdut.xcol15.xcell1_qb
tran 0.2n 131n
let half = v(vdd)[0]/2
set halfv = $&half
let matched = 0
meas tran r3b0 find v(dout0) at=89.5n
let matched = matched + (r3b0 lt half)
meas tran r3b1 find v(dout1) at=89.5n
let matched = matched + (r3b1 gt half)
meas tran r3b2 find v(dout2) at=89.5n
let matched = matched + (r3b2 lt half)
meas tran r3b3 find v(dout3) at=89.5n
let matched = matched + (r3b3 gt half)
meas tran r3b4 find v(dout4) at=89.5n
let matched = matched + (r3b4 lt half)
meas tran r3b5 find v(dout5) at=89.5n
let matched = matched + (r3b5 gt half)
meas tran r3b6 find v(dout6) at=89.5n
let matched = matched + (r3b6 lt half)
meas tran r3b7 find v(dout7) at=89.5n
let matched = matched + (r3b7 gt half)
meas tran r3b8 find v(dout8) at=89.5n
let matched = matched + (r3b8 lt half)
meas tran r3b9 find v(dout9) at=89.5n
let matched = matched + (r3b9 gt half)
meas tran r3b10 find v(dout10) at=89.5n
let matched = matched + (r3b10 lt half)
meas tran r3b11 find v(dout11) at=89.5n
let matched = matched + (r3b11 gt half)
meas tran r3b12 find v(dout12) at=89.5n
let matched = matched + (r3b12 lt half)
meas tran r3b13 find v(dout13) at=89.5n
let matched = matched + (r3b13 gt half)
meas tran r3b14 find v(dout14) at=89.5n
let matched = matched + (r3b14 lt half)
meas tran r3b15 find v(dout15) at=89.5n
let matched = matched + (r3b15 gt half)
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
let bit_errors = 32 - matched
print bit_errors
meas tran wl_fall2 when v(xdut.wl1)=$halfv fall=1 td=49n
let df2b0 = v(xdut.xcol0.xa.q) - v(xdut.xcol0.xa.qb)
meas tran f2b0 when df2b0=0 cross=1 td=49n to=70n
let least2b0 = (wl_fall2 - f2b0)
let df2b1 = v(xdut.xcol1.xa.q) - v(xdut.xcol1.xa.qb)
meas tran f2b1 when df2b1=0 cross=1 td=49n to=70n
let least2b1 = (least2b0 + (wl_fall2 - f2b1) - abs(least2b0 - (wl_fall2 - f2b1)))/2
let df2b2 = v(xdut.xcol2.xa.q) - v(xdut.xcol2.xa.qb)
meas tran f2b2 when df2b2=0 cross=1 td=49n to=70n
let least2b2 = (least2b1 + (wl_fall2 - f2b2) - abs(least2b1 - (wl_fall2 - f2b2)))/2
let df2b3 = v(xdut.xcol3.xa.q) - v(xdut.xcol3.xa.qb)
meas tran f2b3 when df2b3=0 cross=1 td=49n to=70n
let least2b3 = (least2b2 + (wl_fall2 - f2b3) - abs(least2b2 - (wl_fall2 - f2b3)))/2
let df2b4 = v(xdut.xcol4.xa.q) - v(xdut.xcol4.xa.qb)
meas tran f2b4 when df2b4=0 cross=1 td=49n to=70n
let least2b4 = (least2b3 + (wl_fall2 - f2b4) - abs(least2b3 - (wl_fall2 - f2b4)))/2
let df2b5 = v(xdut.xcol5.xa.q) - v(xdut.xcol5.xa.qb)
meas tran f2b5 when df2b5=0 cross=1 td=49n to=70n
let least2b5 = (least2b4 + (wl_fall2 - f2b5) - abs(least2b4 - (wl_fall2 - f2b5)))/2
let df2b6 = v(xdut.xcol6.xa.q) - v(xdut.xcol6.xa.qb)
meas tran f2b6 when df2b6=0 cross=1 td=49n to=70n
let least2b6 = (least2b5 + (wl_fall2 - f2b6) - abs(least2b5 - (wl_fall2 - f2b6)))/2
let df2b7 = v(xdut.xcol7.xa.q) - v(xdut.xcol7.xa.qb)
meas tran f2b7 when df2b7=0 cross=1 td=49n to=70n
let least2b7 = (least2b6 + (wl_fall2 - f2b7) - abs(least2b6 - (wl_fall2 - f2b7)))/2
let df2b8 = v(xdut.xcol8.xa.q) - v(xdut.xcol8.xa.qb)
meas tran f2b8 when df2b8=0 cross=1 td=49n to=70n
let least2b8 = (least2b7 + (wl_fall2 - f2b8) - abs(least2b7 - (wl_fall2 - f2b8)))/2
let df2b9 = v(xdut.xcol9.xa.q) - v(xdut.xcol9.xa.qb)
meas tran f2b9 when df2b9=0 cross=1 td=49n to=70n
let least2b9 = (least2b8 + (wl_fall2 - f2b9) - abs(least2b8 - (wl_fall2 - f2b9)))/2
let df2b10 = v(xdut.xcol10.xa.q) - v(xdut.xcol10.xa.qb)
meas tran f2b10 when df2b10=0 cross=1 td=49n to=70n
let least2b10 = (least2b9 + (wl_fall2 - f2b10) - abs(least2b9 - (wl_fall2 - f2b10)))/2
let df2b11 = v(xdut.xcol11.xa.q) - v(xdut.xcol11.xa.qb)
meas tran f2b11 when df2b11=0 cross=1 td=49n to=70n
let least2b11 = (least2b10 + (wl_fall2 - f2b11) - abs(least2b10 - (wl_fall2 - f2b11)))/2
let df2b12 = v(xdut.xcol12.xa.q) - v(xdut.xcol12.xa.qb)
meas tran f2b12 when df2b12=0 cross=1 td=49n to=70n
let least2b12 = (least2b11 + (wl_fall2 - f2b12) - abs(least2b11 - (wl_fall2 - f2b12)))/2
let df2b13 = v(xdut.xcol13.xa.q) - v(xdut.xcol13.xa.qb)
meas tran f2b13 when df2b13=0 cross=1 td=49n to=70n
let least2b13 = (least2b12 + (wl_fall2 - f2b13) - abs(least2b12 - (wl_fall2 - f2b13)))/2
let df2b14 = v(xdut.xcol14.xa.q) - v(xdut.xcol14.xa.qb)
meas tran f2b14 when df2b14=0 cross=1 td=49n to=70n
let least2b14 = (least2b13 + (wl_fall2 - f2b14) - abs(least2b13 - (wl_fall2 - f2b14)))/2
let df2b15 = v(xdut.xcol15.xcell1_q) - v(xdut.xcol15.xcell1_qb)
meas tran f2b15 when df2b15=0 cross=1 td=49n to=70n
let least2b15 = (least2b14 + (wl_fall2 - f2b15) - abs(least2b14 - (wl_fall2 - f2b15)))/2
meas tran wl_fall4 when v(xdut.wl1)=$halfv fall=1 td=89n
let df4b0 = v(xdut.xcol0.xa.q) - v(xdut.xcol0.xa.qb)
meas tran f4b0 when df4b0=0 cross=1 td=89n to=110n
let least4b0 = (least2b15 + (wl_fall4 - f4b0) - abs(least2b15 - (wl_fall4 - f4b0)))/2
let df4b1 = v(xdut.xcol1.xa.q) - v(xdut.xcol1.xa.qb)
meas tran f4b1 when df4b1=0 cross=1 td=89n to=110n
let least4b1 = (least4b0 + (wl_fall4 - f4b1) - abs(least4b0 - (wl_fall4 - f4b1)))/2
let df4b2 = v(xdut.xcol2.xa.q) - v(xdut.xcol2.xa.qb)
meas tran f4b2 when df4b2=0 cross=1 td=89n to=110n
let least4b2 = (least4b1 + (wl_fall4 - f4b2) - abs(least4b1 - (wl_fall4 - f4b2)))/2
let df4b3 = v(xdut.xcol3.xa.q) - v(xdut.xcol3.xa.qb)
meas tran f4b3 when df4b3=0 cross=1 td=89n to=110n
let least4b3 = (least4b2 + (wl_fall4 - f4b3) - abs(least4b2 - (wl_fall4 - f4b3)))/2
let df4b4 = v(xdut.xcol4.xa.q) - v(xdut.xcol4.xa.qb)
meas tran f4b4 when df4b4=0 cross=1 td=89n to=110n
let least4b4 = (least4b3 + (wl_fall4 - f4b4) - abs(least4b3 - (wl_fall4 - f4b4)))/2
let df4b5 = v(xdut.xcol5.xa.q) - v(xdut.xcol5.xa.qb)
meas tran f4b5 when df4b5=0 cross=1 td=89n to=110n
let least4b5 = (least4b4 + (wl_fall4 - f4b5) - abs(least4b4 - (wl_fall4 - f4b5)))/2
let df4b6 = v(xdut.xcol6.xa.q) - v(xdut.xcol6.xa.qb)
meas tran f4b6 when df4b6=0 cross=1 td=89n to=110n
let least4b6 = (least4b5 + (wl_fall4 - f4b6) - abs(least4b5 - (wl_fall4 - f4b6)))/2
let df4b7 = v(xdut.xcol7.xa.q) - v(xdut.xcol7.xa.qb)
meas tran f4b7 when df4b7=0 cross=1 td=89n to=110n
let least4b7 = (least4b6 + (wl_fall4 - f4b7) - abs(least4b6 - (wl_fall4 - f4b7)))/2
let df4b8 = v(xdut.xcol8.xa.q) - v(xdut.xcol8.xa.qb)
meas tran f4b8 when df4b8=0 cross=1 td=89n to=110n
let least4b8 = (least4b7 + (wl_fall4 - f4b8) - abs(least4b7 - (wl_fall4 - f4b8)))/2
let df4b9 = v(xdut.xcol9.xa.q) - v(xdut.xcol9.xa.qb)
meas tran f4b9 when df4b9=0 cross=1 td=89n to=110n
let least4b9 = (least4b8 + (wl_fall4 - f4b9) - abs(least4b8 - (wl_fall4 - f4b9)))/2
let df4b10 = v(xdut.xcol10.xa.q) - v(xdut.xcol10.xa.qb)
meas tran f4b10 when df4b10=0 cross=1 td=89n to=110n
let least4b10 = (least4b9 + (wl_fall4 - f4b10) - abs(least4b9 - (wl_fall4 - f4b10)))/2
let df4b11 = v(xdut.xcol11.xa.q) - v(xdut.xcol11.xa.qb)
meas tran f4b11 when df4b11=0 cross=1 td=89n to=110n
let least4b11 = (least4b10 + (wl_fall4 - f4b11) - abs(least4b10 - (wl_fall4 - f4b11)))/2
let df4b12 = v(xdut.xcol12.xa.q) - v(xdut.xcol12.xa.qb)
meas tran f4b12 when df4b12=0 cross=1 td=89n to=110n
let least4b12 = (least4b11 + (wl_fall4 - f4b12) - abs(least4b11 - (wl_fall4 - f4b12)))/2
let df4b13 = v(xdut.xcol13.xa.q) - v(xdut.xcol13.xa.qb)
meas tran f4b13 when df4b13=0 cross=1 td=89n to=110n
let least4b13 = (least4b12 + (wl_fall4 - f4b13) - abs(least4b12 - (wl_fall4 - f4b13)))/2
let df4b14 = v(xdut.xcol14.xa.q) - v(xdut.xcol14.xa.qb)
meas tran f4b14 when df4b14=0 cross=1 td=89n to=110n
let least4b14 = (least4b13 + (wl_fall4 - f4b14) - abs(least4b13 - (wl_fall4 - f4b14)))/2
let df4b15 = v(xdut.xcol15.xcell1_q) - v(xdut.xcol15.xcell1_qb)
meas tran f4b15 when df4b15=0 cross=1 td=89n to=110n
let least4b15 = (least4b14 + (wl_fall4 - f4b15) - abs(least4b14 - (wl_fall4 - f4b15)))/2
let flip_margin_ns = least4b15*1e9
print flip_margin_ns
.endc
.end
