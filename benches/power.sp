* average supply power, alternating read and write (typed out by benches/generate.py)
.include cells/column.spice
.include cells/linestore.spice
.include build/sequencer/sky130_fd_sc_hd_cells.spice

* supplies; the bench's own flip-flops run from vbench
vsup vdd 0 {vdd}
vbench vbench 0 {vdd}

* clock, 50 MHz, 100 ps edges through 50 ohm
vclk clk_src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclk clk_src clk 50

* reset, released mid-cycle
vrst rst_src 0 pwl(0 0 15n 0 15.1n {vdd})
rrst rst_src rst_n 1k

* inputs from the pipeline's flip-flops on clk
vd_sleep d_sleep 0 pwl(0n {0*vdd})
xff_sleep clk d_sleep 0 0 vbench vbench sleep sky130_fd_sc_hd__dfxtp_1
* inputs through 50 ohm, 100 ps edges, settled half a cycle before their edge
vd_ce d_ce 0 pwl(0n {0*vdd} 140n {0*vdd} 140.1n {1*vdd} 460n {1*vdd} 460.1n {0*vdd})
rd_ce d_ce ce 50
vd_we d_we 0 pwl(0n {0*vdd} 140n {0*vdd} 140.1n {1*vdd} 160n {1*vdd} 160.1n {0*vdd} 180n {0*vdd} 180.1n {1*vdd} 200n {1*vdd} 200.1n {0*vdd} 220n {0*vdd} 220.1n {1*vdd} 240n {1*vdd} 240.1n {0*vdd} 260n {0*vdd} 260.1n {1*vdd} 280n {1*vdd} 280.1n {0*vdd} 300n {0*vdd} 300.1n {1*vdd} 320n {1*vdd} 320.1n {0*vdd} 340n {0*vdd} 340.1n {1*vdd} 360n {1*vdd} 360.1n {0*vdd} 380n {0*vdd} 380.1n {1*vdd} 400n {1*vdd} 400.1n {0*vdd} 420n {0*vdd} 420.1n {1*vdd} 440n {1*vdd} 440.1n {0*vdd})
rd_we d_we we 50
vd_a0 d_a0 0 pwl(0n {0*vdd} 180n {0*vdd} 180.1n {1*vdd} 220n {1*vdd} 220.1n {0*vdd} 260n {0*vdd} 260.1n {1*vdd} 300n {1*vdd} 300.1n {0*vdd} 340n {0*vdd} 340.1n {1*vdd} 380n {1*vdd} 380.1n {0*vdd} 420n {0*vdd} 420.1n {1*vdd} 460n {1*vdd} 460.1n {0*vdd})
rd_a0 d_a0 a0 50
vd_a1 d_a1 0 pwl(0n {0*vdd})
rd_a1 d_a1 a1 50
vd_a2 d_a2 0 pwl(0n {0*vdd})
rd_a2 d_a2 a2 50
vd_a3 d_a3 0 pwl(0n {0*vdd})
rd_a3 d_a3 a3 50
vd_din0 d_din0 0 pwl(0n {0*vdd} 140n {0*vdd} 140.1n {1*vdd} 160n {1*vdd} 160.1n {0*vdd} 260n {0*vdd} 260.1n {1*vdd} 280n {1*vdd} 280.1n {0*vdd} 300n {0*vdd} 300.1n {1*vdd} 320n {1*vdd} 320.1n {0*vdd} 420n {0*vdd} 420.1n {1*vdd} 440n {1*vdd} 440.1n {0*vdd})
rd_din0 d_din0 din0 50
vd_din1 d_din1 0 pwl(0n {0*vdd} 180n {0*vdd} 180.1n {1*vdd} 200n {1*vdd} 200.1n {0*vdd} 220n {0*vdd} 220.1n {1*vdd} 240n {1*vdd} 240.1n {0*vdd} 340n {0*vdd} 340.1n {1*vdd} 360n {1*vdd} 360.1n {0*vdd} 380n {0*vdd} 380.1n {1*vdd} 400n {1*vdd} 400.1n {0*vdd})
rd_din1 d_din1 din1 50
vd_din2 d_din2 0 pwl(0n {0*vdd} 140n {0*vdd} 140.1n {1*vdd} 160n {1*vdd} 160.1n {0*vdd} 260n {0*vdd} 260.1n {1*vdd} 280n {1*vdd} 280.1n {0*vdd} 300n {0*vdd} 300.1n {1*vdd} 320n {1*vdd} 320.1n {0*vdd} 420n {0*vdd} 420.1n {1*vdd} 440n {1*vdd} 440.1n {0*vdd})
rd_din2 d_din2 din2 50
vd_din3 d_din3 0 pwl(0n {0*vdd} 180n {0*vdd} 180.1n {1*vdd} 200n {1*vdd} 200.1n {0*vdd} 220n {0*vdd} 220.1n {1*vdd} 240n {1*vdd} 240.1n {0*vdd} 340n {0*vdd} 340.1n {1*vdd} 360n {1*vdd} 360.1n {0*vdd} 380n {0*vdd} 380.1n {1*vdd} 400n {1*vdd} 400.1n {0*vdd})
rd_din3 d_din3 din3 50
vd_din4 d_din4 0 pwl(0n {0*vdd} 140n {0*vdd} 140.1n {1*vdd} 160n {1*vdd} 160.1n {0*vdd} 260n {0*vdd} 260.1n {1*vdd} 280n {1*vdd} 280.1n {0*vdd} 300n {0*vdd} 300.1n {1*vdd} 320n {1*vdd} 320.1n {0*vdd} 420n {0*vdd} 420.1n {1*vdd} 440n {1*vdd} 440.1n {0*vdd})
rd_din4 d_din4 din4 50
vd_din5 d_din5 0 pwl(0n {0*vdd} 180n {0*vdd} 180.1n {1*vdd} 200n {1*vdd} 200.1n {0*vdd} 220n {0*vdd} 220.1n {1*vdd} 240n {1*vdd} 240.1n {0*vdd} 340n {0*vdd} 340.1n {1*vdd} 360n {1*vdd} 360.1n {0*vdd} 380n {0*vdd} 380.1n {1*vdd} 400n {1*vdd} 400.1n {0*vdd})
rd_din5 d_din5 din5 50
vd_din6 d_din6 0 pwl(0n {0*vdd} 140n {0*vdd} 140.1n {1*vdd} 160n {1*vdd} 160.1n {0*vdd} 260n {0*vdd} 260.1n {1*vdd} 280n {1*vdd} 280.1n {0*vdd} 300n {0*vdd} 300.1n {1*vdd} 320n {1*vdd} 320.1n {0*vdd} 420n {0*vdd} 420.1n {1*vdd} 440n {1*vdd} 440.1n {0*vdd})
rd_din6 d_din6 din6 50
vd_din7 d_din7 0 pwl(0n {0*vdd} 180n {0*vdd} 180.1n {1*vdd} 200n {1*vdd} 200.1n {0*vdd} 220n {0*vdd} 220.1n {1*vdd} 240n {1*vdd} 240.1n {0*vdd} 340n {0*vdd} 340.1n {1*vdd} 360n {1*vdd} 360.1n {0*vdd} 380n {0*vdd} 380.1n {1*vdd} 400n {1*vdd} 400.1n {0*vdd})
rd_din7 d_din7 din7 50
vd_din8 d_din8 0 pwl(0n {0*vdd} 140n {0*vdd} 140.1n {1*vdd} 160n {1*vdd} 160.1n {0*vdd} 260n {0*vdd} 260.1n {1*vdd} 280n {1*vdd} 280.1n {0*vdd} 300n {0*vdd} 300.1n {1*vdd} 320n {1*vdd} 320.1n {0*vdd} 420n {0*vdd} 420.1n {1*vdd} 440n {1*vdd} 440.1n {0*vdd})
rd_din8 d_din8 din8 50
vd_din9 d_din9 0 pwl(0n {0*vdd} 180n {0*vdd} 180.1n {1*vdd} 200n {1*vdd} 200.1n {0*vdd} 220n {0*vdd} 220.1n {1*vdd} 240n {1*vdd} 240.1n {0*vdd} 340n {0*vdd} 340.1n {1*vdd} 360n {1*vdd} 360.1n {0*vdd} 380n {0*vdd} 380.1n {1*vdd} 400n {1*vdd} 400.1n {0*vdd})
rd_din9 d_din9 din9 50
vd_din10 d_din10 0 pwl(0n {0*vdd} 140n {0*vdd} 140.1n {1*vdd} 160n {1*vdd} 160.1n {0*vdd} 260n {0*vdd} 260.1n {1*vdd} 280n {1*vdd} 280.1n {0*vdd} 300n {0*vdd} 300.1n {1*vdd} 320n {1*vdd} 320.1n {0*vdd} 420n {0*vdd} 420.1n {1*vdd} 440n {1*vdd} 440.1n {0*vdd})
rd_din10 d_din10 din10 50
vd_din11 d_din11 0 pwl(0n {0*vdd} 180n {0*vdd} 180.1n {1*vdd} 200n {1*vdd} 200.1n {0*vdd} 220n {0*vdd} 220.1n {1*vdd} 240n {1*vdd} 240.1n {0*vdd} 340n {0*vdd} 340.1n {1*vdd} 360n {1*vdd} 360.1n {0*vdd} 380n {0*vdd} 380.1n {1*vdd} 400n {1*vdd} 400.1n {0*vdd})
rd_din11 d_din11 din11 50
vd_din12 d_din12 0 pwl(0n {0*vdd} 140n {0*vdd} 140.1n {1*vdd} 160n {1*vdd} 160.1n {0*vdd} 260n {0*vdd} 260.1n {1*vdd} 280n {1*vdd} 280.1n {0*vdd} 300n {0*vdd} 300.1n {1*vdd} 320n {1*vdd} 320.1n {0*vdd} 420n {0*vdd} 420.1n {1*vdd} 440n {1*vdd} 440.1n {0*vdd})
rd_din12 d_din12 din12 50
vd_din13 d_din13 0 pwl(0n {0*vdd} 180n {0*vdd} 180.1n {1*vdd} 200n {1*vdd} 200.1n {0*vdd} 220n {0*vdd} 220.1n {1*vdd} 240n {1*vdd} 240.1n {0*vdd} 340n {0*vdd} 340.1n {1*vdd} 360n {1*vdd} 360.1n {0*vdd} 380n {0*vdd} 380.1n {1*vdd} 400n {1*vdd} 400.1n {0*vdd})
rd_din13 d_din13 din13 50
vd_din14 d_din14 0 pwl(0n {0*vdd} 140n {0*vdd} 140.1n {1*vdd} 160n {1*vdd} 160.1n {0*vdd} 260n {0*vdd} 260.1n {1*vdd} 280n {1*vdd} 280.1n {0*vdd} 300n {0*vdd} 300.1n {1*vdd} 320n {1*vdd} 320.1n {0*vdd} 420n {0*vdd} 420.1n {1*vdd} 440n {1*vdd} 440.1n {0*vdd})
rd_din14 d_din14 din14 50
vd_din15 d_din15 0 pwl(0n {0*vdd} 180n {0*vdd} 180.1n {1*vdd} 200n {1*vdd} 200.1n {0*vdd} 220n {0*vdd} 220.1n {1*vdd} 240n {1*vdd} 240.1n {0*vdd} 340n {0*vdd} 340.1n {1*vdd} 360n {1*vdd} 360.1n {0*vdd} 380n {0*vdd} 380.1n {1*vdd} 400n {1*vdd} 400.1n {0*vdd})
rd_din15 d_din15 din15 50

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

xdut clk ce we a0 a1 a2 a3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 sleep rst_n ready vdd 0 linestore

* vddp discharged, a bench device
vdischarge discharge 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 )
xdischarge xdut.vddp discharge 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

.option klu bypass=1

.control
set num_threads=1
optran 0 0 0 100p 2n 0
save clk vdd sleep dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vsup#branch vm_dout0#branch vm_dout1#branch vm_dout2#branch vm_dout3#branch vm_dout4#branch vm_dout5#branch vm_dout6#branch vm_dout7#branch vm_dout8#branch vm_dout9#branch vm_dout10#branch vm_dout11#branch vm_dout12#branch vm_dout13#branch vm_dout14#branch vm_dout15#branch
tran 0.5n 471n
let half = v(vdd)[0]/2
set halfv = $&half
let matched = 0
meas tran r8b0 find v(dout0) at=189.5n
let matched = matched + (r8b0 gt half)
meas tran r8b1 find v(dout1) at=189.5n
let matched = matched + (r8b1 lt half)
meas tran r8b2 find v(dout2) at=189.5n
let matched = matched + (r8b2 gt half)
meas tran r8b3 find v(dout3) at=189.5n
let matched = matched + (r8b3 lt half)
meas tran r8b4 find v(dout4) at=189.5n
let matched = matched + (r8b4 gt half)
meas tran r8b5 find v(dout5) at=189.5n
let matched = matched + (r8b5 lt half)
meas tran r8b6 find v(dout6) at=189.5n
let matched = matched + (r8b6 gt half)
meas tran r8b7 find v(dout7) at=189.5n
let matched = matched + (r8b7 lt half)
meas tran r8b8 find v(dout8) at=189.5n
let matched = matched + (r8b8 gt half)
meas tran r8b9 find v(dout9) at=189.5n
let matched = matched + (r8b9 lt half)
meas tran r8b10 find v(dout10) at=189.5n
let matched = matched + (r8b10 gt half)
meas tran r8b11 find v(dout11) at=189.5n
let matched = matched + (r8b11 lt half)
meas tran r8b12 find v(dout12) at=189.5n
let matched = matched + (r8b12 gt half)
meas tran r8b13 find v(dout13) at=189.5n
let matched = matched + (r8b13 lt half)
meas tran r8b14 find v(dout14) at=189.5n
let matched = matched + (r8b14 gt half)
meas tran r8b15 find v(dout15) at=189.5n
let matched = matched + (r8b15 lt half)
meas tran r10b0 find v(dout0) at=229.5n
let matched = matched + (r10b0 lt half)
meas tran r10b1 find v(dout1) at=229.5n
let matched = matched + (r10b1 gt half)
meas tran r10b2 find v(dout2) at=229.5n
let matched = matched + (r10b2 lt half)
meas tran r10b3 find v(dout3) at=229.5n
let matched = matched + (r10b3 gt half)
meas tran r10b4 find v(dout4) at=229.5n
let matched = matched + (r10b4 lt half)
meas tran r10b5 find v(dout5) at=229.5n
let matched = matched + (r10b5 gt half)
meas tran r10b6 find v(dout6) at=229.5n
let matched = matched + (r10b6 lt half)
meas tran r10b7 find v(dout7) at=229.5n
let matched = matched + (r10b7 gt half)
meas tran r10b8 find v(dout8) at=229.5n
let matched = matched + (r10b8 lt half)
meas tran r10b9 find v(dout9) at=229.5n
let matched = matched + (r10b9 gt half)
meas tran r10b10 find v(dout10) at=229.5n
let matched = matched + (r10b10 lt half)
meas tran r10b11 find v(dout11) at=229.5n
let matched = matched + (r10b11 gt half)
meas tran r10b12 find v(dout12) at=229.5n
let matched = matched + (r10b12 lt half)
meas tran r10b13 find v(dout13) at=229.5n
let matched = matched + (r10b13 gt half)
meas tran r10b14 find v(dout14) at=229.5n
let matched = matched + (r10b14 lt half)
meas tran r10b15 find v(dout15) at=229.5n
let matched = matched + (r10b15 gt half)
meas tran r12b0 find v(dout0) at=269.5n
let matched = matched + (r12b0 lt half)
meas tran r12b1 find v(dout1) at=269.5n
let matched = matched + (r12b1 gt half)
meas tran r12b2 find v(dout2) at=269.5n
let matched = matched + (r12b2 lt half)
meas tran r12b3 find v(dout3) at=269.5n
let matched = matched + (r12b3 gt half)
meas tran r12b4 find v(dout4) at=269.5n
let matched = matched + (r12b4 lt half)
meas tran r12b5 find v(dout5) at=269.5n
let matched = matched + (r12b5 gt half)
meas tran r12b6 find v(dout6) at=269.5n
let matched = matched + (r12b6 lt half)
meas tran r12b7 find v(dout7) at=269.5n
let matched = matched + (r12b7 gt half)
meas tran r12b8 find v(dout8) at=269.5n
let matched = matched + (r12b8 lt half)
meas tran r12b9 find v(dout9) at=269.5n
let matched = matched + (r12b9 gt half)
meas tran r12b10 find v(dout10) at=269.5n
let matched = matched + (r12b10 lt half)
meas tran r12b11 find v(dout11) at=269.5n
let matched = matched + (r12b11 gt half)
meas tran r12b12 find v(dout12) at=269.5n
let matched = matched + (r12b12 lt half)
meas tran r12b13 find v(dout13) at=269.5n
let matched = matched + (r12b13 gt half)
meas tran r12b14 find v(dout14) at=269.5n
let matched = matched + (r12b14 lt half)
meas tran r12b15 find v(dout15) at=269.5n
let matched = matched + (r12b15 gt half)
meas tran r14b0 find v(dout0) at=309.5n
let matched = matched + (r14b0 gt half)
meas tran r14b1 find v(dout1) at=309.5n
let matched = matched + (r14b1 lt half)
meas tran r14b2 find v(dout2) at=309.5n
let matched = matched + (r14b2 gt half)
meas tran r14b3 find v(dout3) at=309.5n
let matched = matched + (r14b3 lt half)
meas tran r14b4 find v(dout4) at=309.5n
let matched = matched + (r14b4 gt half)
meas tran r14b5 find v(dout5) at=309.5n
let matched = matched + (r14b5 lt half)
meas tran r14b6 find v(dout6) at=309.5n
let matched = matched + (r14b6 gt half)
meas tran r14b7 find v(dout7) at=309.5n
let matched = matched + (r14b7 lt half)
meas tran r14b8 find v(dout8) at=309.5n
let matched = matched + (r14b8 gt half)
meas tran r14b9 find v(dout9) at=309.5n
let matched = matched + (r14b9 lt half)
meas tran r14b10 find v(dout10) at=309.5n
let matched = matched + (r14b10 gt half)
meas tran r14b11 find v(dout11) at=309.5n
let matched = matched + (r14b11 lt half)
meas tran r14b12 find v(dout12) at=309.5n
let matched = matched + (r14b12 gt half)
meas tran r14b13 find v(dout13) at=309.5n
let matched = matched + (r14b13 lt half)
meas tran r14b14 find v(dout14) at=309.5n
let matched = matched + (r14b14 gt half)
meas tran r14b15 find v(dout15) at=309.5n
let matched = matched + (r14b15 lt half)
meas tran r16b0 find v(dout0) at=349.5n
let matched = matched + (r16b0 gt half)
meas tran r16b1 find v(dout1) at=349.5n
let matched = matched + (r16b1 lt half)
meas tran r16b2 find v(dout2) at=349.5n
let matched = matched + (r16b2 gt half)
meas tran r16b3 find v(dout3) at=349.5n
let matched = matched + (r16b3 lt half)
meas tran r16b4 find v(dout4) at=349.5n
let matched = matched + (r16b4 gt half)
meas tran r16b5 find v(dout5) at=349.5n
let matched = matched + (r16b5 lt half)
meas tran r16b6 find v(dout6) at=349.5n
let matched = matched + (r16b6 gt half)
meas tran r16b7 find v(dout7) at=349.5n
let matched = matched + (r16b7 lt half)
meas tran r16b8 find v(dout8) at=349.5n
let matched = matched + (r16b8 gt half)
meas tran r16b9 find v(dout9) at=349.5n
let matched = matched + (r16b9 lt half)
meas tran r16b10 find v(dout10) at=349.5n
let matched = matched + (r16b10 gt half)
meas tran r16b11 find v(dout11) at=349.5n
let matched = matched + (r16b11 lt half)
meas tran r16b12 find v(dout12) at=349.5n
let matched = matched + (r16b12 gt half)
meas tran r16b13 find v(dout13) at=349.5n
let matched = matched + (r16b13 lt half)
meas tran r16b14 find v(dout14) at=349.5n
let matched = matched + (r16b14 gt half)
meas tran r16b15 find v(dout15) at=349.5n
let matched = matched + (r16b15 lt half)
meas tran r18b0 find v(dout0) at=389.5n
let matched = matched + (r18b0 lt half)
meas tran r18b1 find v(dout1) at=389.5n
let matched = matched + (r18b1 gt half)
meas tran r18b2 find v(dout2) at=389.5n
let matched = matched + (r18b2 lt half)
meas tran r18b3 find v(dout3) at=389.5n
let matched = matched + (r18b3 gt half)
meas tran r18b4 find v(dout4) at=389.5n
let matched = matched + (r18b4 lt half)
meas tran r18b5 find v(dout5) at=389.5n
let matched = matched + (r18b5 gt half)
meas tran r18b6 find v(dout6) at=389.5n
let matched = matched + (r18b6 lt half)
meas tran r18b7 find v(dout7) at=389.5n
let matched = matched + (r18b7 gt half)
meas tran r18b8 find v(dout8) at=389.5n
let matched = matched + (r18b8 lt half)
meas tran r18b9 find v(dout9) at=389.5n
let matched = matched + (r18b9 gt half)
meas tran r18b10 find v(dout10) at=389.5n
let matched = matched + (r18b10 lt half)
meas tran r18b11 find v(dout11) at=389.5n
let matched = matched + (r18b11 gt half)
meas tran r18b12 find v(dout12) at=389.5n
let matched = matched + (r18b12 lt half)
meas tran r18b13 find v(dout13) at=389.5n
let matched = matched + (r18b13 gt half)
meas tran r18b14 find v(dout14) at=389.5n
let matched = matched + (r18b14 lt half)
meas tran r18b15 find v(dout15) at=389.5n
let matched = matched + (r18b15 gt half)
meas tran r20b0 find v(dout0) at=429.5n
let matched = matched + (r20b0 lt half)
meas tran r20b1 find v(dout1) at=429.5n
let matched = matched + (r20b1 gt half)
meas tran r20b2 find v(dout2) at=429.5n
let matched = matched + (r20b2 lt half)
meas tran r20b3 find v(dout3) at=429.5n
let matched = matched + (r20b3 gt half)
meas tran r20b4 find v(dout4) at=429.5n
let matched = matched + (r20b4 lt half)
meas tran r20b5 find v(dout5) at=429.5n
let matched = matched + (r20b5 gt half)
meas tran r20b6 find v(dout6) at=429.5n
let matched = matched + (r20b6 lt half)
meas tran r20b7 find v(dout7) at=429.5n
let matched = matched + (r20b7 gt half)
meas tran r20b8 find v(dout8) at=429.5n
let matched = matched + (r20b8 lt half)
meas tran r20b9 find v(dout9) at=429.5n
let matched = matched + (r20b9 gt half)
meas tran r20b10 find v(dout10) at=429.5n
let matched = matched + (r20b10 lt half)
meas tran r20b11 find v(dout11) at=429.5n
let matched = matched + (r20b11 gt half)
meas tran r20b12 find v(dout12) at=429.5n
let matched = matched + (r20b12 lt half)
meas tran r20b13 find v(dout13) at=429.5n
let matched = matched + (r20b13 gt half)
meas tran r20b14 find v(dout14) at=429.5n
let matched = matched + (r20b14 lt half)
meas tran r20b15 find v(dout15) at=429.5n
let matched = matched + (r20b15 gt half)
meas tran r22b0 find v(dout0) at=469.5n
let matched = matched + (r22b0 gt half)
meas tran r22b1 find v(dout1) at=469.5n
let matched = matched + (r22b1 lt half)
meas tran r22b2 find v(dout2) at=469.5n
let matched = matched + (r22b2 gt half)
meas tran r22b3 find v(dout3) at=469.5n
let matched = matched + (r22b3 lt half)
meas tran r22b4 find v(dout4) at=469.5n
let matched = matched + (r22b4 gt half)
meas tran r22b5 find v(dout5) at=469.5n
let matched = matched + (r22b5 lt half)
meas tran r22b6 find v(dout6) at=469.5n
let matched = matched + (r22b6 gt half)
meas tran r22b7 find v(dout7) at=469.5n
let matched = matched + (r22b7 lt half)
meas tran r22b8 find v(dout8) at=469.5n
let matched = matched + (r22b8 gt half)
meas tran r22b9 find v(dout9) at=469.5n
let matched = matched + (r22b9 lt half)
meas tran r22b10 find v(dout10) at=469.5n
let matched = matched + (r22b10 gt half)
meas tran r22b11 find v(dout11) at=469.5n
let matched = matched + (r22b11 lt half)
meas tran r22b12 find v(dout12) at=469.5n
let matched = matched + (r22b12 gt half)
meas tran r22b13 find v(dout13) at=469.5n
let matched = matched + (r22b13 lt half)
meas tran r22b14 find v(dout14) at=469.5n
let matched = matched + (r22b14 gt half)
meas tran r22b15 find v(dout15) at=469.5n
let matched = matched + (r22b15 lt half)
let bit_errors = 128 - matched
print bit_errors
meas tran ivdd avg i(vsup) from=150n to=470n
let qload = 0
let rise0 = deriv(v(dout0))
let ipos0 = 11.68f * (rise0 + abs(rise0))/2
meas tran q0 integ ipos0 from=150n to=470n
let qload = qload + q0
let rise1 = deriv(v(dout1))
let ipos1 = 11.68f * (rise1 + abs(rise1))/2
meas tran q1 integ ipos1 from=150n to=470n
let qload = qload + q1
let rise2 = deriv(v(dout2))
let ipos2 = 11.68f * (rise2 + abs(rise2))/2
meas tran q2 integ ipos2 from=150n to=470n
let qload = qload + q2
let rise3 = deriv(v(dout3))
let ipos3 = 11.68f * (rise3 + abs(rise3))/2
meas tran q3 integ ipos3 from=150n to=470n
let qload = qload + q3
let rise4 = deriv(v(dout4))
let ipos4 = 11.68f * (rise4 + abs(rise4))/2
meas tran q4 integ ipos4 from=150n to=470n
let qload = qload + q4
let rise5 = deriv(v(dout5))
let ipos5 = 11.68f * (rise5 + abs(rise5))/2
meas tran q5 integ ipos5 from=150n to=470n
let qload = qload + q5
let rise6 = deriv(v(dout6))
let ipos6 = 11.68f * (rise6 + abs(rise6))/2
meas tran q6 integ ipos6 from=150n to=470n
let qload = qload + q6
let rise7 = deriv(v(dout7))
let ipos7 = 11.68f * (rise7 + abs(rise7))/2
meas tran q7 integ ipos7 from=150n to=470n
let qload = qload + q7
let rise8 = deriv(v(dout8))
let ipos8 = 11.68f * (rise8 + abs(rise8))/2
meas tran q8 integ ipos8 from=150n to=470n
let qload = qload + q8
let rise9 = deriv(v(dout9))
let ipos9 = 11.68f * (rise9 + abs(rise9))/2
meas tran q9 integ ipos9 from=150n to=470n
let qload = qload + q9
let rise10 = deriv(v(dout10))
let ipos10 = 11.68f * (rise10 + abs(rise10))/2
meas tran q10 integ ipos10 from=150n to=470n
let qload = qload + q10
let rise11 = deriv(v(dout11))
let ipos11 = 11.68f * (rise11 + abs(rise11))/2
meas tran q11 integ ipos11 from=150n to=470n
let qload = qload + q11
let rise12 = deriv(v(dout12))
let ipos12 = 11.68f * (rise12 + abs(rise12))/2
meas tran q12 integ ipos12 from=150n to=470n
let qload = qload + q12
let rise13 = deriv(v(dout13))
let ipos13 = 11.68f * (rise13 + abs(rise13))/2
meas tran q13 integ ipos13 from=150n to=470n
let qload = qload + q13
let rise14 = deriv(v(dout14))
let ipos14 = 11.68f * (rise14 + abs(rise14))/2
meas tran q14 integ ipos14 from=150n to=470n
let qload = qload + q14
let rise15 = deriv(v(dout15))
let ipos15 = 11.68f * (rise15 + abs(rise15))/2
meas tran q15 integ ipos15 from=150n to=470n
let qload = qload + q15
meas tran window_end find time at=470n
let power_uw = (-ivdd - qload/(window_end - 150n))*v(vdd)[0]*1e6
print power_uw
.endc
.end
