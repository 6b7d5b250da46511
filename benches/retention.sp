* retention: power-down current and read-back (typed out by benches/generate.py)
.include cells/column.spice
.include cells/linestore.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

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
vd_ce d_ce 0 pwl(0n {0*vdd} 140n {0*vdd} 140.1n {1*vdd} 160n {1*vdd} 160.1n {0*vdd} 5220n {0*vdd} 5220.1n {1*vdd} 5540n {1*vdd} 5540.1n {0*vdd})
xff_ce clk d_ce 0 0 vbench vbench ce sky130_fd_sc_hd__dfxtp_1
vd_we d_we 0 pwl(0n {0*vdd})
xff_we clk d_we 0 0 vbench vbench we sky130_fd_sc_hd__dfxtp_1
vd_a0 d_a0 0 pwl(0n {0*vdd} 140n {0*vdd} 140.1n {1*vdd} 160n {1*vdd} 160.1n {0*vdd} 5240n {0*vdd} 5240.1n {1*vdd} 5260n {1*vdd} 5260.1n {0*vdd} 5280n {0*vdd} 5280.1n {1*vdd} 5300n {1*vdd} 5300.1n {0*vdd} 5320n {0*vdd} 5320.1n {1*vdd} 5340n {1*vdd} 5340.1n {0*vdd} 5360n {0*vdd} 5360.1n {1*vdd} 5380n {1*vdd} 5380.1n {0*vdd} 5400n {0*vdd} 5400.1n {1*vdd} 5420n {1*vdd} 5420.1n {0*vdd} 5440n {0*vdd} 5440.1n {1*vdd} 5460n {1*vdd} 5460.1n {0*vdd} 5480n {0*vdd} 5480.1n {1*vdd} 5500n {1*vdd} 5500.1n {0*vdd} 5520n {0*vdd} 5520.1n {1*vdd} 5540n {1*vdd} 5540.1n {0*vdd})
xff_a0 clk d_a0 0 0 vbench vbench a0 sky130_fd_sc_hd__dfxtp_1
vd_a1 d_a1 0 pwl(0n {0*vdd} 5260n {0*vdd} 5260.1n {1*vdd} 5300n {1*vdd} 5300.1n {0*vdd} 5340n {0*vdd} 5340.1n {1*vdd} 5380n {1*vdd} 5380.1n {0*vdd} 5420n {0*vdd} 5420.1n {1*vdd} 5460n {1*vdd} 5460.1n {0*vdd} 5500n {0*vdd} 5500.1n {1*vdd} 5540n {1*vdd} 5540.1n {0*vdd})
xff_a1 clk d_a1 0 0 vbench vbench a1 sky130_fd_sc_hd__dfxtp_1
vd_a2 d_a2 0 pwl(0n {0*vdd} 140n {0*vdd} 140.1n {1*vdd} 160n {1*vdd} 160.1n {0*vdd} 5300n {0*vdd} 5300.1n {1*vdd} 5380n {1*vdd} 5380.1n {0*vdd} 5460n {0*vdd} 5460.1n {1*vdd} 5540n {1*vdd} 5540.1n {0*vdd})
xff_a2 clk d_a2 0 0 vbench vbench a2 sky130_fd_sc_hd__dfxtp_1
vd_a3 d_a3 0 pwl(0n {0*vdd} 5380n {0*vdd} 5380.1n {1*vdd} 5540n {1*vdd} 5540.1n {0*vdd})
xff_a3 clk d_a3 0 0 vbench vbench a3 sky130_fd_sc_hd__dfxtp_1
vd_din0 d_din0 0 pwl(0n {0*vdd})
xff_din0 clk d_din0 0 0 vbench vbench din0 sky130_fd_sc_hd__dfxtp_1
vd_din1 d_din1 0 pwl(0n {0*vdd})
xff_din1 clk d_din1 0 0 vbench vbench din1 sky130_fd_sc_hd__dfxtp_1
vd_din2 d_din2 0 pwl(0n {0*vdd})
xff_din2 clk d_din2 0 0 vbench vbench din2 sky130_fd_sc_hd__dfxtp_1
vd_din3 d_din3 0 pwl(0n {0*vdd})
xff_din3 clk d_din3 0 0 vbench vbench din3 sky130_fd_sc_hd__dfxtp_1
vd_din4 d_din4 0 pwl(0n {0*vdd})
xff_din4 clk d_din4 0 0 vbench vbench din4 sky130_fd_sc_hd__dfxtp_1
vd_din5 d_din5 0 pwl(0n {0*vdd})
xff_din5 clk d_din5 0 0 vbench vbench din5 sky130_fd_sc_hd__dfxtp_1
vd_din6 d_din6 0 pwl(0n {0*vdd})
xff_din6 clk d_din6 0 0 vbench vbench din6 sky130_fd_sc_hd__dfxtp_1
vd_din7 d_din7 0 pwl(0n {0*vdd})
xff_din7 clk d_din7 0 0 vbench vbench din7 sky130_fd_sc_hd__dfxtp_1
vd_din8 d_din8 0 pwl(0n {0*vdd})
xff_din8 clk d_din8 0 0 vbench vbench din8 sky130_fd_sc_hd__dfxtp_1
vd_din9 d_din9 0 pwl(0n {0*vdd})
xff_din9 clk d_din9 0 0 vbench vbench din9 sky130_fd_sc_hd__dfxtp_1
vd_din10 d_din10 0 pwl(0n {0*vdd})
xff_din10 clk d_din10 0 0 vbench vbench din10 sky130_fd_sc_hd__dfxtp_1
vd_din11 d_din11 0 pwl(0n {0*vdd})
xff_din11 clk d_din11 0 0 vbench vbench din11 sky130_fd_sc_hd__dfxtp_1
vd_din12 d_din12 0 pwl(0n {0*vdd})
xff_din12 clk d_din12 0 0 vbench vbench din12 sky130_fd_sc_hd__dfxtp_1
vd_din13 d_din13 0 pwl(0n {0*vdd})
xff_din13 clk d_din13 0 0 vbench vbench din13 sky130_fd_sc_hd__dfxtp_1
vd_din14 d_din14 0 pwl(0n {0*vdd})
xff_din14 clk d_din14 0 0 vbench vbench din14 sky130_fd_sc_hd__dfxtp_1
vd_din15 d_din15 0 pwl(0n {0*vdd})
xff_din15 clk d_din15 0 0 vbench vbench din15 sky130_fd_sc_hd__dfxtp_1
vd_sleep d_sleep 0 pwl(0n {0*vdd} 140n {0*vdd} 140.1n {1*vdd} 5140n {1*vdd} 5140.1n {0*vdd})
xff_sleep clk d_sleep 0 0 vbench vbench sleep sky130_fd_sc_hd__dfxtp_1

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

* initial state
.ic v(xdut.vddp)=0
.ic v(xdut.xcol0.xcell0.q)={1*vdd} v(xdut.xcol0.xcell0.qb)={0*vdd}
.ic v(xdut.xcol1.xcell0.q)={0*vdd} v(xdut.xcol1.xcell0.qb)={1*vdd}
.ic v(xdut.xcol2.xcell0.q)={1*vdd} v(xdut.xcol2.xcell0.qb)={0*vdd}
.ic v(xdut.xcol3.xcell0.q)={0*vdd} v(xdut.xcol3.xcell0.qb)={1*vdd}
.ic v(xdut.xcol4.xcell0.q)={1*vdd} v(xdut.xcol4.xcell0.qb)={0*vdd}
.ic v(xdut.xcol5.xcell0.q)={0*vdd} v(xdut.xcol5.xcell0.qb)={1*vdd}
.ic v(xdut.xcol6.xcell0.q)={1*vdd} v(xdut.xcol6.xcell0.qb)={0*vdd}
.ic v(xdut.xcol7.xcell0.q)={0*vdd} v(xdut.xcol7.xcell0.qb)={1*vdd}
.ic v(xdut.xcol8.xcell0.q)={1*vdd} v(xdut.xcol8.xcell0.qb)={0*vdd}
.ic v(xdut.xcol9.xcell0.q)={0*vdd} v(xdut.xcol9.xcell0.qb)={1*vdd}
.ic v(xdut.xcol10.xcell0.q)={1*vdd} v(xdut.xcol10.xcell0.qb)={0*vdd}
.ic v(xdut.xcol11.xcell0.q)={0*vdd} v(xdut.xcol11.xcell0.qb)={1*vdd}
.ic v(xdut.xcol12.xcell0.q)={1*vdd} v(xdut.xcol12.xcell0.qb)={0*vdd}
.ic v(xdut.xcol13.xcell0.q)={0*vdd} v(xdut.xcol13.xcell0.qb)={1*vdd}
.ic v(xdut.xcol14.xcell0.q)={1*vdd} v(xdut.xcol14.xcell0.qb)={0*vdd}
.ic v(xdut.xcol15.xcell0.q)={0*vdd} v(xdut.xcol15.xcell0.qb)={1*vdd}
.ic v(xdut.xcol0.xcell1.q)={0*vdd} v(xdut.xcol0.xcell1.qb)={1*vdd}
.ic v(xdut.xcol1.xcell1.q)={1*vdd} v(xdut.xcol1.xcell1.qb)={0*vdd}
.ic v(xdut.xcol2.xcell1.q)={0*vdd} v(xdut.xcol2.xcell1.qb)={1*vdd}
.ic v(xdut.xcol3.xcell1.q)={1*vdd} v(xdut.xcol3.xcell1.qb)={0*vdd}
.ic v(xdut.xcol4.xcell1.q)={0*vdd} v(xdut.xcol4.xcell1.qb)={1*vdd}
.ic v(xdut.xcol5.xcell1.q)={1*vdd} v(xdut.xcol5.xcell1.qb)={0*vdd}
.ic v(xdut.xcol6.xcell1.q)={0*vdd} v(xdut.xcol6.xcell1.qb)={1*vdd}
.ic v(xdut.xcol7.xcell1.q)={1*vdd} v(xdut.xcol7.xcell1.qb)={0*vdd}
.ic v(xdut.xcol8.xcell1.q)={0*vdd} v(xdut.xcol8.xcell1.qb)={1*vdd}
.ic v(xdut.xcol9.xcell1.q)={1*vdd} v(xdut.xcol9.xcell1.qb)={0*vdd}
.ic v(xdut.xcol10.xcell1.q)={0*vdd} v(xdut.xcol10.xcell1.qb)={1*vdd}
.ic v(xdut.xcol11.xcell1.q)={1*vdd} v(xdut.xcol11.xcell1.qb)={0*vdd}
.ic v(xdut.xcol12.xcell1.q)={0*vdd} v(xdut.xcol12.xcell1.qb)={1*vdd}
.ic v(xdut.xcol13.xcell1.q)={1*vdd} v(xdut.xcol13.xcell1.qb)={0*vdd}
.ic v(xdut.xcol14.xcell1.q)={0*vdd} v(xdut.xcol14.xcell1.qb)={1*vdd}
.ic v(xdut.xcol15.xcell1.q)={1*vdd} v(xdut.xcol15.xcell1.qb)={0*vdd}
.ic v(xdut.xcol0.xcell2.q)={1*vdd} v(xdut.xcol0.xcell2.qb)={0*vdd}
.ic v(xdut.xcol1.xcell2.q)={0*vdd} v(xdut.xcol1.xcell2.qb)={1*vdd}
.ic v(xdut.xcol2.xcell2.q)={1*vdd} v(xdut.xcol2.xcell2.qb)={0*vdd}
.ic v(xdut.xcol3.xcell2.q)={0*vdd} v(xdut.xcol3.xcell2.qb)={1*vdd}
.ic v(xdut.xcol4.xcell2.q)={1*vdd} v(xdut.xcol4.xcell2.qb)={0*vdd}
.ic v(xdut.xcol5.xcell2.q)={0*vdd} v(xdut.xcol5.xcell2.qb)={1*vdd}
.ic v(xdut.xcol6.xcell2.q)={1*vdd} v(xdut.xcol6.xcell2.qb)={0*vdd}
.ic v(xdut.xcol7.xcell2.q)={0*vdd} v(xdut.xcol7.xcell2.qb)={1*vdd}
.ic v(xdut.xcol8.xcell2.q)={1*vdd} v(xdut.xcol8.xcell2.qb)={0*vdd}
.ic v(xdut.xcol9.xcell2.q)={0*vdd} v(xdut.xcol9.xcell2.qb)={1*vdd}
.ic v(xdut.xcol10.xcell2.q)={1*vdd} v(xdut.xcol10.xcell2.qb)={0*vdd}
.ic v(xdut.xcol11.xcell2.q)={0*vdd} v(xdut.xcol11.xcell2.qb)={1*vdd}
.ic v(xdut.xcol12.xcell2.q)={1*vdd} v(xdut.xcol12.xcell2.qb)={0*vdd}
.ic v(xdut.xcol13.xcell2.q)={0*vdd} v(xdut.xcol13.xcell2.qb)={1*vdd}
.ic v(xdut.xcol14.xcell2.q)={1*vdd} v(xdut.xcol14.xcell2.qb)={0*vdd}
.ic v(xdut.xcol15.xcell2.q)={0*vdd} v(xdut.xcol15.xcell2.qb)={1*vdd}
.ic v(xdut.xcol0.xcell3.q)={0*vdd} v(xdut.xcol0.xcell3.qb)={1*vdd}
.ic v(xdut.xcol1.xcell3.q)={1*vdd} v(xdut.xcol1.xcell3.qb)={0*vdd}
.ic v(xdut.xcol2.xcell3.q)={0*vdd} v(xdut.xcol2.xcell3.qb)={1*vdd}
.ic v(xdut.xcol3.xcell3.q)={1*vdd} v(xdut.xcol3.xcell3.qb)={0*vdd}
.ic v(xdut.xcol4.xcell3.q)={0*vdd} v(xdut.xcol4.xcell3.qb)={1*vdd}
.ic v(xdut.xcol5.xcell3.q)={1*vdd} v(xdut.xcol5.xcell3.qb)={0*vdd}
.ic v(xdut.xcol6.xcell3.q)={0*vdd} v(xdut.xcol6.xcell3.qb)={1*vdd}
.ic v(xdut.xcol7.xcell3.q)={1*vdd} v(xdut.xcol7.xcell3.qb)={0*vdd}
.ic v(xdut.xcol8.xcell3.q)={0*vdd} v(xdut.xcol8.xcell3.qb)={1*vdd}
.ic v(xdut.xcol9.xcell3.q)={1*vdd} v(xdut.xcol9.xcell3.qb)={0*vdd}
.ic v(xdut.xcol10.xcell3.q)={0*vdd} v(xdut.xcol10.xcell3.qb)={1*vdd}
.ic v(xdut.xcol11.xcell3.q)={1*vdd} v(xdut.xcol11.xcell3.qb)={0*vdd}
.ic v(xdut.xcol12.xcell3.q)={0*vdd} v(xdut.xcol12.xcell3.qb)={1*vdd}
.ic v(xdut.xcol13.xcell3.q)={1*vdd} v(xdut.xcol13.xcell3.qb)={0*vdd}
.ic v(xdut.xcol14.xcell3.q)={0*vdd} v(xdut.xcol14.xcell3.qb)={1*vdd}
.ic v(xdut.xcol15.xcell3.q)={1*vdd} v(xdut.xcol15.xcell3.qb)={0*vdd}
.ic v(xdut.xcol0.xcell4.q)={1*vdd} v(xdut.xcol0.xcell4.qb)={0*vdd}
.ic v(xdut.xcol1.xcell4.q)={0*vdd} v(xdut.xcol1.xcell4.qb)={1*vdd}
.ic v(xdut.xcol2.xcell4.q)={1*vdd} v(xdut.xcol2.xcell4.qb)={0*vdd}
.ic v(xdut.xcol3.xcell4.q)={0*vdd} v(xdut.xcol3.xcell4.qb)={1*vdd}
.ic v(xdut.xcol4.xcell4.q)={1*vdd} v(xdut.xcol4.xcell4.qb)={0*vdd}
.ic v(xdut.xcol5.xcell4.q)={0*vdd} v(xdut.xcol5.xcell4.qb)={1*vdd}
.ic v(xdut.xcol6.xcell4.q)={1*vdd} v(xdut.xcol6.xcell4.qb)={0*vdd}
.ic v(xdut.xcol7.xcell4.q)={0*vdd} v(xdut.xcol7.xcell4.qb)={1*vdd}
.ic v(xdut.xcol8.xcell4.q)={1*vdd} v(xdut.xcol8.xcell4.qb)={0*vdd}
.ic v(xdut.xcol9.xcell4.q)={0*vdd} v(xdut.xcol9.xcell4.qb)={1*vdd}
.ic v(xdut.xcol10.xcell4.q)={1*vdd} v(xdut.xcol10.xcell4.qb)={0*vdd}
.ic v(xdut.xcol11.xcell4.q)={0*vdd} v(xdut.xcol11.xcell4.qb)={1*vdd}
.ic v(xdut.xcol12.xcell4.q)={1*vdd} v(xdut.xcol12.xcell4.qb)={0*vdd}
.ic v(xdut.xcol13.xcell4.q)={0*vdd} v(xdut.xcol13.xcell4.qb)={1*vdd}
.ic v(xdut.xcol14.xcell4.q)={1*vdd} v(xdut.xcol14.xcell4.qb)={0*vdd}
.ic v(xdut.xcol15.xcell4.q)={0*vdd} v(xdut.xcol15.xcell4.qb)={1*vdd}
.ic v(xdut.xcol0.xcell5.q)={0*vdd} v(xdut.xcol0.xcell5.qb)={1*vdd}
.ic v(xdut.xcol1.xcell5.q)={1*vdd} v(xdut.xcol1.xcell5.qb)={0*vdd}
.ic v(xdut.xcol2.xcell5.q)={0*vdd} v(xdut.xcol2.xcell5.qb)={1*vdd}
.ic v(xdut.xcol3.xcell5.q)={1*vdd} v(xdut.xcol3.xcell5.qb)={0*vdd}
.ic v(xdut.xcol4.xcell5.q)={0*vdd} v(xdut.xcol4.xcell5.qb)={1*vdd}
.ic v(xdut.xcol5.xcell5.q)={1*vdd} v(xdut.xcol5.xcell5.qb)={0*vdd}
.ic v(xdut.xcol6.xcell5.q)={0*vdd} v(xdut.xcol6.xcell5.qb)={1*vdd}
.ic v(xdut.xcol7.xcell5.q)={1*vdd} v(xdut.xcol7.xcell5.qb)={0*vdd}
.ic v(xdut.xcol8.xcell5.q)={0*vdd} v(xdut.xcol8.xcell5.qb)={1*vdd}
.ic v(xdut.xcol9.xcell5.q)={1*vdd} v(xdut.xcol9.xcell5.qb)={0*vdd}
.ic v(xdut.xcol10.xcell5.q)={0*vdd} v(xdut.xcol10.xcell5.qb)={1*vdd}
.ic v(xdut.xcol11.xcell5.q)={1*vdd} v(xdut.xcol11.xcell5.qb)={0*vdd}
.ic v(xdut.xcol12.xcell5.q)={0*vdd} v(xdut.xcol12.xcell5.qb)={1*vdd}
.ic v(xdut.xcol13.xcell5.q)={1*vdd} v(xdut.xcol13.xcell5.qb)={0*vdd}
.ic v(xdut.xcol14.xcell5.q)={0*vdd} v(xdut.xcol14.xcell5.qb)={1*vdd}
.ic v(xdut.xcol15.xcell5.q)={1*vdd} v(xdut.xcol15.xcell5.qb)={0*vdd}
.ic v(xdut.xcol0.xcell6.q)={1*vdd} v(xdut.xcol0.xcell6.qb)={0*vdd}
.ic v(xdut.xcol1.xcell6.q)={0*vdd} v(xdut.xcol1.xcell6.qb)={1*vdd}
.ic v(xdut.xcol2.xcell6.q)={1*vdd} v(xdut.xcol2.xcell6.qb)={0*vdd}
.ic v(xdut.xcol3.xcell6.q)={0*vdd} v(xdut.xcol3.xcell6.qb)={1*vdd}
.ic v(xdut.xcol4.xcell6.q)={1*vdd} v(xdut.xcol4.xcell6.qb)={0*vdd}
.ic v(xdut.xcol5.xcell6.q)={0*vdd} v(xdut.xcol5.xcell6.qb)={1*vdd}
.ic v(xdut.xcol6.xcell6.q)={1*vdd} v(xdut.xcol6.xcell6.qb)={0*vdd}
.ic v(xdut.xcol7.xcell6.q)={0*vdd} v(xdut.xcol7.xcell6.qb)={1*vdd}
.ic v(xdut.xcol8.xcell6.q)={1*vdd} v(xdut.xcol8.xcell6.qb)={0*vdd}
.ic v(xdut.xcol9.xcell6.q)={0*vdd} v(xdut.xcol9.xcell6.qb)={1*vdd}
.ic v(xdut.xcol10.xcell6.q)={1*vdd} v(xdut.xcol10.xcell6.qb)={0*vdd}
.ic v(xdut.xcol11.xcell6.q)={0*vdd} v(xdut.xcol11.xcell6.qb)={1*vdd}
.ic v(xdut.xcol12.xcell6.q)={1*vdd} v(xdut.xcol12.xcell6.qb)={0*vdd}
.ic v(xdut.xcol13.xcell6.q)={0*vdd} v(xdut.xcol13.xcell6.qb)={1*vdd}
.ic v(xdut.xcol14.xcell6.q)={1*vdd} v(xdut.xcol14.xcell6.qb)={0*vdd}
.ic v(xdut.xcol15.xcell6.q)={0*vdd} v(xdut.xcol15.xcell6.qb)={1*vdd}
.ic v(xdut.xcol0.xcell7.q)={0*vdd} v(xdut.xcol0.xcell7.qb)={1*vdd}
.ic v(xdut.xcol1.xcell7.q)={1*vdd} v(xdut.xcol1.xcell7.qb)={0*vdd}
.ic v(xdut.xcol2.xcell7.q)={0*vdd} v(xdut.xcol2.xcell7.qb)={1*vdd}
.ic v(xdut.xcol3.xcell7.q)={1*vdd} v(xdut.xcol3.xcell7.qb)={0*vdd}
.ic v(xdut.xcol4.xcell7.q)={0*vdd} v(xdut.xcol4.xcell7.qb)={1*vdd}
.ic v(xdut.xcol5.xcell7.q)={1*vdd} v(xdut.xcol5.xcell7.qb)={0*vdd}
.ic v(xdut.xcol6.xcell7.q)={0*vdd} v(xdut.xcol6.xcell7.qb)={1*vdd}
.ic v(xdut.xcol7.xcell7.q)={1*vdd} v(xdut.xcol7.xcell7.qb)={0*vdd}
.ic v(xdut.xcol8.xcell7.q)={0*vdd} v(xdut.xcol8.xcell7.qb)={1*vdd}
.ic v(xdut.xcol9.xcell7.q)={1*vdd} v(xdut.xcol9.xcell7.qb)={0*vdd}
.ic v(xdut.xcol10.xcell7.q)={0*vdd} v(xdut.xcol10.xcell7.qb)={1*vdd}
.ic v(xdut.xcol11.xcell7.q)={1*vdd} v(xdut.xcol11.xcell7.qb)={0*vdd}
.ic v(xdut.xcol12.xcell7.q)={0*vdd} v(xdut.xcol12.xcell7.qb)={1*vdd}
.ic v(xdut.xcol13.xcell7.q)={1*vdd} v(xdut.xcol13.xcell7.qb)={0*vdd}
.ic v(xdut.xcol14.xcell7.q)={0*vdd} v(xdut.xcol14.xcell7.qb)={1*vdd}
.ic v(xdut.xcol15.xcell7.q)={1*vdd} v(xdut.xcol15.xcell7.qb)={0*vdd}
.ic v(xdut.xcol0.xcell8.q)={1*vdd} v(xdut.xcol0.xcell8.qb)={0*vdd}
.ic v(xdut.xcol1.xcell8.q)={0*vdd} v(xdut.xcol1.xcell8.qb)={1*vdd}
.ic v(xdut.xcol2.xcell8.q)={1*vdd} v(xdut.xcol2.xcell8.qb)={0*vdd}
.ic v(xdut.xcol3.xcell8.q)={0*vdd} v(xdut.xcol3.xcell8.qb)={1*vdd}
.ic v(xdut.xcol4.xcell8.q)={1*vdd} v(xdut.xcol4.xcell8.qb)={0*vdd}
.ic v(xdut.xcol5.xcell8.q)={0*vdd} v(xdut.xcol5.xcell8.qb)={1*vdd}
.ic v(xdut.xcol6.xcell8.q)={1*vdd} v(xdut.xcol6.xcell8.qb)={0*vdd}
.ic v(xdut.xcol7.xcell8.q)={0*vdd} v(xdut.xcol7.xcell8.qb)={1*vdd}
.ic v(xdut.xcol8.xcell8.q)={1*vdd} v(xdut.xcol8.xcell8.qb)={0*vdd}
.ic v(xdut.xcol9.xcell8.q)={0*vdd} v(xdut.xcol9.xcell8.qb)={1*vdd}
.ic v(xdut.xcol10.xcell8.q)={1*vdd} v(xdut.xcol10.xcell8.qb)={0*vdd}
.ic v(xdut.xcol11.xcell8.q)={0*vdd} v(xdut.xcol11.xcell8.qb)={1*vdd}
.ic v(xdut.xcol12.xcell8.q)={1*vdd} v(xdut.xcol12.xcell8.qb)={0*vdd}
.ic v(xdut.xcol13.xcell8.q)={0*vdd} v(xdut.xcol13.xcell8.qb)={1*vdd}
.ic v(xdut.xcol14.xcell8.q)={1*vdd} v(xdut.xcol14.xcell8.qb)={0*vdd}
.ic v(xdut.xcol15.xcell8.q)={0*vdd} v(xdut.xcol15.xcell8.qb)={1*vdd}
.ic v(xdut.xcol0.xcell9.q)={0*vdd} v(xdut.xcol0.xcell9.qb)={1*vdd}
.ic v(xdut.xcol1.xcell9.q)={1*vdd} v(xdut.xcol1.xcell9.qb)={0*vdd}
.ic v(xdut.xcol2.xcell9.q)={0*vdd} v(xdut.xcol2.xcell9.qb)={1*vdd}
.ic v(xdut.xcol3.xcell9.q)={1*vdd} v(xdut.xcol3.xcell9.qb)={0*vdd}
.ic v(xdut.xcol4.xcell9.q)={0*vdd} v(xdut.xcol4.xcell9.qb)={1*vdd}
.ic v(xdut.xcol5.xcell9.q)={1*vdd} v(xdut.xcol5.xcell9.qb)={0*vdd}
.ic v(xdut.xcol6.xcell9.q)={0*vdd} v(xdut.xcol6.xcell9.qb)={1*vdd}
.ic v(xdut.xcol7.xcell9.q)={1*vdd} v(xdut.xcol7.xcell9.qb)={0*vdd}
.ic v(xdut.xcol8.xcell9.q)={0*vdd} v(xdut.xcol8.xcell9.qb)={1*vdd}
.ic v(xdut.xcol9.xcell9.q)={1*vdd} v(xdut.xcol9.xcell9.qb)={0*vdd}
.ic v(xdut.xcol10.xcell9.q)={0*vdd} v(xdut.xcol10.xcell9.qb)={1*vdd}
.ic v(xdut.xcol11.xcell9.q)={1*vdd} v(xdut.xcol11.xcell9.qb)={0*vdd}
.ic v(xdut.xcol12.xcell9.q)={0*vdd} v(xdut.xcol12.xcell9.qb)={1*vdd}
.ic v(xdut.xcol13.xcell9.q)={1*vdd} v(xdut.xcol13.xcell9.qb)={0*vdd}
.ic v(xdut.xcol14.xcell9.q)={0*vdd} v(xdut.xcol14.xcell9.qb)={1*vdd}
.ic v(xdut.xcol15.xcell9.q)={1*vdd} v(xdut.xcol15.xcell9.qb)={0*vdd}
.ic v(xdut.xcol0.xcell10.q)={1*vdd} v(xdut.xcol0.xcell10.qb)={0*vdd}
.ic v(xdut.xcol1.xcell10.q)={0*vdd} v(xdut.xcol1.xcell10.qb)={1*vdd}
.ic v(xdut.xcol2.xcell10.q)={1*vdd} v(xdut.xcol2.xcell10.qb)={0*vdd}
.ic v(xdut.xcol3.xcell10.q)={0*vdd} v(xdut.xcol3.xcell10.qb)={1*vdd}
.ic v(xdut.xcol4.xcell10.q)={1*vdd} v(xdut.xcol4.xcell10.qb)={0*vdd}
.ic v(xdut.xcol5.xcell10.q)={0*vdd} v(xdut.xcol5.xcell10.qb)={1*vdd}
.ic v(xdut.xcol6.xcell10.q)={1*vdd} v(xdut.xcol6.xcell10.qb)={0*vdd}
.ic v(xdut.xcol7.xcell10.q)={0*vdd} v(xdut.xcol7.xcell10.qb)={1*vdd}
.ic v(xdut.xcol8.xcell10.q)={1*vdd} v(xdut.xcol8.xcell10.qb)={0*vdd}
.ic v(xdut.xcol9.xcell10.q)={0*vdd} v(xdut.xcol9.xcell10.qb)={1*vdd}
.ic v(xdut.xcol10.xcell10.q)={1*vdd} v(xdut.xcol10.xcell10.qb)={0*vdd}
.ic v(xdut.xcol11.xcell10.q)={0*vdd} v(xdut.xcol11.xcell10.qb)={1*vdd}
.ic v(xdut.xcol12.xcell10.q)={1*vdd} v(xdut.xcol12.xcell10.qb)={0*vdd}
.ic v(xdut.xcol13.xcell10.q)={0*vdd} v(xdut.xcol13.xcell10.qb)={1*vdd}
.ic v(xdut.xcol14.xcell10.q)={1*vdd} v(xdut.xcol14.xcell10.qb)={0*vdd}
.ic v(xdut.xcol15.xcell10.q)={0*vdd} v(xdut.xcol15.xcell10.qb)={1*vdd}
.ic v(xdut.xcol0.xcell11.q)={0*vdd} v(xdut.xcol0.xcell11.qb)={1*vdd}
.ic v(xdut.xcol1.xcell11.q)={1*vdd} v(xdut.xcol1.xcell11.qb)={0*vdd}
.ic v(xdut.xcol2.xcell11.q)={0*vdd} v(xdut.xcol2.xcell11.qb)={1*vdd}
.ic v(xdut.xcol3.xcell11.q)={1*vdd} v(xdut.xcol3.xcell11.qb)={0*vdd}
.ic v(xdut.xcol4.xcell11.q)={0*vdd} v(xdut.xcol4.xcell11.qb)={1*vdd}
.ic v(xdut.xcol5.xcell11.q)={1*vdd} v(xdut.xcol5.xcell11.qb)={0*vdd}
.ic v(xdut.xcol6.xcell11.q)={0*vdd} v(xdut.xcol6.xcell11.qb)={1*vdd}
.ic v(xdut.xcol7.xcell11.q)={1*vdd} v(xdut.xcol7.xcell11.qb)={0*vdd}
.ic v(xdut.xcol8.xcell11.q)={0*vdd} v(xdut.xcol8.xcell11.qb)={1*vdd}
.ic v(xdut.xcol9.xcell11.q)={1*vdd} v(xdut.xcol9.xcell11.qb)={0*vdd}
.ic v(xdut.xcol10.xcell11.q)={0*vdd} v(xdut.xcol10.xcell11.qb)={1*vdd}
.ic v(xdut.xcol11.xcell11.q)={1*vdd} v(xdut.xcol11.xcell11.qb)={0*vdd}
.ic v(xdut.xcol12.xcell11.q)={0*vdd} v(xdut.xcol12.xcell11.qb)={1*vdd}
.ic v(xdut.xcol13.xcell11.q)={1*vdd} v(xdut.xcol13.xcell11.qb)={0*vdd}
.ic v(xdut.xcol14.xcell11.q)={0*vdd} v(xdut.xcol14.xcell11.qb)={1*vdd}
.ic v(xdut.xcol15.xcell11.q)={1*vdd} v(xdut.xcol15.xcell11.qb)={0*vdd}
.ic v(xdut.xcol0.xcell12.q)={1*vdd} v(xdut.xcol0.xcell12.qb)={0*vdd}
.ic v(xdut.xcol1.xcell12.q)={0*vdd} v(xdut.xcol1.xcell12.qb)={1*vdd}
.ic v(xdut.xcol2.xcell12.q)={1*vdd} v(xdut.xcol2.xcell12.qb)={0*vdd}
.ic v(xdut.xcol3.xcell12.q)={0*vdd} v(xdut.xcol3.xcell12.qb)={1*vdd}
.ic v(xdut.xcol4.xcell12.q)={1*vdd} v(xdut.xcol4.xcell12.qb)={0*vdd}
.ic v(xdut.xcol5.xcell12.q)={0*vdd} v(xdut.xcol5.xcell12.qb)={1*vdd}
.ic v(xdut.xcol6.xcell12.q)={1*vdd} v(xdut.xcol6.xcell12.qb)={0*vdd}
.ic v(xdut.xcol7.xcell12.q)={0*vdd} v(xdut.xcol7.xcell12.qb)={1*vdd}
.ic v(xdut.xcol8.xcell12.q)={1*vdd} v(xdut.xcol8.xcell12.qb)={0*vdd}
.ic v(xdut.xcol9.xcell12.q)={0*vdd} v(xdut.xcol9.xcell12.qb)={1*vdd}
.ic v(xdut.xcol10.xcell12.q)={1*vdd} v(xdut.xcol10.xcell12.qb)={0*vdd}
.ic v(xdut.xcol11.xcell12.q)={0*vdd} v(xdut.xcol11.xcell12.qb)={1*vdd}
.ic v(xdut.xcol12.xcell12.q)={1*vdd} v(xdut.xcol12.xcell12.qb)={0*vdd}
.ic v(xdut.xcol13.xcell12.q)={0*vdd} v(xdut.xcol13.xcell12.qb)={1*vdd}
.ic v(xdut.xcol14.xcell12.q)={1*vdd} v(xdut.xcol14.xcell12.qb)={0*vdd}
.ic v(xdut.xcol15.xcell12.q)={0*vdd} v(xdut.xcol15.xcell12.qb)={1*vdd}
.ic v(xdut.xcol0.xcell13.q)={0*vdd} v(xdut.xcol0.xcell13.qb)={1*vdd}
.ic v(xdut.xcol1.xcell13.q)={1*vdd} v(xdut.xcol1.xcell13.qb)={0*vdd}
.ic v(xdut.xcol2.xcell13.q)={0*vdd} v(xdut.xcol2.xcell13.qb)={1*vdd}
.ic v(xdut.xcol3.xcell13.q)={1*vdd} v(xdut.xcol3.xcell13.qb)={0*vdd}
.ic v(xdut.xcol4.xcell13.q)={0*vdd} v(xdut.xcol4.xcell13.qb)={1*vdd}
.ic v(xdut.xcol5.xcell13.q)={1*vdd} v(xdut.xcol5.xcell13.qb)={0*vdd}
.ic v(xdut.xcol6.xcell13.q)={0*vdd} v(xdut.xcol6.xcell13.qb)={1*vdd}
.ic v(xdut.xcol7.xcell13.q)={1*vdd} v(xdut.xcol7.xcell13.qb)={0*vdd}
.ic v(xdut.xcol8.xcell13.q)={0*vdd} v(xdut.xcol8.xcell13.qb)={1*vdd}
.ic v(xdut.xcol9.xcell13.q)={1*vdd} v(xdut.xcol9.xcell13.qb)={0*vdd}
.ic v(xdut.xcol10.xcell13.q)={0*vdd} v(xdut.xcol10.xcell13.qb)={1*vdd}
.ic v(xdut.xcol11.xcell13.q)={1*vdd} v(xdut.xcol11.xcell13.qb)={0*vdd}
.ic v(xdut.xcol12.xcell13.q)={0*vdd} v(xdut.xcol12.xcell13.qb)={1*vdd}
.ic v(xdut.xcol13.xcell13.q)={1*vdd} v(xdut.xcol13.xcell13.qb)={0*vdd}
.ic v(xdut.xcol14.xcell13.q)={0*vdd} v(xdut.xcol14.xcell13.qb)={1*vdd}
.ic v(xdut.xcol15.xcell13.q)={1*vdd} v(xdut.xcol15.xcell13.qb)={0*vdd}
.ic v(xdut.xcol0.xcell14.q)={1*vdd} v(xdut.xcol0.xcell14.qb)={0*vdd}
.ic v(xdut.xcol1.xcell14.q)={0*vdd} v(xdut.xcol1.xcell14.qb)={1*vdd}
.ic v(xdut.xcol2.xcell14.q)={1*vdd} v(xdut.xcol2.xcell14.qb)={0*vdd}
.ic v(xdut.xcol3.xcell14.q)={0*vdd} v(xdut.xcol3.xcell14.qb)={1*vdd}
.ic v(xdut.xcol4.xcell14.q)={1*vdd} v(xdut.xcol4.xcell14.qb)={0*vdd}
.ic v(xdut.xcol5.xcell14.q)={0*vdd} v(xdut.xcol5.xcell14.qb)={1*vdd}
.ic v(xdut.xcol6.xcell14.q)={1*vdd} v(xdut.xcol6.xcell14.qb)={0*vdd}
.ic v(xdut.xcol7.xcell14.q)={0*vdd} v(xdut.xcol7.xcell14.qb)={1*vdd}
.ic v(xdut.xcol8.xcell14.q)={1*vdd} v(xdut.xcol8.xcell14.qb)={0*vdd}
.ic v(xdut.xcol9.xcell14.q)={0*vdd} v(xdut.xcol9.xcell14.qb)={1*vdd}
.ic v(xdut.xcol10.xcell14.q)={1*vdd} v(xdut.xcol10.xcell14.qb)={0*vdd}
.ic v(xdut.xcol11.xcell14.q)={0*vdd} v(xdut.xcol11.xcell14.qb)={1*vdd}
.ic v(xdut.xcol12.xcell14.q)={1*vdd} v(xdut.xcol12.xcell14.qb)={0*vdd}
.ic v(xdut.xcol13.xcell14.q)={0*vdd} v(xdut.xcol13.xcell14.qb)={1*vdd}
.ic v(xdut.xcol14.xcell14.q)={1*vdd} v(xdut.xcol14.xcell14.qb)={0*vdd}
.ic v(xdut.xcol15.xcell14.q)={0*vdd} v(xdut.xcol15.xcell14.qb)={1*vdd}
.ic v(xdut.xcol0.xcell15.q)={0*vdd} v(xdut.xcol0.xcell15.qb)={1*vdd}
.ic v(xdut.xcol1.xcell15.q)={1*vdd} v(xdut.xcol1.xcell15.qb)={0*vdd}
.ic v(xdut.xcol2.xcell15.q)={0*vdd} v(xdut.xcol2.xcell15.qb)={1*vdd}
.ic v(xdut.xcol3.xcell15.q)={1*vdd} v(xdut.xcol3.xcell15.qb)={0*vdd}
.ic v(xdut.xcol4.xcell15.q)={0*vdd} v(xdut.xcol4.xcell15.qb)={1*vdd}
.ic v(xdut.xcol5.xcell15.q)={1*vdd} v(xdut.xcol5.xcell15.qb)={0*vdd}
.ic v(xdut.xcol6.xcell15.q)={0*vdd} v(xdut.xcol6.xcell15.qb)={1*vdd}
.ic v(xdut.xcol7.xcell15.q)={1*vdd} v(xdut.xcol7.xcell15.qb)={0*vdd}
.ic v(xdut.xcol8.xcell15.q)={0*vdd} v(xdut.xcol8.xcell15.qb)={1*vdd}
.ic v(xdut.xcol9.xcell15.q)={1*vdd} v(xdut.xcol9.xcell15.qb)={0*vdd}
.ic v(xdut.xcol10.xcell15.q)={0*vdd} v(xdut.xcol10.xcell15.qb)={1*vdd}
.ic v(xdut.xcol11.xcell15.q)={1*vdd} v(xdut.xcol11.xcell15.qb)={0*vdd}
.ic v(xdut.xcol12.xcell15.q)={0*vdd} v(xdut.xcol12.xcell15.qb)={1*vdd}
.ic v(xdut.xcol13.xcell15.q)={1*vdd} v(xdut.xcol13.xcell15.qb)={0*vdd}
.ic v(xdut.xcol14.xcell15.q)={0*vdd} v(xdut.xcol14.xcell15.qb)={1*vdd}
.ic v(xdut.xcol15.xcell15.q)={1*vdd} v(xdut.xcol15.xcell15.qb)={0*vdd}

.option klu bypass=1

.control
set num_threads=1
save clk vdd sleep dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vsup#branch xdut.vddp
tran 0.5n 5571n
let half = v(vdd)[0]/2
set halfv = $&half
let matched = 0
meas tran r8b0 find v(dout0) at=189.5n
let matched = matched + (r8b0 lt half)
meas tran r8b1 find v(dout1) at=189.5n
let matched = matched + (r8b1 gt half)
meas tran r8b2 find v(dout2) at=189.5n
let matched = matched + (r8b2 lt half)
meas tran r8b3 find v(dout3) at=189.5n
let matched = matched + (r8b3 gt half)
meas tran r8b4 find v(dout4) at=189.5n
let matched = matched + (r8b4 lt half)
meas tran r8b5 find v(dout5) at=189.5n
let matched = matched + (r8b5 gt half)
meas tran r8b6 find v(dout6) at=189.5n
let matched = matched + (r8b6 lt half)
meas tran r8b7 find v(dout7) at=189.5n
let matched = matched + (r8b7 gt half)
meas tran r8b8 find v(dout8) at=189.5n
let matched = matched + (r8b8 lt half)
meas tran r8b9 find v(dout9) at=189.5n
let matched = matched + (r8b9 gt half)
meas tran r8b10 find v(dout10) at=189.5n
let matched = matched + (r8b10 lt half)
meas tran r8b11 find v(dout11) at=189.5n
let matched = matched + (r8b11 gt half)
meas tran r8b12 find v(dout12) at=189.5n
let matched = matched + (r8b12 lt half)
meas tran r8b13 find v(dout13) at=189.5n
let matched = matched + (r8b13 gt half)
meas tran r8b14 find v(dout14) at=189.5n
let matched = matched + (r8b14 lt half)
meas tran r8b15 find v(dout15) at=189.5n
let matched = matched + (r8b15 gt half)
meas tran r262b0 find v(dout0) at=5269.5n
let matched = matched + (r262b0 gt half)
meas tran r262b1 find v(dout1) at=5269.5n
let matched = matched + (r262b1 lt half)
meas tran r262b2 find v(dout2) at=5269.5n
let matched = matched + (r262b2 gt half)
meas tran r262b3 find v(dout3) at=5269.5n
let matched = matched + (r262b3 lt half)
meas tran r262b4 find v(dout4) at=5269.5n
let matched = matched + (r262b4 gt half)
meas tran r262b5 find v(dout5) at=5269.5n
let matched = matched + (r262b5 lt half)
meas tran r262b6 find v(dout6) at=5269.5n
let matched = matched + (r262b6 gt half)
meas tran r262b7 find v(dout7) at=5269.5n
let matched = matched + (r262b7 lt half)
meas tran r262b8 find v(dout8) at=5269.5n
let matched = matched + (r262b8 gt half)
meas tran r262b9 find v(dout9) at=5269.5n
let matched = matched + (r262b9 lt half)
meas tran r262b10 find v(dout10) at=5269.5n
let matched = matched + (r262b10 gt half)
meas tran r262b11 find v(dout11) at=5269.5n
let matched = matched + (r262b11 lt half)
meas tran r262b12 find v(dout12) at=5269.5n
let matched = matched + (r262b12 gt half)
meas tran r262b13 find v(dout13) at=5269.5n
let matched = matched + (r262b13 lt half)
meas tran r262b14 find v(dout14) at=5269.5n
let matched = matched + (r262b14 gt half)
meas tran r262b15 find v(dout15) at=5269.5n
let matched = matched + (r262b15 lt half)
meas tran r263b0 find v(dout0) at=5289.5n
let matched = matched + (r263b0 lt half)
meas tran r263b1 find v(dout1) at=5289.5n
let matched = matched + (r263b1 gt half)
meas tran r263b2 find v(dout2) at=5289.5n
let matched = matched + (r263b2 lt half)
meas tran r263b3 find v(dout3) at=5289.5n
let matched = matched + (r263b3 gt half)
meas tran r263b4 find v(dout4) at=5289.5n
let matched = matched + (r263b4 lt half)
meas tran r263b5 find v(dout5) at=5289.5n
let matched = matched + (r263b5 gt half)
meas tran r263b6 find v(dout6) at=5289.5n
let matched = matched + (r263b6 lt half)
meas tran r263b7 find v(dout7) at=5289.5n
let matched = matched + (r263b7 gt half)
meas tran r263b8 find v(dout8) at=5289.5n
let matched = matched + (r263b8 lt half)
meas tran r263b9 find v(dout9) at=5289.5n
let matched = matched + (r263b9 gt half)
meas tran r263b10 find v(dout10) at=5289.5n
let matched = matched + (r263b10 lt half)
meas tran r263b11 find v(dout11) at=5289.5n
let matched = matched + (r263b11 gt half)
meas tran r263b12 find v(dout12) at=5289.5n
let matched = matched + (r263b12 lt half)
meas tran r263b13 find v(dout13) at=5289.5n
let matched = matched + (r263b13 gt half)
meas tran r263b14 find v(dout14) at=5289.5n
let matched = matched + (r263b14 lt half)
meas tran r263b15 find v(dout15) at=5289.5n
let matched = matched + (r263b15 gt half)
meas tran r264b0 find v(dout0) at=5309.5n
let matched = matched + (r264b0 gt half)
meas tran r264b1 find v(dout1) at=5309.5n
let matched = matched + (r264b1 lt half)
meas tran r264b2 find v(dout2) at=5309.5n
let matched = matched + (r264b2 gt half)
meas tran r264b3 find v(dout3) at=5309.5n
let matched = matched + (r264b3 lt half)
meas tran r264b4 find v(dout4) at=5309.5n
let matched = matched + (r264b4 gt half)
meas tran r264b5 find v(dout5) at=5309.5n
let matched = matched + (r264b5 lt half)
meas tran r264b6 find v(dout6) at=5309.5n
let matched = matched + (r264b6 gt half)
meas tran r264b7 find v(dout7) at=5309.5n
let matched = matched + (r264b7 lt half)
meas tran r264b8 find v(dout8) at=5309.5n
let matched = matched + (r264b8 gt half)
meas tran r264b9 find v(dout9) at=5309.5n
let matched = matched + (r264b9 lt half)
meas tran r264b10 find v(dout10) at=5309.5n
let matched = matched + (r264b10 gt half)
meas tran r264b11 find v(dout11) at=5309.5n
let matched = matched + (r264b11 lt half)
meas tran r264b12 find v(dout12) at=5309.5n
let matched = matched + (r264b12 gt half)
meas tran r264b13 find v(dout13) at=5309.5n
let matched = matched + (r264b13 lt half)
meas tran r264b14 find v(dout14) at=5309.5n
let matched = matched + (r264b14 gt half)
meas tran r264b15 find v(dout15) at=5309.5n
let matched = matched + (r264b15 lt half)
meas tran r265b0 find v(dout0) at=5329.5n
let matched = matched + (r265b0 lt half)
meas tran r265b1 find v(dout1) at=5329.5n
let matched = matched + (r265b1 gt half)
meas tran r265b2 find v(dout2) at=5329.5n
let matched = matched + (r265b2 lt half)
meas tran r265b3 find v(dout3) at=5329.5n
let matched = matched + (r265b3 gt half)
meas tran r265b4 find v(dout4) at=5329.5n
let matched = matched + (r265b4 lt half)
meas tran r265b5 find v(dout5) at=5329.5n
let matched = matched + (r265b5 gt half)
meas tran r265b6 find v(dout6) at=5329.5n
let matched = matched + (r265b6 lt half)
meas tran r265b7 find v(dout7) at=5329.5n
let matched = matched + (r265b7 gt half)
meas tran r265b8 find v(dout8) at=5329.5n
let matched = matched + (r265b8 lt half)
meas tran r265b9 find v(dout9) at=5329.5n
let matched = matched + (r265b9 gt half)
meas tran r265b10 find v(dout10) at=5329.5n
let matched = matched + (r265b10 lt half)
meas tran r265b11 find v(dout11) at=5329.5n
let matched = matched + (r265b11 gt half)
meas tran r265b12 find v(dout12) at=5329.5n
let matched = matched + (r265b12 lt half)
meas tran r265b13 find v(dout13) at=5329.5n
let matched = matched + (r265b13 gt half)
meas tran r265b14 find v(dout14) at=5329.5n
let matched = matched + (r265b14 lt half)
meas tran r265b15 find v(dout15) at=5329.5n
let matched = matched + (r265b15 gt half)
meas tran r266b0 find v(dout0) at=5349.5n
let matched = matched + (r266b0 gt half)
meas tran r266b1 find v(dout1) at=5349.5n
let matched = matched + (r266b1 lt half)
meas tran r266b2 find v(dout2) at=5349.5n
let matched = matched + (r266b2 gt half)
meas tran r266b3 find v(dout3) at=5349.5n
let matched = matched + (r266b3 lt half)
meas tran r266b4 find v(dout4) at=5349.5n
let matched = matched + (r266b4 gt half)
meas tran r266b5 find v(dout5) at=5349.5n
let matched = matched + (r266b5 lt half)
meas tran r266b6 find v(dout6) at=5349.5n
let matched = matched + (r266b6 gt half)
meas tran r266b7 find v(dout7) at=5349.5n
let matched = matched + (r266b7 lt half)
meas tran r266b8 find v(dout8) at=5349.5n
let matched = matched + (r266b8 gt half)
meas tran r266b9 find v(dout9) at=5349.5n
let matched = matched + (r266b9 lt half)
meas tran r266b10 find v(dout10) at=5349.5n
let matched = matched + (r266b10 gt half)
meas tran r266b11 find v(dout11) at=5349.5n
let matched = matched + (r266b11 lt half)
meas tran r266b12 find v(dout12) at=5349.5n
let matched = matched + (r266b12 gt half)
meas tran r266b13 find v(dout13) at=5349.5n
let matched = matched + (r266b13 lt half)
meas tran r266b14 find v(dout14) at=5349.5n
let matched = matched + (r266b14 gt half)
meas tran r266b15 find v(dout15) at=5349.5n
let matched = matched + (r266b15 lt half)
meas tran r267b0 find v(dout0) at=5369.5n
let matched = matched + (r267b0 lt half)
meas tran r267b1 find v(dout1) at=5369.5n
let matched = matched + (r267b1 gt half)
meas tran r267b2 find v(dout2) at=5369.5n
let matched = matched + (r267b2 lt half)
meas tran r267b3 find v(dout3) at=5369.5n
let matched = matched + (r267b3 gt half)
meas tran r267b4 find v(dout4) at=5369.5n
let matched = matched + (r267b4 lt half)
meas tran r267b5 find v(dout5) at=5369.5n
let matched = matched + (r267b5 gt half)
meas tran r267b6 find v(dout6) at=5369.5n
let matched = matched + (r267b6 lt half)
meas tran r267b7 find v(dout7) at=5369.5n
let matched = matched + (r267b7 gt half)
meas tran r267b8 find v(dout8) at=5369.5n
let matched = matched + (r267b8 lt half)
meas tran r267b9 find v(dout9) at=5369.5n
let matched = matched + (r267b9 gt half)
meas tran r267b10 find v(dout10) at=5369.5n
let matched = matched + (r267b10 lt half)
meas tran r267b11 find v(dout11) at=5369.5n
let matched = matched + (r267b11 gt half)
meas tran r267b12 find v(dout12) at=5369.5n
let matched = matched + (r267b12 lt half)
meas tran r267b13 find v(dout13) at=5369.5n
let matched = matched + (r267b13 gt half)
meas tran r267b14 find v(dout14) at=5369.5n
let matched = matched + (r267b14 lt half)
meas tran r267b15 find v(dout15) at=5369.5n
let matched = matched + (r267b15 gt half)
meas tran r268b0 find v(dout0) at=5389.5n
let matched = matched + (r268b0 gt half)
meas tran r268b1 find v(dout1) at=5389.5n
let matched = matched + (r268b1 lt half)
meas tran r268b2 find v(dout2) at=5389.5n
let matched = matched + (r268b2 gt half)
meas tran r268b3 find v(dout3) at=5389.5n
let matched = matched + (r268b3 lt half)
meas tran r268b4 find v(dout4) at=5389.5n
let matched = matched + (r268b4 gt half)
meas tran r268b5 find v(dout5) at=5389.5n
let matched = matched + (r268b5 lt half)
meas tran r268b6 find v(dout6) at=5389.5n
let matched = matched + (r268b6 gt half)
meas tran r268b7 find v(dout7) at=5389.5n
let matched = matched + (r268b7 lt half)
meas tran r268b8 find v(dout8) at=5389.5n
let matched = matched + (r268b8 gt half)
meas tran r268b9 find v(dout9) at=5389.5n
let matched = matched + (r268b9 lt half)
meas tran r268b10 find v(dout10) at=5389.5n
let matched = matched + (r268b10 gt half)
meas tran r268b11 find v(dout11) at=5389.5n
let matched = matched + (r268b11 lt half)
meas tran r268b12 find v(dout12) at=5389.5n
let matched = matched + (r268b12 gt half)
meas tran r268b13 find v(dout13) at=5389.5n
let matched = matched + (r268b13 lt half)
meas tran r268b14 find v(dout14) at=5389.5n
let matched = matched + (r268b14 gt half)
meas tran r268b15 find v(dout15) at=5389.5n
let matched = matched + (r268b15 lt half)
meas tran r269b0 find v(dout0) at=5409.5n
let matched = matched + (r269b0 lt half)
meas tran r269b1 find v(dout1) at=5409.5n
let matched = matched + (r269b1 gt half)
meas tran r269b2 find v(dout2) at=5409.5n
let matched = matched + (r269b2 lt half)
meas tran r269b3 find v(dout3) at=5409.5n
let matched = matched + (r269b3 gt half)
meas tran r269b4 find v(dout4) at=5409.5n
let matched = matched + (r269b4 lt half)
meas tran r269b5 find v(dout5) at=5409.5n
let matched = matched + (r269b5 gt half)
meas tran r269b6 find v(dout6) at=5409.5n
let matched = matched + (r269b6 lt half)
meas tran r269b7 find v(dout7) at=5409.5n
let matched = matched + (r269b7 gt half)
meas tran r269b8 find v(dout8) at=5409.5n
let matched = matched + (r269b8 lt half)
meas tran r269b9 find v(dout9) at=5409.5n
let matched = matched + (r269b9 gt half)
meas tran r269b10 find v(dout10) at=5409.5n
let matched = matched + (r269b10 lt half)
meas tran r269b11 find v(dout11) at=5409.5n
let matched = matched + (r269b11 gt half)
meas tran r269b12 find v(dout12) at=5409.5n
let matched = matched + (r269b12 lt half)
meas tran r269b13 find v(dout13) at=5409.5n
let matched = matched + (r269b13 gt half)
meas tran r269b14 find v(dout14) at=5409.5n
let matched = matched + (r269b14 lt half)
meas tran r269b15 find v(dout15) at=5409.5n
let matched = matched + (r269b15 gt half)
meas tran r270b0 find v(dout0) at=5429.5n
let matched = matched + (r270b0 gt half)
meas tran r270b1 find v(dout1) at=5429.5n
let matched = matched + (r270b1 lt half)
meas tran r270b2 find v(dout2) at=5429.5n
let matched = matched + (r270b2 gt half)
meas tran r270b3 find v(dout3) at=5429.5n
let matched = matched + (r270b3 lt half)
meas tran r270b4 find v(dout4) at=5429.5n
let matched = matched + (r270b4 gt half)
meas tran r270b5 find v(dout5) at=5429.5n
let matched = matched + (r270b5 lt half)
meas tran r270b6 find v(dout6) at=5429.5n
let matched = matched + (r270b6 gt half)
meas tran r270b7 find v(dout7) at=5429.5n
let matched = matched + (r270b7 lt half)
meas tran r270b8 find v(dout8) at=5429.5n
let matched = matched + (r270b8 gt half)
meas tran r270b9 find v(dout9) at=5429.5n
let matched = matched + (r270b9 lt half)
meas tran r270b10 find v(dout10) at=5429.5n
let matched = matched + (r270b10 gt half)
meas tran r270b11 find v(dout11) at=5429.5n
let matched = matched + (r270b11 lt half)
meas tran r270b12 find v(dout12) at=5429.5n
let matched = matched + (r270b12 gt half)
meas tran r270b13 find v(dout13) at=5429.5n
let matched = matched + (r270b13 lt half)
meas tran r270b14 find v(dout14) at=5429.5n
let matched = matched + (r270b14 gt half)
meas tran r270b15 find v(dout15) at=5429.5n
let matched = matched + (r270b15 lt half)
meas tran r271b0 find v(dout0) at=5449.5n
let matched = matched + (r271b0 lt half)
meas tran r271b1 find v(dout1) at=5449.5n
let matched = matched + (r271b1 gt half)
meas tran r271b2 find v(dout2) at=5449.5n
let matched = matched + (r271b2 lt half)
meas tran r271b3 find v(dout3) at=5449.5n
let matched = matched + (r271b3 gt half)
meas tran r271b4 find v(dout4) at=5449.5n
let matched = matched + (r271b4 lt half)
meas tran r271b5 find v(dout5) at=5449.5n
let matched = matched + (r271b5 gt half)
meas tran r271b6 find v(dout6) at=5449.5n
let matched = matched + (r271b6 lt half)
meas tran r271b7 find v(dout7) at=5449.5n
let matched = matched + (r271b7 gt half)
meas tran r271b8 find v(dout8) at=5449.5n
let matched = matched + (r271b8 lt half)
meas tran r271b9 find v(dout9) at=5449.5n
let matched = matched + (r271b9 gt half)
meas tran r271b10 find v(dout10) at=5449.5n
let matched = matched + (r271b10 lt half)
meas tran r271b11 find v(dout11) at=5449.5n
let matched = matched + (r271b11 gt half)
meas tran r271b12 find v(dout12) at=5449.5n
let matched = matched + (r271b12 lt half)
meas tran r271b13 find v(dout13) at=5449.5n
let matched = matched + (r271b13 gt half)
meas tran r271b14 find v(dout14) at=5449.5n
let matched = matched + (r271b14 lt half)
meas tran r271b15 find v(dout15) at=5449.5n
let matched = matched + (r271b15 gt half)
meas tran r272b0 find v(dout0) at=5469.5n
let matched = matched + (r272b0 gt half)
meas tran r272b1 find v(dout1) at=5469.5n
let matched = matched + (r272b1 lt half)
meas tran r272b2 find v(dout2) at=5469.5n
let matched = matched + (r272b2 gt half)
meas tran r272b3 find v(dout3) at=5469.5n
let matched = matched + (r272b3 lt half)
meas tran r272b4 find v(dout4) at=5469.5n
let matched = matched + (r272b4 gt half)
meas tran r272b5 find v(dout5) at=5469.5n
let matched = matched + (r272b5 lt half)
meas tran r272b6 find v(dout6) at=5469.5n
let matched = matched + (r272b6 gt half)
meas tran r272b7 find v(dout7) at=5469.5n
let matched = matched + (r272b7 lt half)
meas tran r272b8 find v(dout8) at=5469.5n
let matched = matched + (r272b8 gt half)
meas tran r272b9 find v(dout9) at=5469.5n
let matched = matched + (r272b9 lt half)
meas tran r272b10 find v(dout10) at=5469.5n
let matched = matched + (r272b10 gt half)
meas tran r272b11 find v(dout11) at=5469.5n
let matched = matched + (r272b11 lt half)
meas tran r272b12 find v(dout12) at=5469.5n
let matched = matched + (r272b12 gt half)
meas tran r272b13 find v(dout13) at=5469.5n
let matched = matched + (r272b13 lt half)
meas tran r272b14 find v(dout14) at=5469.5n
let matched = matched + (r272b14 gt half)
meas tran r272b15 find v(dout15) at=5469.5n
let matched = matched + (r272b15 lt half)
meas tran r273b0 find v(dout0) at=5489.5n
let matched = matched + (r273b0 lt half)
meas tran r273b1 find v(dout1) at=5489.5n
let matched = matched + (r273b1 gt half)
meas tran r273b2 find v(dout2) at=5489.5n
let matched = matched + (r273b2 lt half)
meas tran r273b3 find v(dout3) at=5489.5n
let matched = matched + (r273b3 gt half)
meas tran r273b4 find v(dout4) at=5489.5n
let matched = matched + (r273b4 lt half)
meas tran r273b5 find v(dout5) at=5489.5n
let matched = matched + (r273b5 gt half)
meas tran r273b6 find v(dout6) at=5489.5n
let matched = matched + (r273b6 lt half)
meas tran r273b7 find v(dout7) at=5489.5n
let matched = matched + (r273b7 gt half)
meas tran r273b8 find v(dout8) at=5489.5n
let matched = matched + (r273b8 lt half)
meas tran r273b9 find v(dout9) at=5489.5n
let matched = matched + (r273b9 gt half)
meas tran r273b10 find v(dout10) at=5489.5n
let matched = matched + (r273b10 lt half)
meas tran r273b11 find v(dout11) at=5489.5n
let matched = matched + (r273b11 gt half)
meas tran r273b12 find v(dout12) at=5489.5n
let matched = matched + (r273b12 lt half)
meas tran r273b13 find v(dout13) at=5489.5n
let matched = matched + (r273b13 gt half)
meas tran r273b14 find v(dout14) at=5489.5n
let matched = matched + (r273b14 lt half)
meas tran r273b15 find v(dout15) at=5489.5n
let matched = matched + (r273b15 gt half)
meas tran r274b0 find v(dout0) at=5509.5n
let matched = matched + (r274b0 gt half)
meas tran r274b1 find v(dout1) at=5509.5n
let matched = matched + (r274b1 lt half)
meas tran r274b2 find v(dout2) at=5509.5n
let matched = matched + (r274b2 gt half)
meas tran r274b3 find v(dout3) at=5509.5n
let matched = matched + (r274b3 lt half)
meas tran r274b4 find v(dout4) at=5509.5n
let matched = matched + (r274b4 gt half)
meas tran r274b5 find v(dout5) at=5509.5n
let matched = matched + (r274b5 lt half)
meas tran r274b6 find v(dout6) at=5509.5n
let matched = matched + (r274b6 gt half)
meas tran r274b7 find v(dout7) at=5509.5n
let matched = matched + (r274b7 lt half)
meas tran r274b8 find v(dout8) at=5509.5n
let matched = matched + (r274b8 gt half)
meas tran r274b9 find v(dout9) at=5509.5n
let matched = matched + (r274b9 lt half)
meas tran r274b10 find v(dout10) at=5509.5n
let matched = matched + (r274b10 gt half)
meas tran r274b11 find v(dout11) at=5509.5n
let matched = matched + (r274b11 lt half)
meas tran r274b12 find v(dout12) at=5509.5n
let matched = matched + (r274b12 gt half)
meas tran r274b13 find v(dout13) at=5509.5n
let matched = matched + (r274b13 lt half)
meas tran r274b14 find v(dout14) at=5509.5n
let matched = matched + (r274b14 gt half)
meas tran r274b15 find v(dout15) at=5509.5n
let matched = matched + (r274b15 lt half)
meas tran r275b0 find v(dout0) at=5529.5n
let matched = matched + (r275b0 lt half)
meas tran r275b1 find v(dout1) at=5529.5n
let matched = matched + (r275b1 gt half)
meas tran r275b2 find v(dout2) at=5529.5n
let matched = matched + (r275b2 lt half)
meas tran r275b3 find v(dout3) at=5529.5n
let matched = matched + (r275b3 gt half)
meas tran r275b4 find v(dout4) at=5529.5n
let matched = matched + (r275b4 lt half)
meas tran r275b5 find v(dout5) at=5529.5n
let matched = matched + (r275b5 gt half)
meas tran r275b6 find v(dout6) at=5529.5n
let matched = matched + (r275b6 lt half)
meas tran r275b7 find v(dout7) at=5529.5n
let matched = matched + (r275b7 gt half)
meas tran r275b8 find v(dout8) at=5529.5n
let matched = matched + (r275b8 lt half)
meas tran r275b9 find v(dout9) at=5529.5n
let matched = matched + (r275b9 gt half)
meas tran r275b10 find v(dout10) at=5529.5n
let matched = matched + (r275b10 lt half)
meas tran r275b11 find v(dout11) at=5529.5n
let matched = matched + (r275b11 gt half)
meas tran r275b12 find v(dout12) at=5529.5n
let matched = matched + (r275b12 lt half)
meas tran r275b13 find v(dout13) at=5529.5n
let matched = matched + (r275b13 gt half)
meas tran r275b14 find v(dout14) at=5529.5n
let matched = matched + (r275b14 lt half)
meas tran r275b15 find v(dout15) at=5529.5n
let matched = matched + (r275b15 gt half)
meas tran r276b0 find v(dout0) at=5549.5n
let matched = matched + (r276b0 gt half)
meas tran r276b1 find v(dout1) at=5549.5n
let matched = matched + (r276b1 lt half)
meas tran r276b2 find v(dout2) at=5549.5n
let matched = matched + (r276b2 gt half)
meas tran r276b3 find v(dout3) at=5549.5n
let matched = matched + (r276b3 lt half)
meas tran r276b4 find v(dout4) at=5549.5n
let matched = matched + (r276b4 gt half)
meas tran r276b5 find v(dout5) at=5549.5n
let matched = matched + (r276b5 lt half)
meas tran r276b6 find v(dout6) at=5549.5n
let matched = matched + (r276b6 gt half)
meas tran r276b7 find v(dout7) at=5549.5n
let matched = matched + (r276b7 lt half)
meas tran r276b8 find v(dout8) at=5549.5n
let matched = matched + (r276b8 gt half)
meas tran r276b9 find v(dout9) at=5549.5n
let matched = matched + (r276b9 lt half)
meas tran r276b10 find v(dout10) at=5549.5n
let matched = matched + (r276b10 gt half)
meas tran r276b11 find v(dout11) at=5549.5n
let matched = matched + (r276b11 lt half)
meas tran r276b12 find v(dout12) at=5549.5n
let matched = matched + (r276b12 gt half)
meas tran r276b13 find v(dout13) at=5549.5n
let matched = matched + (r276b13 lt half)
meas tran r276b14 find v(dout14) at=5549.5n
let matched = matched + (r276b14 gt half)
meas tran r276b15 find v(dout15) at=5549.5n
let matched = matched + (r276b15 lt half)
meas tran r277b0 find v(dout0) at=5569.5n
let matched = matched + (r277b0 lt half)
meas tran r277b1 find v(dout1) at=5569.5n
let matched = matched + (r277b1 gt half)
meas tran r277b2 find v(dout2) at=5569.5n
let matched = matched + (r277b2 lt half)
meas tran r277b3 find v(dout3) at=5569.5n
let matched = matched + (r277b3 gt half)
meas tran r277b4 find v(dout4) at=5569.5n
let matched = matched + (r277b4 lt half)
meas tran r277b5 find v(dout5) at=5569.5n
let matched = matched + (r277b5 gt half)
meas tran r277b6 find v(dout6) at=5569.5n
let matched = matched + (r277b6 lt half)
meas tran r277b7 find v(dout7) at=5569.5n
let matched = matched + (r277b7 gt half)
meas tran r277b8 find v(dout8) at=5569.5n
let matched = matched + (r277b8 lt half)
meas tran r277b9 find v(dout9) at=5569.5n
let matched = matched + (r277b9 gt half)
meas tran r277b10 find v(dout10) at=5569.5n
let matched = matched + (r277b10 lt half)
meas tran r277b11 find v(dout11) at=5569.5n
let matched = matched + (r277b11 gt half)
meas tran r277b12 find v(dout12) at=5569.5n
let matched = matched + (r277b12 lt half)
meas tran r277b13 find v(dout13) at=5569.5n
let matched = matched + (r277b13 gt half)
meas tran r277b14 find v(dout14) at=5569.5n
let matched = matched + (r277b14 lt half)
meas tran r277b15 find v(dout15) at=5569.5n
let matched = matched + (r277b15 gt half)
let bit_errors = 272 - matched
print bit_errors
meas tran qvdd integ i(vsup) from=4169n to=5169n
meas tran window_end find time at=5169n
let standby_ua = -qvdd/(window_end - 4169n)*1e6
meas tran vddp_end find v(xdut.vddp) at=5169n
print standby_ua vddp_end
.endc
.end
