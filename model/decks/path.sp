* model block bench: clock to wordline, replica trip to sae, sense amplifier and output
.include build/sequencer/sky130_fd_sc_hd_cells.spice

* supplies
vsup vdd 0 {vdd}

* clock, rising edges at 10 ns and 30 ns, 100 ps edges through 50 ohm
vclk clk_src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclk clk_src clk 50

* reads of word 1, inputs settled long before the edges
vce ce_src 0 {vdd}
rce ce_src ce 50
va0 a0_src 0 {vdd}
ra0 a0_src a0 50

* periphery, active: clock gate open, header on, clamps off
xgate clk vdd 0 0 vdd vdd pclk sky130_fd_sc_hd__dlclkp_4
xheader 0 0 vdd vddp header
xcontrol pclk ce 0 a0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rtrip rwl 0 al0 al1 al2 al3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 wl_en pre_n we_en sae cut ld ld_n vddp vdd 0 control
xdecoder al0 al1 al2 al3 wl_en cut 0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vddp vdd 0 row_decoder
xreplica wl_en pre_n 0 rtrip rwl vdd vddp 0 replica
xclamps we_en 0 0 clamps

* loads of the selected row and of the column controls, bitlines held at vdd
xrow0 vdd vdd wl1 vdd 0 bitcell
xrow1 vdd vdd wl1 vdd 0 bitcell
xrow2 vdd vdd wl1 vdd 0 bitcell
xrow3 vdd vdd wl1 vdd 0 bitcell
xrow4 vdd vdd wl1 vdd 0 bitcell
xrow5 vdd vdd wl1 vdd 0 bitcell
xrow6 vdd vdd wl1 vdd 0 bitcell
xrow7 vdd vdd wl1 vdd 0 bitcell
xrow8 vdd vdd wl1 vdd 0 bitcell
xrow9 vdd vdd wl1 vdd 0 bitcell
xrow10 vdd vdd wl1 vdd 0 bitcell
xrow11 vdd vdd wl1 vdd 0 bitcell
xrow12 vdd vdd wl1 vdd 0 bitcell
xrow13 vdd vdd wl1 vdd 0 bitcell
xrow14 vdd vdd wl1 vdd 0 bitcell
xrow15 vdd vdd wl1 vdd 0 bitcell
xpre0 vdd vdd pre_n vdd precharge
xpre1 vdd vdd pre_n vdd precharge
xpre2 vdd vdd pre_n vdd precharge
xpre3 vdd vdd pre_n vdd precharge
xpre4 vdd vdd pre_n vdd precharge
xpre5 vdd vdd pre_n vdd precharge
xpre6 vdd vdd pre_n vdd precharge
xpre7 vdd vdd pre_n vdd precharge
xpre8 vdd vdd pre_n vdd precharge
xpre9 vdd vdd pre_n vdd precharge
xpre10 vdd vdd pre_n vdd precharge
xpre11 vdd vdd pre_n vdd precharge
xpre12 vdd vdd pre_n vdd precharge
xpre13 vdd vdd pre_n vdd precharge
xpre14 vdd vdd pre_n vdd precharge
xpre15 vdd vdd pre_n vdd precharge

* The 16 sense amplifiers on sae, each bitline pair through 50 ohm. Two reads: the
* first gives every bit the other value, and in the second, measured, one side of
* each pair stays at vdd while the other falls at the model's bitline slew from
* the wordline's rise. Even bits read a 1 and odd bits a 0 in the second read.
.subckt sensed_bit bl_src blb_src sae q vddp vdd vss
rbl bl_src bl 50
rblb blb_src blb 50
xsense bl blb sae q vddp vdd vss sense_amp
.ends sensed_bit
vfirst first 0 pwl(0 {vdd} 10.5n {vdd} 11n {vdd - 0.5} 18n {vdd - 0.5} 18.5n {vdd})
vsecond second 0 pwl(0 {vdd} 30.5n {vdd} 31.5n {vdd - slew})
xbit0 first second sae q0 vddp vdd 0 sensed_bit
xbit1 second first sae q1 vddp vdd 0 sensed_bit
xbit2 first second sae q2 vddp vdd 0 sensed_bit
xbit3 second first sae q3 vddp vdd 0 sensed_bit
xbit4 first second sae q4 vddp vdd 0 sensed_bit
xbit5 second first sae q5 vddp vdd 0 sensed_bit
xbit6 first second sae q6 vddp vdd 0 sensed_bit
xbit7 second first sae q7 vddp vdd 0 sensed_bit
xbit8 first second sae q8 vddp vdd 0 sensed_bit
xbit9 second first sae q9 vddp vdd 0 sensed_bit
xbit10 first second sae q10 vddp vdd 0 sensed_bit
xbit11 second first sae q11 vddp vdd 0 sensed_bit
xbit12 first second sae q12 vddp vdd 0 sensed_bit
xbit13 second first sae q13 vddp vdd 0 sensed_bit
xbit14 first second sae q14 vddp vdd 0 sensed_bit
xbit15 second first sae q15 vddp vdd 0 sensed_bit

* output bits; each dout carries 10 fF of wire and the reader flip-flop's D pin, 1.68 fF
xout0 q0 ld ld_n 0 0 dout0 vddp vdd 0 output_bit
xout1 q1 ld ld_n 0 0 dout1 vddp vdd 0 output_bit
xout2 q2 ld ld_n 0 0 dout2 vddp vdd 0 output_bit
xout3 q3 ld ld_n 0 0 dout3 vddp vdd 0 output_bit
xout4 q4 ld ld_n 0 0 dout4 vddp vdd 0 output_bit
xout5 q5 ld ld_n 0 0 dout5 vddp vdd 0 output_bit
xout6 q6 ld ld_n 0 0 dout6 vddp vdd 0 output_bit
xout7 q7 ld ld_n 0 0 dout7 vddp vdd 0 output_bit
xout8 q8 ld ld_n 0 0 dout8 vddp vdd 0 output_bit
xout9 q9 ld ld_n 0 0 dout9 vddp vdd 0 output_bit
xout10 q10 ld ld_n 0 0 dout10 vddp vdd 0 output_bit
xout11 q11 ld ld_n 0 0 dout11 vddp vdd 0 output_bit
xout12 q12 ld ld_n 0 0 dout12 vddp vdd 0 output_bit
xout13 q13 ld ld_n 0 0 dout13 vddp vdd 0 output_bit
xout14 q14 ld ld_n 0 0 dout14 vddp vdd 0 output_bit
xout15 q15 ld ld_n 0 0 dout15 vddp vdd 0 output_bit
cw0 dout0 0 11.68f
cw1 dout1 0 11.68f
cw2 dout2 0 11.68f
cw3 dout3 0 11.68f
cw4 dout4 0 11.68f
cw5 dout5 0 11.68f
cw6 dout6 0 11.68f
cw7 dout7 0 11.68f
cw8 dout8 0 11.68f
cw9 dout9 0 11.68f
cw10 dout10 0 11.68f
cw11 dout11 0 11.68f
cw12 dout12 0 11.68f
cw13 dout13 0 11.68f
cw14 dout14 0 11.68f
cw15 dout15 0 11.68f

* the replica's trip level on rbl, from the array bench, and the bitline slew, V/ns
.param v_trip = 0.9 slew = 1
.csparam trip_level = {v_trip}
.csparam bitline_slew = {slew}
.csparam supply = {vdd}

.option klu bypass=1

.control
set num_threads=1
optran 0 0 0 100p 2n 0
save clk wl1 rwl xreplica.rbl rtrip sae ld vdd q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
let half = supply/2
let low = supply*0.1
let high = supply*0.9
set halfv = $&half
set lowv = $&low
set highv = $&high
set tripv = $&trip_level

* first run, to the first read only: the second read's wordline rises one
* period after the first one's
tran 20p 11.5n
meas tran first_wordline when v(wl1)=$halfv rise=1 td=9n
let start = first_wordline + 20e-9

* second run: the bitlines fall from there, 1 V at most
let finish = start + 1e-9/bitline_slew
let bottom = supply - 1
alter @vsecond[pwl] = [ 0 $&supply $&start $&supply $&finish $&bottom ]
tran 20p 34n
meas tran clk_edge when v(clk)=$halfv rise=1 td=29n
meas tran wordline_low when v(wl1)=$lowv rise=1 td=29n
meas tran wordline when v(wl1)=$halfv rise=1 td=29n
meas tran wordline_high when v(wl1)=$highv rise=1 td=29n
meas tran replica_low when v(rwl)=$lowv rise=1 td=29n
meas tran replica_wordline when v(rwl)=$halfv rise=1 td=29n
meas tran replica_high when v(rwl)=$highv rise=1 td=29n
meas tran trip when v(xreplica.rbl)=$tripv fall=1 td=29n
meas tran sae_low when v(sae)=$lowv rise=1 td=29n
meas tran sae_half when v(sae)=$halfv rise=1 td=29n
meas tran sae_high when v(sae)=$highv rise=1 td=29n
meas tran load when v(ld)=$halfv rise=1 td=29n
meas tran q0_edge when v(q0)=$halfv rise=1 td=30n
meas tran dout0_edge when v(dout0)=$highv rise=1 td=30n
meas tran q1_edge when v(q1)=$halfv fall=1 td=30n
meas tran dout1_edge when v(dout1)=$lowv fall=1 td=30n
meas tran q2_edge when v(q2)=$halfv rise=1 td=30n
meas tran dout2_edge when v(dout2)=$highv rise=1 td=30n
meas tran q3_edge when v(q3)=$halfv fall=1 td=30n
meas tran dout3_edge when v(dout3)=$lowv fall=1 td=30n
meas tran q4_edge when v(q4)=$halfv rise=1 td=30n
meas tran dout4_edge when v(dout4)=$highv rise=1 td=30n
meas tran q5_edge when v(q5)=$halfv fall=1 td=30n
meas tran dout5_edge when v(dout5)=$lowv fall=1 td=30n
meas tran q6_edge when v(q6)=$halfv rise=1 td=30n
meas tran dout6_edge when v(dout6)=$highv rise=1 td=30n
meas tran q7_edge when v(q7)=$halfv fall=1 td=30n
meas tran dout7_edge when v(dout7)=$lowv fall=1 td=30n
meas tran q8_edge when v(q8)=$halfv rise=1 td=30n
meas tran dout8_edge when v(dout8)=$highv rise=1 td=30n
meas tran q9_edge when v(q9)=$halfv fall=1 td=30n
meas tran dout9_edge when v(dout9)=$lowv fall=1 td=30n
meas tran q10_edge when v(q10)=$halfv rise=1 td=30n
meas tran dout10_edge when v(dout10)=$highv rise=1 td=30n
meas tran q11_edge when v(q11)=$halfv fall=1 td=30n
meas tran dout11_edge when v(dout11)=$lowv fall=1 td=30n
meas tran q12_edge when v(q12)=$halfv rise=1 td=30n
meas tran dout12_edge when v(dout12)=$highv rise=1 td=30n
meas tran q13_edge when v(q13)=$halfv fall=1 td=30n
meas tran dout13_edge when v(dout13)=$lowv fall=1 td=30n
meas tran q14_edge when v(q14)=$halfv rise=1 td=30n
meas tran dout14_edge when v(dout14)=$highv rise=1 td=30n
meas tran q15_edge when v(q15)=$halfv fall=1 td=30n
meas tran dout15_edge when v(dout15)=$lowv fall=1 td=30n
.endc
.end
