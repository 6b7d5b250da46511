* retention: power-down current and read-back (typed out by benches/generate.py)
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
vd_sleep d_sleep 0 pwl(0n {0*vdd} 440n {0*vdd} 440.1n {1*vdd} 1840n {1*vdd} 1840.1n {0*vdd})
xff_sleep clk d_sleep 0 0 vbench vbench sleep sky130_fd_sc_hd__dfxtp_1
* inputs through 50 ohm, 100 ps edges, settled half a cycle before their edge
vd_ce d_ce 0 pwl(0n {0*vdd} 140n {0*vdd} 140.1n {1*vdd} 480n {1*vdd} 480.1n {0*vdd} 1940n {0*vdd} 1940.1n {1*vdd} 2260n {1*vdd} 2260.1n {0*vdd})
rd_ce d_ce ce 50
vd_we d_we 0 pwl(0n {0*vdd} 140n {0*vdd} 140.1n {1*vdd} 460n {1*vdd} 460.1n {0*vdd})
rd_we d_we we 50
vd_a0 d_a0 0 pwl(0n {0*vdd} 160n {0*vdd} 160.1n {1*vdd} 180n {1*vdd} 180.1n {0*vdd} 200n {0*vdd} 200.1n {1*vdd} 220n {1*vdd} 220.1n {0*vdd} 240n {0*vdd} 240.1n {1*vdd} 260n {1*vdd} 260.1n {0*vdd} 280n {0*vdd} 280.1n {1*vdd} 300n {1*vdd} 300.1n {0*vdd} 320n {0*vdd} 320.1n {1*vdd} 340n {1*vdd} 340.1n {0*vdd} 360n {0*vdd} 360.1n {1*vdd} 380n {1*vdd} 380.1n {0*vdd} 400n {0*vdd} 400.1n {1*vdd} 420n {1*vdd} 420.1n {0*vdd} 440n {0*vdd} 440.1n {1*vdd} 480n {1*vdd} 480.1n {0*vdd} 1960n {0*vdd} 1960.1n {1*vdd} 1980n {1*vdd} 1980.1n {0*vdd} 2000n {0*vdd} 2000.1n {1*vdd} 2020n {1*vdd} 2020.1n {0*vdd} 2040n {0*vdd} 2040.1n {1*vdd} 2060n {1*vdd} 2060.1n {0*vdd} 2080n {0*vdd} 2080.1n {1*vdd} 2100n {1*vdd} 2100.1n {0*vdd} 2120n {0*vdd} 2120.1n {1*vdd} 2140n {1*vdd} 2140.1n {0*vdd} 2160n {0*vdd} 2160.1n {1*vdd} 2180n {1*vdd} 2180.1n {0*vdd} 2200n {0*vdd} 2200.1n {1*vdd} 2220n {1*vdd} 2220.1n {0*vdd} 2240n {0*vdd} 2240.1n {1*vdd} 2260n {1*vdd} 2260.1n {0*vdd})
rd_a0 d_a0 a0 50
vd_a1 d_a1 0 pwl(0n {0*vdd} 180n {0*vdd} 180.1n {1*vdd} 220n {1*vdd} 220.1n {0*vdd} 260n {0*vdd} 260.1n {1*vdd} 300n {1*vdd} 300.1n {0*vdd} 340n {0*vdd} 340.1n {1*vdd} 380n {1*vdd} 380.1n {0*vdd} 420n {0*vdd} 420.1n {1*vdd} 460n {1*vdd} 460.1n {0*vdd} 1980n {0*vdd} 1980.1n {1*vdd} 2020n {1*vdd} 2020.1n {0*vdd} 2060n {0*vdd} 2060.1n {1*vdd} 2100n {1*vdd} 2100.1n {0*vdd} 2140n {0*vdd} 2140.1n {1*vdd} 2180n {1*vdd} 2180.1n {0*vdd} 2220n {0*vdd} 2220.1n {1*vdd} 2260n {1*vdd} 2260.1n {0*vdd})
rd_a1 d_a1 a1 50
vd_a2 d_a2 0 pwl(0n {0*vdd} 220n {0*vdd} 220.1n {1*vdd} 300n {1*vdd} 300.1n {0*vdd} 380n {0*vdd} 380.1n {1*vdd} 480n {1*vdd} 480.1n {0*vdd} 2020n {0*vdd} 2020.1n {1*vdd} 2100n {1*vdd} 2100.1n {0*vdd} 2180n {0*vdd} 2180.1n {1*vdd} 2260n {1*vdd} 2260.1n {0*vdd})
rd_a2 d_a2 a2 50
vd_a3 d_a3 0 pwl(0n {0*vdd} 300n {0*vdd} 300.1n {1*vdd} 460n {1*vdd} 460.1n {0*vdd} 2100n {0*vdd} 2100.1n {1*vdd} 2260n {1*vdd} 2260.1n {0*vdd})
rd_a3 d_a3 a3 50
vd_din0 d_din0 0 pwl(0n {0*vdd} 140n {0*vdd} 140.1n {1*vdd} 160n {1*vdd} 160.1n {0*vdd} 180n {0*vdd} 180.1n {1*vdd} 200n {1*vdd} 200.1n {0*vdd} 220n {0*vdd} 220.1n {1*vdd} 240n {1*vdd} 240.1n {0*vdd} 260n {0*vdd} 260.1n {1*vdd} 280n {1*vdd} 280.1n {0*vdd} 300n {0*vdd} 300.1n {1*vdd} 320n {1*vdd} 320.1n {0*vdd} 340n {0*vdd} 340.1n {1*vdd} 360n {1*vdd} 360.1n {0*vdd} 380n {0*vdd} 380.1n {1*vdd} 400n {1*vdd} 400.1n {0*vdd} 420n {0*vdd} 420.1n {1*vdd} 440n {1*vdd} 440.1n {0*vdd})
rd_din0 d_din0 din0 50
vd_din1 d_din1 0 pwl(0n {0*vdd} 160n {0*vdd} 160.1n {1*vdd} 180n {1*vdd} 180.1n {0*vdd} 200n {0*vdd} 200.1n {1*vdd} 220n {1*vdd} 220.1n {0*vdd} 240n {0*vdd} 240.1n {1*vdd} 260n {1*vdd} 260.1n {0*vdd} 280n {0*vdd} 280.1n {1*vdd} 300n {1*vdd} 300.1n {0*vdd} 320n {0*vdd} 320.1n {1*vdd} 340n {1*vdd} 340.1n {0*vdd} 360n {0*vdd} 360.1n {1*vdd} 380n {1*vdd} 380.1n {0*vdd} 400n {0*vdd} 400.1n {1*vdd} 420n {1*vdd} 420.1n {0*vdd} 440n {0*vdd} 440.1n {1*vdd} 460n {1*vdd} 460.1n {0*vdd})
rd_din1 d_din1 din1 50
vd_din2 d_din2 0 pwl(0n {0*vdd} 140n {0*vdd} 140.1n {1*vdd} 160n {1*vdd} 160.1n {0*vdd} 180n {0*vdd} 180.1n {1*vdd} 200n {1*vdd} 200.1n {0*vdd} 220n {0*vdd} 220.1n {1*vdd} 240n {1*vdd} 240.1n {0*vdd} 260n {0*vdd} 260.1n {1*vdd} 280n {1*vdd} 280.1n {0*vdd} 300n {0*vdd} 300.1n {1*vdd} 320n {1*vdd} 320.1n {0*vdd} 340n {0*vdd} 340.1n {1*vdd} 360n {1*vdd} 360.1n {0*vdd} 380n {0*vdd} 380.1n {1*vdd} 400n {1*vdd} 400.1n {0*vdd} 420n {0*vdd} 420.1n {1*vdd} 440n {1*vdd} 440.1n {0*vdd})
rd_din2 d_din2 din2 50
vd_din3 d_din3 0 pwl(0n {0*vdd} 160n {0*vdd} 160.1n {1*vdd} 180n {1*vdd} 180.1n {0*vdd} 200n {0*vdd} 200.1n {1*vdd} 220n {1*vdd} 220.1n {0*vdd} 240n {0*vdd} 240.1n {1*vdd} 260n {1*vdd} 260.1n {0*vdd} 280n {0*vdd} 280.1n {1*vdd} 300n {1*vdd} 300.1n {0*vdd} 320n {0*vdd} 320.1n {1*vdd} 340n {1*vdd} 340.1n {0*vdd} 360n {0*vdd} 360.1n {1*vdd} 380n {1*vdd} 380.1n {0*vdd} 400n {0*vdd} 400.1n {1*vdd} 420n {1*vdd} 420.1n {0*vdd} 440n {0*vdd} 440.1n {1*vdd} 460n {1*vdd} 460.1n {0*vdd})
rd_din3 d_din3 din3 50
vd_din4 d_din4 0 pwl(0n {0*vdd} 140n {0*vdd} 140.1n {1*vdd} 160n {1*vdd} 160.1n {0*vdd} 180n {0*vdd} 180.1n {1*vdd} 200n {1*vdd} 200.1n {0*vdd} 220n {0*vdd} 220.1n {1*vdd} 240n {1*vdd} 240.1n {0*vdd} 260n {0*vdd} 260.1n {1*vdd} 280n {1*vdd} 280.1n {0*vdd} 300n {0*vdd} 300.1n {1*vdd} 320n {1*vdd} 320.1n {0*vdd} 340n {0*vdd} 340.1n {1*vdd} 360n {1*vdd} 360.1n {0*vdd} 380n {0*vdd} 380.1n {1*vdd} 400n {1*vdd} 400.1n {0*vdd} 420n {0*vdd} 420.1n {1*vdd} 440n {1*vdd} 440.1n {0*vdd})
rd_din4 d_din4 din4 50
vd_din5 d_din5 0 pwl(0n {0*vdd} 160n {0*vdd} 160.1n {1*vdd} 180n {1*vdd} 180.1n {0*vdd} 200n {0*vdd} 200.1n {1*vdd} 220n {1*vdd} 220.1n {0*vdd} 240n {0*vdd} 240.1n {1*vdd} 260n {1*vdd} 260.1n {0*vdd} 280n {0*vdd} 280.1n {1*vdd} 300n {1*vdd} 300.1n {0*vdd} 320n {0*vdd} 320.1n {1*vdd} 340n {1*vdd} 340.1n {0*vdd} 360n {0*vdd} 360.1n {1*vdd} 380n {1*vdd} 380.1n {0*vdd} 400n {0*vdd} 400.1n {1*vdd} 420n {1*vdd} 420.1n {0*vdd} 440n {0*vdd} 440.1n {1*vdd} 460n {1*vdd} 460.1n {0*vdd})
rd_din5 d_din5 din5 50
vd_din6 d_din6 0 pwl(0n {0*vdd} 140n {0*vdd} 140.1n {1*vdd} 160n {1*vdd} 160.1n {0*vdd} 180n {0*vdd} 180.1n {1*vdd} 200n {1*vdd} 200.1n {0*vdd} 220n {0*vdd} 220.1n {1*vdd} 240n {1*vdd} 240.1n {0*vdd} 260n {0*vdd} 260.1n {1*vdd} 280n {1*vdd} 280.1n {0*vdd} 300n {0*vdd} 300.1n {1*vdd} 320n {1*vdd} 320.1n {0*vdd} 340n {0*vdd} 340.1n {1*vdd} 360n {1*vdd} 360.1n {0*vdd} 380n {0*vdd} 380.1n {1*vdd} 400n {1*vdd} 400.1n {0*vdd} 420n {0*vdd} 420.1n {1*vdd} 440n {1*vdd} 440.1n {0*vdd})
rd_din6 d_din6 din6 50
vd_din7 d_din7 0 pwl(0n {0*vdd} 160n {0*vdd} 160.1n {1*vdd} 180n {1*vdd} 180.1n {0*vdd} 200n {0*vdd} 200.1n {1*vdd} 220n {1*vdd} 220.1n {0*vdd} 240n {0*vdd} 240.1n {1*vdd} 260n {1*vdd} 260.1n {0*vdd} 280n {0*vdd} 280.1n {1*vdd} 300n {1*vdd} 300.1n {0*vdd} 320n {0*vdd} 320.1n {1*vdd} 340n {1*vdd} 340.1n {0*vdd} 360n {0*vdd} 360.1n {1*vdd} 380n {1*vdd} 380.1n {0*vdd} 400n {0*vdd} 400.1n {1*vdd} 420n {1*vdd} 420.1n {0*vdd} 440n {0*vdd} 440.1n {1*vdd} 460n {1*vdd} 460.1n {0*vdd})
rd_din7 d_din7 din7 50
vd_din8 d_din8 0 pwl(0n {0*vdd} 140n {0*vdd} 140.1n {1*vdd} 160n {1*vdd} 160.1n {0*vdd} 180n {0*vdd} 180.1n {1*vdd} 200n {1*vdd} 200.1n {0*vdd} 220n {0*vdd} 220.1n {1*vdd} 240n {1*vdd} 240.1n {0*vdd} 260n {0*vdd} 260.1n {1*vdd} 280n {1*vdd} 280.1n {0*vdd} 300n {0*vdd} 300.1n {1*vdd} 320n {1*vdd} 320.1n {0*vdd} 340n {0*vdd} 340.1n {1*vdd} 360n {1*vdd} 360.1n {0*vdd} 380n {0*vdd} 380.1n {1*vdd} 400n {1*vdd} 400.1n {0*vdd} 420n {0*vdd} 420.1n {1*vdd} 440n {1*vdd} 440.1n {0*vdd})
rd_din8 d_din8 din8 50
vd_din9 d_din9 0 pwl(0n {0*vdd} 160n {0*vdd} 160.1n {1*vdd} 180n {1*vdd} 180.1n {0*vdd} 200n {0*vdd} 200.1n {1*vdd} 220n {1*vdd} 220.1n {0*vdd} 240n {0*vdd} 240.1n {1*vdd} 260n {1*vdd} 260.1n {0*vdd} 280n {0*vdd} 280.1n {1*vdd} 300n {1*vdd} 300.1n {0*vdd} 320n {0*vdd} 320.1n {1*vdd} 340n {1*vdd} 340.1n {0*vdd} 360n {0*vdd} 360.1n {1*vdd} 380n {1*vdd} 380.1n {0*vdd} 400n {0*vdd} 400.1n {1*vdd} 420n {1*vdd} 420.1n {0*vdd} 440n {0*vdd} 440.1n {1*vdd} 460n {1*vdd} 460.1n {0*vdd})
rd_din9 d_din9 din9 50
vd_din10 d_din10 0 pwl(0n {0*vdd} 140n {0*vdd} 140.1n {1*vdd} 160n {1*vdd} 160.1n {0*vdd} 180n {0*vdd} 180.1n {1*vdd} 200n {1*vdd} 200.1n {0*vdd} 220n {0*vdd} 220.1n {1*vdd} 240n {1*vdd} 240.1n {0*vdd} 260n {0*vdd} 260.1n {1*vdd} 280n {1*vdd} 280.1n {0*vdd} 300n {0*vdd} 300.1n {1*vdd} 320n {1*vdd} 320.1n {0*vdd} 340n {0*vdd} 340.1n {1*vdd} 360n {1*vdd} 360.1n {0*vdd} 380n {0*vdd} 380.1n {1*vdd} 400n {1*vdd} 400.1n {0*vdd} 420n {0*vdd} 420.1n {1*vdd} 440n {1*vdd} 440.1n {0*vdd})
rd_din10 d_din10 din10 50
vd_din11 d_din11 0 pwl(0n {0*vdd} 160n {0*vdd} 160.1n {1*vdd} 180n {1*vdd} 180.1n {0*vdd} 200n {0*vdd} 200.1n {1*vdd} 220n {1*vdd} 220.1n {0*vdd} 240n {0*vdd} 240.1n {1*vdd} 260n {1*vdd} 260.1n {0*vdd} 280n {0*vdd} 280.1n {1*vdd} 300n {1*vdd} 300.1n {0*vdd} 320n {0*vdd} 320.1n {1*vdd} 340n {1*vdd} 340.1n {0*vdd} 360n {0*vdd} 360.1n {1*vdd} 380n {1*vdd} 380.1n {0*vdd} 400n {0*vdd} 400.1n {1*vdd} 420n {1*vdd} 420.1n {0*vdd} 440n {0*vdd} 440.1n {1*vdd} 460n {1*vdd} 460.1n {0*vdd})
rd_din11 d_din11 din11 50
vd_din12 d_din12 0 pwl(0n {0*vdd} 140n {0*vdd} 140.1n {1*vdd} 160n {1*vdd} 160.1n {0*vdd} 180n {0*vdd} 180.1n {1*vdd} 200n {1*vdd} 200.1n {0*vdd} 220n {0*vdd} 220.1n {1*vdd} 240n {1*vdd} 240.1n {0*vdd} 260n {0*vdd} 260.1n {1*vdd} 280n {1*vdd} 280.1n {0*vdd} 300n {0*vdd} 300.1n {1*vdd} 320n {1*vdd} 320.1n {0*vdd} 340n {0*vdd} 340.1n {1*vdd} 360n {1*vdd} 360.1n {0*vdd} 380n {0*vdd} 380.1n {1*vdd} 400n {1*vdd} 400.1n {0*vdd} 420n {0*vdd} 420.1n {1*vdd} 440n {1*vdd} 440.1n {0*vdd})
rd_din12 d_din12 din12 50
vd_din13 d_din13 0 pwl(0n {0*vdd} 160n {0*vdd} 160.1n {1*vdd} 180n {1*vdd} 180.1n {0*vdd} 200n {0*vdd} 200.1n {1*vdd} 220n {1*vdd} 220.1n {0*vdd} 240n {0*vdd} 240.1n {1*vdd} 260n {1*vdd} 260.1n {0*vdd} 280n {0*vdd} 280.1n {1*vdd} 300n {1*vdd} 300.1n {0*vdd} 320n {0*vdd} 320.1n {1*vdd} 340n {1*vdd} 340.1n {0*vdd} 360n {0*vdd} 360.1n {1*vdd} 380n {1*vdd} 380.1n {0*vdd} 400n {0*vdd} 400.1n {1*vdd} 420n {1*vdd} 420.1n {0*vdd} 440n {0*vdd} 440.1n {1*vdd} 460n {1*vdd} 460.1n {0*vdd})
rd_din13 d_din13 din13 50
vd_din14 d_din14 0 pwl(0n {0*vdd} 140n {0*vdd} 140.1n {1*vdd} 160n {1*vdd} 160.1n {0*vdd} 180n {0*vdd} 180.1n {1*vdd} 200n {1*vdd} 200.1n {0*vdd} 220n {0*vdd} 220.1n {1*vdd} 240n {1*vdd} 240.1n {0*vdd} 260n {0*vdd} 260.1n {1*vdd} 280n {1*vdd} 280.1n {0*vdd} 300n {0*vdd} 300.1n {1*vdd} 320n {1*vdd} 320.1n {0*vdd} 340n {0*vdd} 340.1n {1*vdd} 360n {1*vdd} 360.1n {0*vdd} 380n {0*vdd} 380.1n {1*vdd} 400n {1*vdd} 400.1n {0*vdd} 420n {0*vdd} 420.1n {1*vdd} 440n {1*vdd} 440.1n {0*vdd})
rd_din14 d_din14 din14 50
vd_din15 d_din15 0 pwl(0n {0*vdd} 160n {0*vdd} 160.1n {1*vdd} 180n {1*vdd} 180.1n {0*vdd} 200n {0*vdd} 200.1n {1*vdd} 220n {1*vdd} 220.1n {0*vdd} 240n {0*vdd} 240.1n {1*vdd} 260n {1*vdd} 260.1n {0*vdd} 280n {0*vdd} 280.1n {1*vdd} 300n {1*vdd} 300.1n {0*vdd} 320n {0*vdd} 320.1n {1*vdd} 340n {1*vdd} 340.1n {0*vdd} 360n {0*vdd} 360.1n {1*vdd} 380n {1*vdd} 380.1n {0*vdd} 400n {0*vdd} 400.1n {1*vdd} 420n {1*vdd} 420.1n {0*vdd} 440n {0*vdd} 440.1n {1*vdd} 460n {1*vdd} 460.1n {0*vdd})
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
vdischarge discharge 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 570n 0 570.1n {vdd} 790n {vdd} 790.1n 0)
xdischarge xdut.vddp discharge 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

.option klu bypass=1

.control
set num_threads=1
optran 0 0 0 100p 2n 0
save clk vdd sleep dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vsup#branch xdut.vddp
tran 0.5n 2271n
let half = v(vdd)[0]/2
set halfv = $&half
let matched = 0
meas tran r23b0 find v(dout0) at=489.5n
let matched = matched + (r23b0 lt half)
meas tran r23b1 find v(dout1) at=489.5n
let matched = matched + (r23b1 gt half)
meas tran r23b2 find v(dout2) at=489.5n
let matched = matched + (r23b2 lt half)
meas tran r23b3 find v(dout3) at=489.5n
let matched = matched + (r23b3 gt half)
meas tran r23b4 find v(dout4) at=489.5n
let matched = matched + (r23b4 lt half)
meas tran r23b5 find v(dout5) at=489.5n
let matched = matched + (r23b5 gt half)
meas tran r23b6 find v(dout6) at=489.5n
let matched = matched + (r23b6 lt half)
meas tran r23b7 find v(dout7) at=489.5n
let matched = matched + (r23b7 gt half)
meas tran r23b8 find v(dout8) at=489.5n
let matched = matched + (r23b8 lt half)
meas tran r23b9 find v(dout9) at=489.5n
let matched = matched + (r23b9 gt half)
meas tran r23b10 find v(dout10) at=489.5n
let matched = matched + (r23b10 lt half)
meas tran r23b11 find v(dout11) at=489.5n
let matched = matched + (r23b11 gt half)
meas tran r23b12 find v(dout12) at=489.5n
let matched = matched + (r23b12 lt half)
meas tran r23b13 find v(dout13) at=489.5n
let matched = matched + (r23b13 gt half)
meas tran r23b14 find v(dout14) at=489.5n
let matched = matched + (r23b14 lt half)
meas tran r23b15 find v(dout15) at=489.5n
let matched = matched + (r23b15 gt half)
meas tran r97b0 find v(dout0) at=1969.5n
let matched = matched + (r97b0 gt half)
meas tran r97b1 find v(dout1) at=1969.5n
let matched = matched + (r97b1 lt half)
meas tran r97b2 find v(dout2) at=1969.5n
let matched = matched + (r97b2 gt half)
meas tran r97b3 find v(dout3) at=1969.5n
let matched = matched + (r97b3 lt half)
meas tran r97b4 find v(dout4) at=1969.5n
let matched = matched + (r97b4 gt half)
meas tran r97b5 find v(dout5) at=1969.5n
let matched = matched + (r97b5 lt half)
meas tran r97b6 find v(dout6) at=1969.5n
let matched = matched + (r97b6 gt half)
meas tran r97b7 find v(dout7) at=1969.5n
let matched = matched + (r97b7 lt half)
meas tran r97b8 find v(dout8) at=1969.5n
let matched = matched + (r97b8 gt half)
meas tran r97b9 find v(dout9) at=1969.5n
let matched = matched + (r97b9 lt half)
meas tran r97b10 find v(dout10) at=1969.5n
let matched = matched + (r97b10 gt half)
meas tran r97b11 find v(dout11) at=1969.5n
let matched = matched + (r97b11 lt half)
meas tran r97b12 find v(dout12) at=1969.5n
let matched = matched + (r97b12 gt half)
meas tran r97b13 find v(dout13) at=1969.5n
let matched = matched + (r97b13 lt half)
meas tran r97b14 find v(dout14) at=1969.5n
let matched = matched + (r97b14 gt half)
meas tran r97b15 find v(dout15) at=1969.5n
let matched = matched + (r97b15 lt half)
meas tran r98b0 find v(dout0) at=1989.5n
let matched = matched + (r98b0 lt half)
meas tran r98b1 find v(dout1) at=1989.5n
let matched = matched + (r98b1 gt half)
meas tran r98b2 find v(dout2) at=1989.5n
let matched = matched + (r98b2 lt half)
meas tran r98b3 find v(dout3) at=1989.5n
let matched = matched + (r98b3 gt half)
meas tran r98b4 find v(dout4) at=1989.5n
let matched = matched + (r98b4 lt half)
meas tran r98b5 find v(dout5) at=1989.5n
let matched = matched + (r98b5 gt half)
meas tran r98b6 find v(dout6) at=1989.5n
let matched = matched + (r98b6 lt half)
meas tran r98b7 find v(dout7) at=1989.5n
let matched = matched + (r98b7 gt half)
meas tran r98b8 find v(dout8) at=1989.5n
let matched = matched + (r98b8 lt half)
meas tran r98b9 find v(dout9) at=1989.5n
let matched = matched + (r98b9 gt half)
meas tran r98b10 find v(dout10) at=1989.5n
let matched = matched + (r98b10 lt half)
meas tran r98b11 find v(dout11) at=1989.5n
let matched = matched + (r98b11 gt half)
meas tran r98b12 find v(dout12) at=1989.5n
let matched = matched + (r98b12 lt half)
meas tran r98b13 find v(dout13) at=1989.5n
let matched = matched + (r98b13 gt half)
meas tran r98b14 find v(dout14) at=1989.5n
let matched = matched + (r98b14 lt half)
meas tran r98b15 find v(dout15) at=1989.5n
let matched = matched + (r98b15 gt half)
meas tran r99b0 find v(dout0) at=2009.5n
let matched = matched + (r99b0 gt half)
meas tran r99b1 find v(dout1) at=2009.5n
let matched = matched + (r99b1 lt half)
meas tran r99b2 find v(dout2) at=2009.5n
let matched = matched + (r99b2 gt half)
meas tran r99b3 find v(dout3) at=2009.5n
let matched = matched + (r99b3 lt half)
meas tran r99b4 find v(dout4) at=2009.5n
let matched = matched + (r99b4 gt half)
meas tran r99b5 find v(dout5) at=2009.5n
let matched = matched + (r99b5 lt half)
meas tran r99b6 find v(dout6) at=2009.5n
let matched = matched + (r99b6 gt half)
meas tran r99b7 find v(dout7) at=2009.5n
let matched = matched + (r99b7 lt half)
meas tran r99b8 find v(dout8) at=2009.5n
let matched = matched + (r99b8 gt half)
meas tran r99b9 find v(dout9) at=2009.5n
let matched = matched + (r99b9 lt half)
meas tran r99b10 find v(dout10) at=2009.5n
let matched = matched + (r99b10 gt half)
meas tran r99b11 find v(dout11) at=2009.5n
let matched = matched + (r99b11 lt half)
meas tran r99b12 find v(dout12) at=2009.5n
let matched = matched + (r99b12 gt half)
meas tran r99b13 find v(dout13) at=2009.5n
let matched = matched + (r99b13 lt half)
meas tran r99b14 find v(dout14) at=2009.5n
let matched = matched + (r99b14 gt half)
meas tran r99b15 find v(dout15) at=2009.5n
let matched = matched + (r99b15 lt half)
meas tran r100b0 find v(dout0) at=2029.5n
let matched = matched + (r100b0 lt half)
meas tran r100b1 find v(dout1) at=2029.5n
let matched = matched + (r100b1 gt half)
meas tran r100b2 find v(dout2) at=2029.5n
let matched = matched + (r100b2 lt half)
meas tran r100b3 find v(dout3) at=2029.5n
let matched = matched + (r100b3 gt half)
meas tran r100b4 find v(dout4) at=2029.5n
let matched = matched + (r100b4 lt half)
meas tran r100b5 find v(dout5) at=2029.5n
let matched = matched + (r100b5 gt half)
meas tran r100b6 find v(dout6) at=2029.5n
let matched = matched + (r100b6 lt half)
meas tran r100b7 find v(dout7) at=2029.5n
let matched = matched + (r100b7 gt half)
meas tran r100b8 find v(dout8) at=2029.5n
let matched = matched + (r100b8 lt half)
meas tran r100b9 find v(dout9) at=2029.5n
let matched = matched + (r100b9 gt half)
meas tran r100b10 find v(dout10) at=2029.5n
let matched = matched + (r100b10 lt half)
meas tran r100b11 find v(dout11) at=2029.5n
let matched = matched + (r100b11 gt half)
meas tran r100b12 find v(dout12) at=2029.5n
let matched = matched + (r100b12 lt half)
meas tran r100b13 find v(dout13) at=2029.5n
let matched = matched + (r100b13 gt half)
meas tran r100b14 find v(dout14) at=2029.5n
let matched = matched + (r100b14 lt half)
meas tran r100b15 find v(dout15) at=2029.5n
let matched = matched + (r100b15 gt half)
meas tran r101b0 find v(dout0) at=2049.5n
let matched = matched + (r101b0 gt half)
meas tran r101b1 find v(dout1) at=2049.5n
let matched = matched + (r101b1 lt half)
meas tran r101b2 find v(dout2) at=2049.5n
let matched = matched + (r101b2 gt half)
meas tran r101b3 find v(dout3) at=2049.5n
let matched = matched + (r101b3 lt half)
meas tran r101b4 find v(dout4) at=2049.5n
let matched = matched + (r101b4 gt half)
meas tran r101b5 find v(dout5) at=2049.5n
let matched = matched + (r101b5 lt half)
meas tran r101b6 find v(dout6) at=2049.5n
let matched = matched + (r101b6 gt half)
meas tran r101b7 find v(dout7) at=2049.5n
let matched = matched + (r101b7 lt half)
meas tran r101b8 find v(dout8) at=2049.5n
let matched = matched + (r101b8 gt half)
meas tran r101b9 find v(dout9) at=2049.5n
let matched = matched + (r101b9 lt half)
meas tran r101b10 find v(dout10) at=2049.5n
let matched = matched + (r101b10 gt half)
meas tran r101b11 find v(dout11) at=2049.5n
let matched = matched + (r101b11 lt half)
meas tran r101b12 find v(dout12) at=2049.5n
let matched = matched + (r101b12 gt half)
meas tran r101b13 find v(dout13) at=2049.5n
let matched = matched + (r101b13 lt half)
meas tran r101b14 find v(dout14) at=2049.5n
let matched = matched + (r101b14 gt half)
meas tran r101b15 find v(dout15) at=2049.5n
let matched = matched + (r101b15 lt half)
meas tran r102b0 find v(dout0) at=2069.5n
let matched = matched + (r102b0 lt half)
meas tran r102b1 find v(dout1) at=2069.5n
let matched = matched + (r102b1 gt half)
meas tran r102b2 find v(dout2) at=2069.5n
let matched = matched + (r102b2 lt half)
meas tran r102b3 find v(dout3) at=2069.5n
let matched = matched + (r102b3 gt half)
meas tran r102b4 find v(dout4) at=2069.5n
let matched = matched + (r102b4 lt half)
meas tran r102b5 find v(dout5) at=2069.5n
let matched = matched + (r102b5 gt half)
meas tran r102b6 find v(dout6) at=2069.5n
let matched = matched + (r102b6 lt half)
meas tran r102b7 find v(dout7) at=2069.5n
let matched = matched + (r102b7 gt half)
meas tran r102b8 find v(dout8) at=2069.5n
let matched = matched + (r102b8 lt half)
meas tran r102b9 find v(dout9) at=2069.5n
let matched = matched + (r102b9 gt half)
meas tran r102b10 find v(dout10) at=2069.5n
let matched = matched + (r102b10 lt half)
meas tran r102b11 find v(dout11) at=2069.5n
let matched = matched + (r102b11 gt half)
meas tran r102b12 find v(dout12) at=2069.5n
let matched = matched + (r102b12 lt half)
meas tran r102b13 find v(dout13) at=2069.5n
let matched = matched + (r102b13 gt half)
meas tran r102b14 find v(dout14) at=2069.5n
let matched = matched + (r102b14 lt half)
meas tran r102b15 find v(dout15) at=2069.5n
let matched = matched + (r102b15 gt half)
meas tran r103b0 find v(dout0) at=2089.5n
let matched = matched + (r103b0 gt half)
meas tran r103b1 find v(dout1) at=2089.5n
let matched = matched + (r103b1 lt half)
meas tran r103b2 find v(dout2) at=2089.5n
let matched = matched + (r103b2 gt half)
meas tran r103b3 find v(dout3) at=2089.5n
let matched = matched + (r103b3 lt half)
meas tran r103b4 find v(dout4) at=2089.5n
let matched = matched + (r103b4 gt half)
meas tran r103b5 find v(dout5) at=2089.5n
let matched = matched + (r103b5 lt half)
meas tran r103b6 find v(dout6) at=2089.5n
let matched = matched + (r103b6 gt half)
meas tran r103b7 find v(dout7) at=2089.5n
let matched = matched + (r103b7 lt half)
meas tran r103b8 find v(dout8) at=2089.5n
let matched = matched + (r103b8 gt half)
meas tran r103b9 find v(dout9) at=2089.5n
let matched = matched + (r103b9 lt half)
meas tran r103b10 find v(dout10) at=2089.5n
let matched = matched + (r103b10 gt half)
meas tran r103b11 find v(dout11) at=2089.5n
let matched = matched + (r103b11 lt half)
meas tran r103b12 find v(dout12) at=2089.5n
let matched = matched + (r103b12 gt half)
meas tran r103b13 find v(dout13) at=2089.5n
let matched = matched + (r103b13 lt half)
meas tran r103b14 find v(dout14) at=2089.5n
let matched = matched + (r103b14 gt half)
meas tran r103b15 find v(dout15) at=2089.5n
let matched = matched + (r103b15 lt half)
meas tran r104b0 find v(dout0) at=2109.5n
let matched = matched + (r104b0 lt half)
meas tran r104b1 find v(dout1) at=2109.5n
let matched = matched + (r104b1 gt half)
meas tran r104b2 find v(dout2) at=2109.5n
let matched = matched + (r104b2 lt half)
meas tran r104b3 find v(dout3) at=2109.5n
let matched = matched + (r104b3 gt half)
meas tran r104b4 find v(dout4) at=2109.5n
let matched = matched + (r104b4 lt half)
meas tran r104b5 find v(dout5) at=2109.5n
let matched = matched + (r104b5 gt half)
meas tran r104b6 find v(dout6) at=2109.5n
let matched = matched + (r104b6 lt half)
meas tran r104b7 find v(dout7) at=2109.5n
let matched = matched + (r104b7 gt half)
meas tran r104b8 find v(dout8) at=2109.5n
let matched = matched + (r104b8 lt half)
meas tran r104b9 find v(dout9) at=2109.5n
let matched = matched + (r104b9 gt half)
meas tran r104b10 find v(dout10) at=2109.5n
let matched = matched + (r104b10 lt half)
meas tran r104b11 find v(dout11) at=2109.5n
let matched = matched + (r104b11 gt half)
meas tran r104b12 find v(dout12) at=2109.5n
let matched = matched + (r104b12 lt half)
meas tran r104b13 find v(dout13) at=2109.5n
let matched = matched + (r104b13 gt half)
meas tran r104b14 find v(dout14) at=2109.5n
let matched = matched + (r104b14 lt half)
meas tran r104b15 find v(dout15) at=2109.5n
let matched = matched + (r104b15 gt half)
meas tran r105b0 find v(dout0) at=2129.5n
let matched = matched + (r105b0 gt half)
meas tran r105b1 find v(dout1) at=2129.5n
let matched = matched + (r105b1 lt half)
meas tran r105b2 find v(dout2) at=2129.5n
let matched = matched + (r105b2 gt half)
meas tran r105b3 find v(dout3) at=2129.5n
let matched = matched + (r105b3 lt half)
meas tran r105b4 find v(dout4) at=2129.5n
let matched = matched + (r105b4 gt half)
meas tran r105b5 find v(dout5) at=2129.5n
let matched = matched + (r105b5 lt half)
meas tran r105b6 find v(dout6) at=2129.5n
let matched = matched + (r105b6 gt half)
meas tran r105b7 find v(dout7) at=2129.5n
let matched = matched + (r105b7 lt half)
meas tran r105b8 find v(dout8) at=2129.5n
let matched = matched + (r105b8 gt half)
meas tran r105b9 find v(dout9) at=2129.5n
let matched = matched + (r105b9 lt half)
meas tran r105b10 find v(dout10) at=2129.5n
let matched = matched + (r105b10 gt half)
meas tran r105b11 find v(dout11) at=2129.5n
let matched = matched + (r105b11 lt half)
meas tran r105b12 find v(dout12) at=2129.5n
let matched = matched + (r105b12 gt half)
meas tran r105b13 find v(dout13) at=2129.5n
let matched = matched + (r105b13 lt half)
meas tran r105b14 find v(dout14) at=2129.5n
let matched = matched + (r105b14 gt half)
meas tran r105b15 find v(dout15) at=2129.5n
let matched = matched + (r105b15 lt half)
meas tran r106b0 find v(dout0) at=2149.5n
let matched = matched + (r106b0 lt half)
meas tran r106b1 find v(dout1) at=2149.5n
let matched = matched + (r106b1 gt half)
meas tran r106b2 find v(dout2) at=2149.5n
let matched = matched + (r106b2 lt half)
meas tran r106b3 find v(dout3) at=2149.5n
let matched = matched + (r106b3 gt half)
meas tran r106b4 find v(dout4) at=2149.5n
let matched = matched + (r106b4 lt half)
meas tran r106b5 find v(dout5) at=2149.5n
let matched = matched + (r106b5 gt half)
meas tran r106b6 find v(dout6) at=2149.5n
let matched = matched + (r106b6 lt half)
meas tran r106b7 find v(dout7) at=2149.5n
let matched = matched + (r106b7 gt half)
meas tran r106b8 find v(dout8) at=2149.5n
let matched = matched + (r106b8 lt half)
meas tran r106b9 find v(dout9) at=2149.5n
let matched = matched + (r106b9 gt half)
meas tran r106b10 find v(dout10) at=2149.5n
let matched = matched + (r106b10 lt half)
meas tran r106b11 find v(dout11) at=2149.5n
let matched = matched + (r106b11 gt half)
meas tran r106b12 find v(dout12) at=2149.5n
let matched = matched + (r106b12 lt half)
meas tran r106b13 find v(dout13) at=2149.5n
let matched = matched + (r106b13 gt half)
meas tran r106b14 find v(dout14) at=2149.5n
let matched = matched + (r106b14 lt half)
meas tran r106b15 find v(dout15) at=2149.5n
let matched = matched + (r106b15 gt half)
meas tran r107b0 find v(dout0) at=2169.5n
let matched = matched + (r107b0 gt half)
meas tran r107b1 find v(dout1) at=2169.5n
let matched = matched + (r107b1 lt half)
meas tran r107b2 find v(dout2) at=2169.5n
let matched = matched + (r107b2 gt half)
meas tran r107b3 find v(dout3) at=2169.5n
let matched = matched + (r107b3 lt half)
meas tran r107b4 find v(dout4) at=2169.5n
let matched = matched + (r107b4 gt half)
meas tran r107b5 find v(dout5) at=2169.5n
let matched = matched + (r107b5 lt half)
meas tran r107b6 find v(dout6) at=2169.5n
let matched = matched + (r107b6 gt half)
meas tran r107b7 find v(dout7) at=2169.5n
let matched = matched + (r107b7 lt half)
meas tran r107b8 find v(dout8) at=2169.5n
let matched = matched + (r107b8 gt half)
meas tran r107b9 find v(dout9) at=2169.5n
let matched = matched + (r107b9 lt half)
meas tran r107b10 find v(dout10) at=2169.5n
let matched = matched + (r107b10 gt half)
meas tran r107b11 find v(dout11) at=2169.5n
let matched = matched + (r107b11 lt half)
meas tran r107b12 find v(dout12) at=2169.5n
let matched = matched + (r107b12 gt half)
meas tran r107b13 find v(dout13) at=2169.5n
let matched = matched + (r107b13 lt half)
meas tran r107b14 find v(dout14) at=2169.5n
let matched = matched + (r107b14 gt half)
meas tran r107b15 find v(dout15) at=2169.5n
let matched = matched + (r107b15 lt half)
meas tran r108b0 find v(dout0) at=2189.5n
let matched = matched + (r108b0 lt half)
meas tran r108b1 find v(dout1) at=2189.5n
let matched = matched + (r108b1 gt half)
meas tran r108b2 find v(dout2) at=2189.5n
let matched = matched + (r108b2 lt half)
meas tran r108b3 find v(dout3) at=2189.5n
let matched = matched + (r108b3 gt half)
meas tran r108b4 find v(dout4) at=2189.5n
let matched = matched + (r108b4 lt half)
meas tran r108b5 find v(dout5) at=2189.5n
let matched = matched + (r108b5 gt half)
meas tran r108b6 find v(dout6) at=2189.5n
let matched = matched + (r108b6 lt half)
meas tran r108b7 find v(dout7) at=2189.5n
let matched = matched + (r108b7 gt half)
meas tran r108b8 find v(dout8) at=2189.5n
let matched = matched + (r108b8 lt half)
meas tran r108b9 find v(dout9) at=2189.5n
let matched = matched + (r108b9 gt half)
meas tran r108b10 find v(dout10) at=2189.5n
let matched = matched + (r108b10 lt half)
meas tran r108b11 find v(dout11) at=2189.5n
let matched = matched + (r108b11 gt half)
meas tran r108b12 find v(dout12) at=2189.5n
let matched = matched + (r108b12 lt half)
meas tran r108b13 find v(dout13) at=2189.5n
let matched = matched + (r108b13 gt half)
meas tran r108b14 find v(dout14) at=2189.5n
let matched = matched + (r108b14 lt half)
meas tran r108b15 find v(dout15) at=2189.5n
let matched = matched + (r108b15 gt half)
meas tran r109b0 find v(dout0) at=2209.5n
let matched = matched + (r109b0 gt half)
meas tran r109b1 find v(dout1) at=2209.5n
let matched = matched + (r109b1 lt half)
meas tran r109b2 find v(dout2) at=2209.5n
let matched = matched + (r109b2 gt half)
meas tran r109b3 find v(dout3) at=2209.5n
let matched = matched + (r109b3 lt half)
meas tran r109b4 find v(dout4) at=2209.5n
let matched = matched + (r109b4 gt half)
meas tran r109b5 find v(dout5) at=2209.5n
let matched = matched + (r109b5 lt half)
meas tran r109b6 find v(dout6) at=2209.5n
let matched = matched + (r109b6 gt half)
meas tran r109b7 find v(dout7) at=2209.5n
let matched = matched + (r109b7 lt half)
meas tran r109b8 find v(dout8) at=2209.5n
let matched = matched + (r109b8 gt half)
meas tran r109b9 find v(dout9) at=2209.5n
let matched = matched + (r109b9 lt half)
meas tran r109b10 find v(dout10) at=2209.5n
let matched = matched + (r109b10 gt half)
meas tran r109b11 find v(dout11) at=2209.5n
let matched = matched + (r109b11 lt half)
meas tran r109b12 find v(dout12) at=2209.5n
let matched = matched + (r109b12 gt half)
meas tran r109b13 find v(dout13) at=2209.5n
let matched = matched + (r109b13 lt half)
meas tran r109b14 find v(dout14) at=2209.5n
let matched = matched + (r109b14 gt half)
meas tran r109b15 find v(dout15) at=2209.5n
let matched = matched + (r109b15 lt half)
meas tran r110b0 find v(dout0) at=2229.5n
let matched = matched + (r110b0 lt half)
meas tran r110b1 find v(dout1) at=2229.5n
let matched = matched + (r110b1 gt half)
meas tran r110b2 find v(dout2) at=2229.5n
let matched = matched + (r110b2 lt half)
meas tran r110b3 find v(dout3) at=2229.5n
let matched = matched + (r110b3 gt half)
meas tran r110b4 find v(dout4) at=2229.5n
let matched = matched + (r110b4 lt half)
meas tran r110b5 find v(dout5) at=2229.5n
let matched = matched + (r110b5 gt half)
meas tran r110b6 find v(dout6) at=2229.5n
let matched = matched + (r110b6 lt half)
meas tran r110b7 find v(dout7) at=2229.5n
let matched = matched + (r110b7 gt half)
meas tran r110b8 find v(dout8) at=2229.5n
let matched = matched + (r110b8 lt half)
meas tran r110b9 find v(dout9) at=2229.5n
let matched = matched + (r110b9 gt half)
meas tran r110b10 find v(dout10) at=2229.5n
let matched = matched + (r110b10 lt half)
meas tran r110b11 find v(dout11) at=2229.5n
let matched = matched + (r110b11 gt half)
meas tran r110b12 find v(dout12) at=2229.5n
let matched = matched + (r110b12 lt half)
meas tran r110b13 find v(dout13) at=2229.5n
let matched = matched + (r110b13 gt half)
meas tran r110b14 find v(dout14) at=2229.5n
let matched = matched + (r110b14 lt half)
meas tran r110b15 find v(dout15) at=2229.5n
let matched = matched + (r110b15 gt half)
meas tran r111b0 find v(dout0) at=2249.5n
let matched = matched + (r111b0 gt half)
meas tran r111b1 find v(dout1) at=2249.5n
let matched = matched + (r111b1 lt half)
meas tran r111b2 find v(dout2) at=2249.5n
let matched = matched + (r111b2 gt half)
meas tran r111b3 find v(dout3) at=2249.5n
let matched = matched + (r111b3 lt half)
meas tran r111b4 find v(dout4) at=2249.5n
let matched = matched + (r111b4 gt half)
meas tran r111b5 find v(dout5) at=2249.5n
let matched = matched + (r111b5 lt half)
meas tran r111b6 find v(dout6) at=2249.5n
let matched = matched + (r111b6 gt half)
meas tran r111b7 find v(dout7) at=2249.5n
let matched = matched + (r111b7 lt half)
meas tran r111b8 find v(dout8) at=2249.5n
let matched = matched + (r111b8 gt half)
meas tran r111b9 find v(dout9) at=2249.5n
let matched = matched + (r111b9 lt half)
meas tran r111b10 find v(dout10) at=2249.5n
let matched = matched + (r111b10 gt half)
meas tran r111b11 find v(dout11) at=2249.5n
let matched = matched + (r111b11 lt half)
meas tran r111b12 find v(dout12) at=2249.5n
let matched = matched + (r111b12 gt half)
meas tran r111b13 find v(dout13) at=2249.5n
let matched = matched + (r111b13 lt half)
meas tran r111b14 find v(dout14) at=2249.5n
let matched = matched + (r111b14 gt half)
meas tran r111b15 find v(dout15) at=2249.5n
let matched = matched + (r111b15 lt half)
meas tran r112b0 find v(dout0) at=2269.5n
let matched = matched + (r112b0 lt half)
meas tran r112b1 find v(dout1) at=2269.5n
let matched = matched + (r112b1 gt half)
meas tran r112b2 find v(dout2) at=2269.5n
let matched = matched + (r112b2 lt half)
meas tran r112b3 find v(dout3) at=2269.5n
let matched = matched + (r112b3 gt half)
meas tran r112b4 find v(dout4) at=2269.5n
let matched = matched + (r112b4 lt half)
meas tran r112b5 find v(dout5) at=2269.5n
let matched = matched + (r112b5 gt half)
meas tran r112b6 find v(dout6) at=2269.5n
let matched = matched + (r112b6 lt half)
meas tran r112b7 find v(dout7) at=2269.5n
let matched = matched + (r112b7 gt half)
meas tran r112b8 find v(dout8) at=2269.5n
let matched = matched + (r112b8 lt half)
meas tran r112b9 find v(dout9) at=2269.5n
let matched = matched + (r112b9 gt half)
meas tran r112b10 find v(dout10) at=2269.5n
let matched = matched + (r112b10 lt half)
meas tran r112b11 find v(dout11) at=2269.5n
let matched = matched + (r112b11 gt half)
meas tran r112b12 find v(dout12) at=2269.5n
let matched = matched + (r112b12 lt half)
meas tran r112b13 find v(dout13) at=2269.5n
let matched = matched + (r112b13 gt half)
meas tran r112b14 find v(dout14) at=2269.5n
let matched = matched + (r112b14 lt half)
meas tran r112b15 find v(dout15) at=2269.5n
let matched = matched + (r112b15 gt half)
let bit_errors = 272 - matched
print bit_errors
meas tran qvdd integ i(vsup) from=869n to=1869n
meas tran window_end find time at=1869n
let standby_ua = -qvdd/(window_end - 869n)*1e6
meas tran vddp_end find v(xdut.vddp) at=1869n
print standby_ua vddp_end
.endc
.end
