* wake-up from power-down to the first correct read (typed out by benches/generate.py)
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
vd_sleep d_sleep 0 pwl(0n {0*vdd} 140n {0*vdd} 140.1n {1*vdd} 280n {1*vdd} 280.1n {0*vdd})
xff_sleep clk d_sleep 0 0 vbench vbench sleep sky130_fd_sc_hd__dfxtp_1
* inputs through 50 ohm, 100 ps edges, settled half a cycle before their edge
vd_ce d_ce 0 pwl(0n {0*vdd} 140n {0*vdd} 140.1n {1*vdd} 160n {1*vdd} 160.1n {0*vdd} 300n {0*vdd} 300.1n {1*vdd})
rd_ce d_ce ce 50
vd_we d_we 0 pwl(0n {0*vdd} 140n {0*vdd} 140.1n {1*vdd} 160n {1*vdd} 160.1n {0*vdd})
rd_we d_we we 50
vd_a0 d_a0 0 pwl(0n {0*vdd} 140n {0*vdd} 140.1n {1*vdd} 160n {1*vdd} 160.1n {0*vdd} 300n {0*vdd} 300.1n {1*vdd})
rd_a0 d_a0 a0 50
vd_a1 d_a1 0 pwl(0n {0*vdd} 140n {0*vdd} 140.1n {1*vdd} 160n {1*vdd} 160.1n {0*vdd} 300n {0*vdd} 300.1n {1*vdd})
rd_a1 d_a1 a1 50
vd_a2 d_a2 0 pwl(0n {0*vdd})
rd_a2 d_a2 a2 50
vd_a3 d_a3 0 pwl(0n {0*vdd})
rd_a3 d_a3 a3 50
vd_din0 d_din0 0 pwl(0n {0*vdd} 140n {0*vdd} 140.1n {1*vdd} 160n {1*vdd} 160.1n {0*vdd})
rd_din0 d_din0 din0 50
vd_din1 d_din1 0 pwl(0n {0*vdd})
rd_din1 d_din1 din1 50
vd_din2 d_din2 0 pwl(0n {0*vdd} 140n {0*vdd} 140.1n {1*vdd} 160n {1*vdd} 160.1n {0*vdd})
rd_din2 d_din2 din2 50
vd_din3 d_din3 0 pwl(0n {0*vdd})
rd_din3 d_din3 din3 50
vd_din4 d_din4 0 pwl(0n {0*vdd})
rd_din4 d_din4 din4 50
vd_din5 d_din5 0 pwl(0n {0*vdd} 140n {0*vdd} 140.1n {1*vdd} 160n {1*vdd} 160.1n {0*vdd})
rd_din5 d_din5 din5 50
vd_din6 d_din6 0 pwl(0n {0*vdd})
rd_din6 d_din6 din6 50
vd_din7 d_din7 0 pwl(0n {0*vdd} 140n {0*vdd} 140.1n {1*vdd} 160n {1*vdd} 160.1n {0*vdd})
rd_din7 d_din7 din7 50
vd_din8 d_din8 0 pwl(0n {0*vdd} 140n {0*vdd} 140.1n {1*vdd} 160n {1*vdd} 160.1n {0*vdd})
rd_din8 d_din8 din8 50
vd_din9 d_din9 0 pwl(0n {0*vdd})
rd_din9 d_din9 din9 50
vd_din10 d_din10 0 pwl(0n {0*vdd} 140n {0*vdd} 140.1n {1*vdd} 160n {1*vdd} 160.1n {0*vdd})
rd_din10 d_din10 din10 50
vd_din11 d_din11 0 pwl(0n {0*vdd})
rd_din11 d_din11 din11 50
vd_din12 d_din12 0 pwl(0n {0*vdd})
rd_din12 d_din12 din12 50
vd_din13 d_din13 0 pwl(0n {0*vdd} 140n {0*vdd} 140.1n {1*vdd} 160n {1*vdd} 160.1n {0*vdd})
rd_din13 d_din13 din13 50
vd_din14 d_din14 0 pwl(0n {0*vdd})
rd_din14 d_din14 din14 50
vd_din15 d_din15 0 pwl(0n {0*vdd} 140n {0*vdd} 140.1n {1*vdd} 160n {1*vdd} 160.1n {0*vdd})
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
vdischarge discharge 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 251n 0 251.1n {vdd} 288n {vdd} 288.1n 0)
xdischarge xdut.vddp discharge 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

.option klu bypass=1

.control
set num_threads=1
optran 0 0 0 100p 2n 0
save clk vdd sleep dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vsup#branch xdut.pclk xdut.vddp xdut.hdr_large_n
tran 0.5n 410n
let half = v(vdd)[0]/2
set halfv = $&half
let highv = v(vdd)[0]*0.9
set highvv = $&highv
meas tran sleep_fall when v(sleep)=$halfv fall=1 td=289n
meas tran w0 when v(dout0)=$highvv rise=1 td=289n
let last0 = w0
meas tran w2 when v(dout2)=$highvv rise=1 td=289n
let last2 = (last0 + w2 + abs(last0 - w2))/2
meas tran w5 when v(dout5)=$highvv rise=1 td=289n
let last5 = (last2 + w5 + abs(last2 - w5))/2
meas tran w7 when v(dout7)=$highvv rise=1 td=289n
let last7 = (last5 + w7 + abs(last5 - w7))/2
meas tran w8 when v(dout8)=$highvv rise=1 td=289n
let last8 = (last7 + w8 + abs(last7 - w8))/2
meas tran w10 when v(dout10)=$highvv rise=1 td=289n
let last10 = (last8 + w10 + abs(last8 - w10))/2
meas tran w13 when v(dout13)=$highvv rise=1 td=289n
let last13 = (last10 + w13 + abs(last10 - w13))/2
meas tran w15 when v(dout15)=$highvv rise=1 td=289n
let last15 = (last13 + w15 + abs(last13 - w15))/2
let wake_ns = (last15 - sleep_fall)*1e9
print wake_ns
meas tran first_access when v(xdut.pclk)=$halfv rise=1 td=289n
let window_end = first_access - 0.2e-9
set wend = $&window_end
meas tran supply_least min i(vsup) from=290n to=$wend
let inrush_ma = -supply_least*1e3
print inrush_ma
meas tran large_on when v(xdut.hdr_large_n)=$halfv fall=1 td=290n
meas tran vddp_large find v(xdut.vddp) at=large_on
let vddp_short_pct = (1 - vddp_large/v(vdd)[0])*100
print vddp_short_pct
let matched = 0
meas tran e0 find v(dout0) at=409.5n
let matched = matched + (e0 gt half)
meas tran e1 find v(dout1) at=409.5n
let matched = matched + (e1 lt half)
meas tran e2 find v(dout2) at=409.5n
let matched = matched + (e2 gt half)
meas tran e3 find v(dout3) at=409.5n
let matched = matched + (e3 lt half)
meas tran e4 find v(dout4) at=409.5n
let matched = matched + (e4 lt half)
meas tran e5 find v(dout5) at=409.5n
let matched = matched + (e5 gt half)
meas tran e6 find v(dout6) at=409.5n
let matched = matched + (e6 lt half)
meas tran e7 find v(dout7) at=409.5n
let matched = matched + (e7 gt half)
meas tran e8 find v(dout8) at=409.5n
let matched = matched + (e8 gt half)
meas tran e9 find v(dout9) at=409.5n
let matched = matched + (e9 lt half)
meas tran e10 find v(dout10) at=409.5n
let matched = matched + (e10 gt half)
meas tran e11 find v(dout11) at=409.5n
let matched = matched + (e11 lt half)
meas tran e12 find v(dout12) at=409.5n
let matched = matched + (e12 lt half)
meas tran e13 find v(dout13) at=409.5n
let matched = matched + (e13 gt half)
meas tran e14 find v(dout14) at=409.5n
let matched = matched + (e14 lt half)
meas tran e15 find v(dout15) at=409.5n
let matched = matched + (e15 gt half)
let wake_bit_errors = 16 - matched
print wake_bit_errors
.endc
.end
